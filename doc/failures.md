# Design failures

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs are named by the command that
made them. All figures are from the schematic at tt unless an entry says otherwise.

## Restart one cycle late (logic)
A write of N left the state in TRACK for one more cycle, because the restart request was registered. The restart is
now decoded from the bus write, so RESET is entered on the write edge. Run: `bash tb/run_track.sh`.

## Asynchronous reset never fired in the testbench (logic bench)
The reset checks failed at 1 ps. Declaring `logic rst_n = 1'b0` gives no negative edge, so the asynchronous reset
did not fire before the first clock. The bench now declares rst_n without a value and drives it low at time 0.
Run: `bash tb/run_track.sh`.

## Unknown-output check fired on known outputs (logic bench)
Icarus 13 returns 1 from `$isunknown` on a concatenation of nets. The outputs are gathered into one vector by a
continuous assignment and that vector is tested. Run: `bash tb/run_track.sh`.

## Behavioural sampler balanced 0.5 ps late (behavioural loop)
In lock, bb = 0 came with a measured error of +0.16 ps. The comparator bridge had 1 ps of delay against 2 ps on the
clock bridge, so the latch took comparator values from up to 1 ps after the sample. XSPICE bridges also refuse
delays under 1 ps. The sample edge now ends exactly at the pulse centre, with 1 ps on the comparator and 1.01 ps on
the clock. Run: `make loop-behavioural` (200 cycles).

## A missing logic image did not fail the co-simulation
With no compiled logic, ivlng printed "Unable to open input file" and d_cosim only warned of mismatched input counts.
One run ended with every code at 0 and exit code 0, and an identical one hung. Both messages now fail a run, and
the benches check that the image exists before ngspice starts. Run: `make loop-behavioural` with the build removed.

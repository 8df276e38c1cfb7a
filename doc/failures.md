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

## Sampler offset search remembered its last decision (sampler)
Seed 1 read 0 at +0.67 mV above a 1 at -0.22 mV. The search clock was low for only 45 ps, so 2-fin reset devices
left the pair drains at 0.08-0.13 V from the previous decision. The drains now have 4-fin resets and the search
runs at a 200 ps period. Run: `python tools/ilcm/sampler_offset.py`, seed 1.

## Sampler offset too large at the lower crossing (sampler)
The first cut showed 7.7 mV sigma and 19.3 mV worst over 30 seeds, about 1.9 ps at 10 mV/ps. At the 0.17 V common
mode of the lower crossing the latch PMOS threshold reaches the input at 0.46 times its own mismatch. The input pair
went from 32 to 64 fins and the latch PMOS from 8 to 16, which gave 5.05 mV sigma. Run: the same, 30 seeds.

## Mismatch ignored on commented devices (benches)
A 10 mV threshold shift on the commented input device moved the sampler offset by 0.000 mV, because delvtrand was
appended after the ` $ ` comment, which ngspice ignores. The mismatch writer now puts delvtrand ahead of the comment
and limits resistor mismatch to the interpolator. Run: single-device sensitivity runs on the sampler.

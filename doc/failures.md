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

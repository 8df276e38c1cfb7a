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

## Kit-cell decoder stalled the ring transient (ring)
300 ps of the first ring took 22 s at femtosecond steps, and the first tuning deck did not finish in 10 minutes. The
extracted networks of the kit cells in the band decoder forced the tiny steps. The 4-to-15 thermometer decoder is
now two levels of our own devices. Run: exploration decks of the ring at tt.

## First ring far too fast (ring)
Band 0 ran at 12.7-14.9 GHz with 80-240 uA of tuning current, because the device load scaled up from a small test
ring was too light. Every node now carries a fixed load and the bank elements start at 0.06 of it. Run: first
tuning deck at tt.

## Band steps uneven and band 0 too slow (ring)
The first ring bench gave band steps from 4.5% to 5.8% and band 0 topped out at 8.67 GHz. The first bank element
(5.9 fF) was small against about 117 fF of base load, and the 34 fF fixed load was heavy. A 26 fF fixed load and a
6.3 fF first element give 5.2-6.2% steps and 9.13 GHz. Run: `signoff sim signoff/ilcm.toml ring --corner tt`.

## DAC sweep through the ring failed (ring bench)
The one-pass .dc over the 128 codes stopped with "timestep too small" at code 13. It now runs on ibias, idac and a
copy of the ring's own itune diode, which is the DAC's whole DC load. Run: the same.

## Charge sharing flipped the TSPC toggle (divider)
N = 24 at 10 GHz counted 10. With the clock PMOS at the supply end of the first stack, the charged stack nodes shared
onto a1 when q1 fell, and the half-on evaluate device pulled b1 down. The clock PMOS now sits next to a1 and a2.
Run: single-N divider deck at tt, then `signoff sim signoff/ilcm.toml div --corner tt`.

## Dynamic leakage at the divider's low end (divider)
N = 21 at 5 GHz counted 34 in alternating periods of 13 and 21. In the long clock-high phase the clock edge lifted a
floating a1 to 0.22 V and the evaluate device leaked b1 down to 0.33 V. Keepers of one fin at l = 40 nm, gated by q1
and m, now hold b1 and b2. Run: the same; N = 20, 24 and 28 then also counted right at 1.5 and 3 GHz.

## Divider bench stopped on tiny steps (divider bench)
"Timestep too small" at 3 and 1.5 GHz came from sub-ohm resistors in the extracted networks of the bench's driver
cells, then from a slow sine through 1 kOhm into a bare gate. The bench drivers use the kit transistors with each
extracted net merged, and the source is a 20 ps-edge pulse. Run: the same.

## The whole core has no operating point (loop bench)
Every loop deck stopped with "Transient op failed". Each block alone converges, but the divider only through source
stepping because its state is free with the clock held, and together they do not. The loop runs start from zero
with uic, with the bias low-pass (400 ns) preset to its own DC level from an operating point of ibias alone.
Run: `signoff sim signoff/ilcm.toml loop --corner tt`.

## Logic clock and reset swapped in the loop deck (loop bench)
The codes never left their reset values and injection never enabled. The bridge into the logic listed the reset
source first, so the reference clocked the reset input. The bridge now follows the wrapper's order (clock, reset,
divider, bb, rot). Run: the same, free run.

## DAC not monotonic under threshold mismatch (idac, open)
With delvtrand on every device, seeds 1 to 5 give a worst step between adjacent codes of -2.2 to -6.8 LSB
(nominal +0.58). The DAC has one fin per LSB in a 7-bit binary array, so the step from 63 to 64 has a sigma of about
3.7 LSB. The planned fix is a segmented DAC with 8-fin units (three binary bits of 8, 16 and 32 fins under 15
thermometer elements of 64 fins), whose worst step would have a sigma of about 0.4 LSB. It is not built. The 30-seed
figure is not in the ring bench yet because the mismatched DAC solve fails to converge on seed 6 at code 80 (NaN
node voltages), for a reason not found. Run: DAC mismatch scratch run at tt, on the tuning record of the ring bench.

## DAC sweep needs gmin stepping at every code (ring bench)
The nominal 128-code .dc takes 12.8 s at about 360 Newton iterations a code. Two inverters in a row (the kit driver,
then the DAC's own inverter) stop plain Newton iterations from converging with this device model, while one
inverter alone converges. Run: the DAC .dc of the ring bench at tt.

## Lock declared on the wrong harmonic (logic)
Strapped to N = 25 with the 6.0 GHz codes, a ring on the 24th harmonic still declared lock, because lock never
looked at the divider. The divider periods are now counted as a Gray code through a synchroniser, and lock needs 63
to 65 of them in its 64-cycle window. A single toggle would not serve: with the divider edge in the synchroniser's
aperture it resolves at random and reads about 32. Run: `bash tb/run_track.sh`, divider at 24/25 of the reference.

## False loss of reference at the synchroniser's aperture (logic)
With divider edges within 2 ps of the reference edge, the reference toggle looked still for several divider periods
now and then, lor pulsed and injection dropped. The reference then crossed as a 2-bit Gray count, and now crosses as a
3-bit one. Run: the same, divider dithered by 2 ps on the reference edge.

## Converter buffers did not switch (s2d)
With ideal three-phase sines at 6 GHz, outp sat between 0.40 and 0.70 V. The diode and cross-coupled loads held the
pair outputs at 0-0.40 V, while the first inverter (2 n : 3 p fins) switched near 0.33 V. The first inverter is now
NMOS-heavy. Run: converter scratch deck with ideal sines at tt.

## Converter duty spread too wide (s2d)
Over 20 seeds at 5.8 GHz the duty ran from 47.5% to 52.8% (sigma 1.38%). The load devices' threshold mismatch, a
1-fin PMOS in the first inverter and a 32-fin pair contributed 0.8%, 0.9% and 0.55%. Resistor loads, a 96-fin pair
and first and second inverters of 24:8 and 12:16 fins give sigma 0.42-0.54%. Run: `signoff sim signoff/ilcm.toml
conv --corner tt`.

## Converter bias off its design point (s2d)
The iconv node sat at 0.18 V with 288 uA in the tail instead of about 190 uA, because the diode was sized for 20 uA
while ibias sinks about 57 uA. The diode is now 12 fins. Run: the same, operating point.

## One mismatch seed starved the converter (ibias, s2d)
Seed 10 at 5 GHz gave no output edges. In that seed ibias sinks only 18 uA at iconv and 9.8 uA at iref (57 and 30 uA
nominal, 48-74 uA over the other 29 seeds), so the pair outputs peaked at 0.31 V. 4 kOhm loads now carry the pair
through (seed 10 reads 49.7%), but the bias itself is open: that seed looks like a second operating point or a very
sensitive one-fin core, and the ring's tuning current falls with it (42 uA against 105 uA). Run: the same, 30 seeds.

## No operating point at ff, -40 C (all benches)
At the ff corner (0.735 V, -40 C) the ring, converter and divider benches stopped with "Transient op failed", at
b0, vdd and the divider's input edge. A lone kit inverter solves there. gmin, iteration limits, gear and a 1 C
shift did not help, and 1 GOhm from every node to ground did, so every deck now carries `.option rshunt=1e9` (under
1 nA a node). Run: the divider bench's first transient at ff, then the ring and converter decks at ff.

## Ring frequency modulated at the reference rate (injpulse, sampler)
In the first closed-loop run at tt the ring never locked. Its period was 168.4 ps for about 2 ns after each rising
reference edge and 165.5 ps for the next 2 ns, 15.6 ps of phase wander a reference period with injection held off.
samp followed the reference, so for 2 ns the StrongARM tails conducted and the 64-fin PMOS pairs loaded p1, p2 and
p3 harder. The preset codes, taken while the reference was low, also came out about 8 ps a cycle slow. samp is now
a 120 ps pulse (a NOR of the first tap and a delayed copy), the wander is 1.13 ps, and the decision instant stays
within 0.2 ps of the pulse centre. The loop bench takes the free-running frequency over a whole reference period.
Run: `signoff sim signoff/ilcm.toml loop --corner tt`, then the core free run with injection held off.

## samp rose late once the pulse was shaped (injpulse)
The first shaped samp came 2.0 ps late against the pulse centre. The series PMOS slowed its edge, and a wider
device or a long first stage on the first tap loaded it and moved the injection pulse. A 1-fin first stage on the
width chain, a 32-fin top PMOS and 11/5-fin edge devices keep the load on the tap near its old value (skew
-0.13 ps). Run: the sampler timing run at tt.

## Offset figure moved with no change to the sampler (sampler offset run)
The 30-seed sigma went from 4.49 to 4.20 mV after devices were added to injpulse only, because the mismatch draws
run in netlist order over every block. The offset run now draws on the sampler's own devices only. Run: the same.

## The shunt that mends ff breaks the converter at tt (converter bench)
With `.option rshunt=1e9` the converter bench's band search at tt lost its operating point at code_0 (band 5,
code 0), where it had passed without the shunt; without it the same deck runs. The converter's decks now go
without the shunt, and the ring, divider and loop decks keep it. The converter at ff fails either way and stays
open. Run: the clean-clone `bash .ci/run` of this session, converter bench at tt.

## Rotation search read backwards at a large LSB (logic)
With a behavioural ring of 0.17% a code (the ff low bands) and N = 24, FINE ended at code 54 with the ring 4% slow,
INJECT failed twice and cal_fail was set on a reachable target. The interpolated start was within two codes, but the
first step of 16 codes put the ring 2.7% off, past 1/(2N) = 2.1%, so the next rotation decision had the wrong sign
and the search walked away. The first step is now the largest of 16, 8, 4, 2 and 1 codes for which step x slope x N
stays within three quarters of the alias limit, with the slope from the two FINE counts. Run: a behavioural start-up
run in Icarus (linear ring, scale 0.6 to 2.0 of the nominal frequency, 0.06% to 0.17% a code), every case locked.

## Loss-of-reference cases timed for four divider periods (logic bench)
After loss of reference moved to eight silent divider periods and a handshake, three TRACK bench cases failed: lor
was checked ten periods after the reference stopped, the return was checked eight cycles after it, and a reference
ten divider periods long let lor rise right at each reference edge. The cases now wait sixteen periods and twelve
cycles, and the slow reference is twenty periods long. Run: `bash tb/run_track.sh`.

## Bias current followed the devices (ibias)
With idac at r = 2 and code 0, the ring's bias diode and the s2d bias diode as loads, the old bias sank 19.3, 30.3
and 47.3 uA at iref and 36.2, 56.9 and 89.3 uA at iconv at ss, tt and ff (x0.64 and x1.56 of tt), against x0.83 to
x1.25 for an ideal resistor. Its triode resistor had its gate at vdd, so the current followed device strength.
The core is now a weak-inversion pair at 8:1 over a resistor, kT/q ln(8) / R, which gives x1.11 and x0.98 of
iref at ss and ff. Run: scratch bias deck with those loads, schematic, each corner.

## Old bias needed gmin stepping (ibias)
With `.option gminsteps=0 srcsteps=0` the old bias gave "DC solution failed" at tt. Those options alone do not
prove plain Newton iterations, because ngspice then falls back to a transient operating point and only notes
"Transient op started" on stderr. The first PTAT cuts converged only that way, whether the start-up sensed the
mirror diode or the core with other sizes, and which corners failed moved with sizes in no pattern we found. The
kept sizes, with the start-up sensing gn, converge by plain Newton iterations in 11 to 22 iterations at the three
corners and the four crossings and in all 30 mismatch seeds. The bias bench refuses any stepping note. Run: scratch
operating-point decks of ibias with idac's reference diode and the s2d bias diode, each corner and crossing.

## First PTAT bias spread 17% over mismatch seeds (ibias)
Seeds 1 to 30 gave 17.5% sigma on iref. The 64:512-fin pair, an undegenerated 32-fin PMOS mirror and a 32-fin
output mirror near weak inversion each moved the 55 mV across the resistor by several mV. A 256:2048-fin pair,
96-fin PMOS mirrors at l = 320 nm over 24 kOhm, and output mirrors at l = 160 nm over 0.1 V of degeneration give
3.7% (iref) and 3.3% (iconv). Run: the bias bench's mismatch loop at tt.

## PTAT bias at the temperature-against-resistor crossings (ibias, open)
The bias follows T / R, so the crossings move it well outside the passives' spread: x0.64 at ss, -40 C and x0.66
at ff, -40 C with rscale 1.2, x1.68 at ff, 125 C and 0.665 V, and x1.62 at ss, 125 C with rscale 0.8. In the last
case iconv also compresses (84.6 uA against 91.7 uA in proportion), because only 66 mV is left across Nconv. The
slow cold and fast hot crossings are where a PTAT current moves against the devices. Run: scratch bias deck at the
crossings, schematic.

## Bias low-pass kicked at a uic start (ibias)
Started as the loop bench starts it, from zero with uic and only gf preset to its DC level, the new bias gave
iconv 62.8 uA at 20 ns against 56.5 uA settled, and took about 1 us to return at tt. gf jumped 14 mV in the first
nanosecond, and presetting every other node of the bias and its loads did not change it. The large output gates
(552 fins at l = 160 nm) against 1 pF set the jump, so the low-pass is now 100 kOhm and 4 pF at the same 0.40 MHz,
which gives 58.7 uA at 20 ns (ff 59.6 against 55.9). Run: scratch uic start of ibias with its diode loads, tt, ss
and ff.

## Reset to lock past 10 us at a DAC end (logic)
A FINE end with three upper-crossing captures late in the check window came to 2,640 cycles (10.56 us) from the
controller's constants, and to 2,705 cycles (10.82 us) on a behavioural ring. Every code change waited 30 cycles,
and the search in the next band ran all five decisions again. The waits now come from the starver RC's time
constant (SETTLE_TAU = 8 cycles) and the size of the move, with none where nothing moved, and the second search
starts with the smallest step that covers one recount. The same start takes 2,382 cycles (9.53 us) and the longest
over the sweep 2,392 cycles (9.57 us). Run: `bash tb/run_start.sh build/tb_start +sweep`, and the same bench on the
controller before the change.

## Calibration that never ends with a dead DAC (logic)
With the DAC held once injection came on and the ring inside the lock range, the controller went round INJECT,
TRACK, a rail and BAND with lock and cal_fail both low, and had no cal_fail after 100,000 cycles. Restarts from
TRACK were not failed attempts. They are now counted, a good window clears the count, and the third sets cal_fail.
Run: `bash tb/run_start.sh`, "dead DAC at a rail sets cal_fail".

## Converter bench lost its operating point at ff (converter bench)
At ff the sine deck gave NaN at every node, with or without the node shunt. It held five copies of ibias and s2d
in one matrix, one for each resistor case. One case a deck converges, so the bench now writes one deck for each
case and runs two at a time. Run: `signoff sim signoff/ilcm.toml conv --corner ff`.

## Duty at "7 GHz" ran at 6.23 GHz (converter bench)
At ss the converter bench took its 7 GHz duty point at 6.23 GHz and passed. It interpolated the DAC code between
codes 0, 64 and 127 with np.interp, which stops at code 127 without a word. The code search now runs over range,
band and DAC code, takes only a code whose run lands within 0.5% of the target, and stops the bench when no code
reaches it, so the duty rows print no figure. The nominal run at each target must land within 1%. Run:
`.venv/bin/python -m pytest tests/test_bench_conv.py` (a ring that tops out at 6.23 GHz against a 7 GHz target).

## Converter bench ring was not loaded as in the core (converter bench)
The bench's ring drove s2d alone, with 1 fF on div_in and no sampler inputs, and ran 6.23 GHz at ss where the
core ran 6.06 GHz. The bench now places the three samplers as the core does, with their clock held low as between
reference pulses, and one tspc23 on div_in. At tt, range 2, band 7, DAC 54, the bench's ring runs 6.006 GHz and the
core with injection held off runs 6.004 GHz over a whole reference period (6.009 GHz between sample pulses). Run:
`signoff sim signoff/ilcm.toml conv --corner tt`, and a scratch deck of core.sp with static codes.

## Ring decks without an operating point at some codes (converter bench)
After idac took its range bits, the search deck at tt, band 11, code 64 ended with "Transient op failed" and NaN
at every node. With the samplers and the divider cell on the ring, the transient's operating point from a kick of
the ring (p1 and p3 low, p2 high) failed in 19 of 45 decks (bands 0, 3, 7, 11 and 15, codes 0, 64 and 127, at
tt, ss and ff) with KLU and the node shunt, 13 of 15 at ss. The first Newton step is singular at the idle
injection devices' inner nodes, the sampler tails and the devices' thermal nodes, which carry no conductance
because the model card turns self-heating off. An op analysis of the same circuit without the divider cell, with
the ring nodes held by sources, converges where the transient's does not. Starting the transient from it with
uic leaves the devices' inner nodes at 0 V, though, and the ring's period then drifts by 7% over about 2 ns at ss
(208 to 195 ps, band 2, code 57). The bench now starts a kick from the op analysis and drops the first 3 ns, and
starts a saved state, which holds nearly every node, from the transient's own operating point. Each tries KLU
with a 1 GOhm shunt, KLU with 100 MOhm, KLU, the shunt alone and neither, and then the other way. Run: scratch
decks of the bench's ring deck at tt, ss and ff over those codes, and `signoff sim signoff/ilcm.toml conv --corner
ss`.

## Sine decks failed every solver once the divider cell was added (converter bench)
With one tspc23 on div_in and the sines' unbalanced start (p2 at 0.61 V, p3 at 0.09 V), the transient's operating
point failed with every solver setting at tt, while the same deck without the cell converged. The sine decks now
start from the op analysis without the cell, with the cell at 0 V, and the fit skips the first 3 ns and three sine
periods. Run: `signoff sim signoff/ilcm.toml conv --corner tt`.

## Converter tail current follows the supply (s2d, open)
The tail PMOS keeps 86 mV at tt, 102 mV at ss and 79 mV at ff (vdd less the tail node, .dc of ibias and s2d with
every ring input at vdd/2), because the pair's gates sit at the ring's mid-rail. Its diode has the whole supply
less iconv across it, so the mirror ratio moves with vdd: the tail current rises 2.9% for 10 mV of vdd at tt
(2.6% at ss, 2.9% at ff) with the inputs at vdd/2, and 5.4% at tt with them held at 0.35 V. We tried putting the diode
(18 fins) under a replica pair device (48 fins) on vdc, so that both see the same drop. The mirror's share then
fell to -0.6 to +0.3% for 10 mV, but the tail current rose from 179 to 196 uA at ss, and in the nominal run at
6 GHz there outp peaked at 0.21 V and outn at 0.37 V. Earlier, with the old ibias, the same change lost
the output of seed 10 at the 7 GHz point, which ran at 5.3 GHz on 18 uA from ibias. The change is withdrawn, and
the tail stays as it was. Run: scratch .dc of ibias and s2d over vdd +-10 mV at tt, ss and ff, and `signoff sim
signoff/ilcm.toml conv --corner ss` with the replica (the nominal run for 6 GHz).

## Divider records refused above 10 GHz (divider bench)
At 18 and 22 GHz at ff and 11 GHz at ss the bench stopped with "the record holds 3 output periods after start-up,
too few to count" where it had asked for 4. The stop time was written with six significant digits, which could
fall a hair short of the whole number of output periods, and the count was rounded down. The stop time now has
nine digits and a count within 0.001 of a whole number is taken as whole. Run: the divider sweep at N = 21 and 27,
18 and 22 GHz at ff, scratch copy of the divider bench.

## Timestep too small at the divider's source node (divider bench)
With the largest step at a 25th of the input period (8 ps at 5 GHz) every corner stopped on "timestep too small"
at the source node, with 1 fF or 4 fF on it, with a sine source and with 40 ps edges. At 4 ps, once the converter's
divider tap was copied in front of the divider, ff stopped there too, and damping the trapezoidal rule (xmu = 0.4)
or more charge on the source node only moved the failure to another edge. The tap's input was driven by a kit
inverter with nothing else on it, so its edges were much faster than firstp in the converter. The second buffer's
gates (12 and 16 fins) now load that node as in the converter, and no step is longer than 4 ps, the step that the
5 GHz runs had always used. Even so the whole bench at ff stopped once more (5 GHz, N = 21, at fin_b), so a case
that stops on "timestep too small" is now run again alone at 1 ps, and any other failure still fails the bench.
Run: the first 5 GHz transient of the divider bench at ff (N = 20) with each variant, then the divider bench at tt
and ff.

## A whole divider cell on the tap stopped the ring deck (ring bench)
With the converter, the three samplers and one tspc23 on the ring as the core places them, the tuning deck at ss
stopped with "Transient op failed" (trouble with node iref) at range 3, band 0, code 127 and at range 2, band 7,
code 64, after gmin and source stepping. The old ring failed the same way in that deck, and the new one ran
without the divider cell (7.64 GHz at range 3, band 0, code 127). A TSPC cell holds a free state while its clock
stands still. The bench now puts the clock-input gates of one tspc23 on div_in, copied from the cell's netlist.
Run: scratch tuning decks at ss, idac on a bench reference current of 25 uA.

## The old bias stopped the ring deck at iconv (ring bench)
With the real converter on the ring and the device-referenced bias, the tuning deck at tt stopped with
"Timestep too small ... trouble with node iconv", with or without the node shunt. With iconv from a bench current
source the same deck ran at tt and ff. The PTAT bias, which converges by plain Newton iterations, now feeds the
bench. Run: scratch tuning decks at tt and ff.

## Thermometer decoder lost a pull-down (idac)
Codes 32 and 64 gave the same ring frequency in every band (7.588 GHz at band 0, ss). The decoder copied from the
band bank had lost the NOR's pull-down on d6, so with d6 alone the first four elements stayed off (their select
sat at 0.42 V). With it restored, codes 0, 32 and 64 give 82.2, 87.3 and 92.4 uA at range 0 (tt, 30 uA reference).
Run: `signoff sim signoff/ilcm.toml ring --corner ss`, then a DC deck of idac.

## DAC sweep through the drivers too slow to run (ring bench)
The segmented DAC's 128-code .dc through the kit drivers stopped at code 36 ("trouble with node d0") on the real
bias. With the reference from a bench current source it ran, but at about 600 Newton iterations a code (72 s at
tt). A transient that counted the codes through the drivers stopped at code 16 after 49 s. The bench now reads, at
one operating point at code 127, the current of every switched source in each copy of the DAC (nominal and ten
mismatch seeds, each on its own bias and ring diode), and builds each code's current from them. It takes 11 to
14 s for all eleven copies. Run: scratch DAC decks at tt on the cells of `signoff sim signoff/ilcm.toml ring`.

## DAC steps under mismatch at 24 fins an LSB (idac)
With 24 fins an LSB in weak inversion, seeds 1 to 10 gave worst code steps from -0.73 to +0.84 LSB, seed 9 under the
-0.5 LSB limit. A fin in weak inversion carries about 55% current sigma at 20 mV, more than the first estimate.
At 96 fins an LSB, with the diode and the base scaled with it, the worst over the same seeds is +0.11 LSB (seed 9).
Run: the DAC source deck at tt, range 0.

## Ring bench over its 10 minutes (ring bench)
The first full ring bench, at 16 bands by 5 codes with all three corners side by side on a loaded machine, was
stopped by signoff at 10 minutes after 65 of its 86 tuning runs. Each run spends about 60% of its time on the
operating point, which needs gmin stepping. The bench now tunes at codes 0, 64 and 127 (the quadratic gain curve
passes through all three), sizes each run from the band ratios of its first six, and reads the PTC 0.8 ns after
the pulse. Run: `signoff sim signoff/ilcm.toml ring --corner tt`.

## Coarse range collapses at ss (idac, open)
At ss the four ranges put band 7, code 64 at 5.47, 5.51, 5.54 and 5.63 GHz, against 5.75 to 8.39 GHz at tt. An
operating point of idac alone at ss on a 33.6 uA reference and the ring's diode gives 124.9 uA at range 3, code 0
and 138.4 uA at range 0, where the fin ratios ask for 195 and 87 uA. The sources carry 1.8 to 13 nA a fin in weak
inversion at l = 80 nm, and at 125 C the leakage of the idle fins (the switched-off diode segments at a gate-source
voltage of zero, and the sources' drains) is of that order. The rows still hold at ss because range 3 reaches
7.65 GHz and 6.0 GHz sits at band 6, but the range does not move the current there. Longer sources with fewer fins,
in moderate inversion, are the likely mend and are not yet tried. Run: `signoff sim signoff/ilcm.toml ring
--corner ss`, then a DC deck of idac at ss.

## Injection too strong for the lighter ring (ring, open)
At ss the full-strength phase transfer at 6.0 GHz (range 3, band 6, code 80) has slopes of 0.36 early and 0.41 late,
21.2 MHz. The same bench code run alone at tt (range 0, band 6, code 58) and ff (range 0, band 10, code 73), with
the pulse at 0.5 ns, gave 0.66 and 0.78 at tt and 0.77 and 0.97 at ff, far over the 0.47 that 25 MHz allows. The
node now carries 12 fF of fixed load instead of 26 fF, and at tt and ff 6.0 GHz sits in a lighter band, while the
injection segments kept their 2, 4 and 8 fins. In those runs the point half a period late was read as half a
period early, so no null was located there. The segments must shrink, and the ring bench's tt and ff phase
transfer must be rerun. Run: the ring bench's phase transfer on the cells of `signoff sim signoff/ilcm.toml ring`
at tt and ff, outside signoff.

## Injection segments shrunk for the lighter ring (ring)
The segments of 2, 4 and 8 fins at l = 20n gave full-strength slopes of 0.78 at tt and 0.97 at ff (see the note on
the injection for the lighter ring). At 1, 2 and 4 fins with l = 30n the late slope was 0.45 at ff (24.1 MHz) and
0.19 at ss. At 1, 2 and 4 fins with l = 40n, and the dummies on p2 changed with them, the full-strength phase
transfer gives:

| corner | setting (range, band, code) | early | late | null | early peak | late peak |
|---|---|---|---|---|---|---|
| tt | 0, 6, 58 | 0.29 | 0.31 (14.6 MHz) | 5.2 ps | 5.2 ps | 2.4 ps |
| ss | 3, 6, 80 | 0.17 | 0.17 (7.4 MHz) | 17.4 ps | 4.1 ps | 0.21 ps |
| ff | 0, 10, 73 | 0.37 | 0.42 (21.5 MHz) | | | |

At ss the sampler clock and the pulse's feedthrough still move the ring about 3 ps later wherever the pulse falls,
so the null sits 17 ps late and the late side corrects at most 0.21 ps a cycle. The same runs read the point half a
period late as half a period early at tt and ff, so no null was found there. The bench now takes the crossing
on the side of the intended error. Run: the ring bench's phase transfer alone at the settings above, on the cells
of `signoff sim signoff/ilcm.toml ring`, one corner a run.

## Converter outputs stop at ss, 6 GHz, on the ranged ring (s2d, open)
With the ring and idac that carry a coarse range and the PTAT bias, the converter bench at ss found 5.0 GHz at
range 2, band 5 and 6.0 GHz at range 2, band 1, code 82. In the nominal run at 6 GHz the ring swung 0.02 to 0.60 V
and outp stayed under 4 mV, with outn peaking at 0.35 V, so the run has no output period. At 5 GHz outp peaked at
0.43 V of 0.665 V. On the earlier ring with the same bias, ss at 6 GHz already swung only 522 mV at the outputs.
The pair's drains are not recorded by the bench, so the cause is not yet shown. 7 GHz is out of reach in this
bench at ss (range 3, band 0, code 127 runs 6.70 GHz with the converter, samplers and divider cell on the ring).
Run: `signoff sim signoff/ilcm.toml conv --corner ss`.

## Converter duty at 43.4-43.8% at ff on the ranged ring (s2d, open)
On the same ring and bias the converter bench at ff found all three targets, but the nominal runs without mismatch
gave 43.8% at 5.07 GHz, 43.6% at 6.04 GHz and 43.4% at 7.00 GHz, against 50.3-50.4% on the earlier ring. The 5 GHz
point also stayed 1.4% off its target after three DAC steps. The cause is not yet shown. Run: `signoff sim
signoff/ilcm.toml conv --corner ff`.

## The DAC's .dc sweep loses its operating point away from range 2 (model bench)
The model needs the tuning current at every code of every range. The ring bench's sweep, a .dc over one source
decoded into the seven bit levels, stopped at code 92 at range 3 ("Timestep too small", trouble with node d0), and
swept downward it stopped at code 54 at range 0. Each code is a jump of every bit level, and the solver's
continuation from the previous point fails. The model bench then stepped the codes in one transient and read the
current at the end of each 1 ns hold. On the segmented DAC of the redesigned ring that no longer settled: at every
thermometer step (codes 32, 64, 96) the current was still moving by 3 LSB at the end of its hold. The model bench
now takes the ring bench's own operating point of the switched sources at each range, and every code's current
follows from the sources it steers. Run: the model bench at tt, on the ring of commit c1ee311 and on the
redesigned ring.

## Tuning runs at ss too short for the range-3 points (model bench)
At ss band 8, range 3, code 127 gave only three crossings, because the run length came from a guess of the
frequency that was 1.4 times the real one. The guess now starts at 0.55 of the nominal-range estimate, which costs
nothing in steps because a run's step follows its guessed period. Run: the model bench at ss.

## Tuning runs with a coarse step read the ring 0.3% off (model bench)
With the run length and the time step both taken from a guess of 0.55 of the expected frequency, a period had
about 27 steps, and the ring read 0.3% away from the same point at 50 steps a period (code 64 against 60 for
6.0 GHz at tt, fit error 0.95% against 0.12%). The step is now 1/50 of the guessed period at the nominal speed,
and only the run is stretched for slow corners. Run: the model bench at tt, before and after.

## Early side of the phase transfer holds under one DAC LSB at tt (model, ring of commit c1ee311)
On the model fitted at tt, a ring 2 LSB fast (6.9 ps of drift a cycle) slips at once, 423 of the 1200 cycles after
the step have no lock, and the logic testbench's 2-LSB step leaves TRACK at both signs. The measured phase transfer
at strength 7 corrects at most 2.8 ps on the early side (at e = -10.7 ps, 2.3 ps at -21 ps), against 6.5 ps on the
late side, so the injection holds a ring at most about 0.07% fast, under one LSB (0.085%). A FINE result one LSB
fast then fails INJECT (cold start at N = 20 on the tt fit: 15.0 us with one full restart). Not fixed here: it
asks for the early side raised toward the late one in the ring. Run: the model bench and the logic testbench at tt.

## INJECT can stall at the upper crossing when the ring is on frequency (model)
In the band-edge case with the target at code 124 of band 8, FINE left the ring 0.003% slow and INJECT turned
injection on at e = -48 ps, past the unstable null (about -30 ps). The pulse then pushed the ring to the upper
crossing near -81 ps, where the phase transfer is 0.2-0.4 ps a cycle, and each 16-cycle release undid the
progress of the 16 injected cycles because the drift nearly cancels it. Both INJECT attempts failed and cal_fail
was set on a reachable target. Mended later by the alignment wait of the note on the second stable point below.
Run: the logic testbench on the tt fit, case band_edge_top.

## At ff one DAC LSB is more than the early side holds (model, ring of commit c1ee311)
At ff the 6.0 GHz setting is range 1, band 15, code 47, where an LSB is 0.164% (6.6 ps of drift a cycle), and the
early side holds about 0.07%. Of eight starting phases of the ring, one never locks in 20 us (INJECT fails twice
and cal_fail is set), three lock in 14.5-14.6 us after a full restart, and four in 7.2-7.4 us. A 2-LSB step slips
45 to 68 times. Not fixed here: it needs the nearly constant LSB and the raised early side of the ring's
redesign. Run: the model bench's figures on tests/cases/model_ff.txt.

## Model recovers from the 20 ps phase steps about half as fast as the transistors (model against schematic, tt)
On tests/cases/model_tt.txt the model's time constants are 21.2 ns for the +20 ps reference step and 14.2 ns for
-20 ps. The transistor loop's runs B and C in the clean-clone CI run gave 11.0 and 8.6 ns, 93% and 65% apart.
The model's phase transfer corrects 2.3 ps a cycle at -21 ps (11%), where 11.0 ns implies about 30%. The ring
bench's transfer with the pulse at 3 ns instead of 0.7 ns after the ring's start came out within 0.1 ps of the
first, so the ring's start-up is not the cause. Open: the pulse's pull inside the loop (the loop bench's
pulse_correction_ps and beta_loop) against the ring bench's transfer at the same error.

## The pulses' standing correction was not the distance from the null (loop bench)
The loop bench put the ring 3.2 to 6.1 ps from the injection null, reading the mean correction of each pulse over
beta. The phase transfer of the core itself, one pulse at a time against a run with the same sample clock and
injection held off, puts the null within 0.1 ps of the g2 pulse centre at tt. The old reading took in the samplers'
load on the ring while their clock is high, which moves the ring whether or not a pulse is there. The bench now
locates the null on the core at its preset codes and measures the phase error from it. Run: the null runs of the
loop bench at tt, scratch.

## Sample clock through a stage like the g drivers sampled 8.8 ps late (injpulse, sampler)
With samp driven from pb by a PMOS stack like the g drivers, the samp edge came within 0.8 ps of the g2 edge, but
the sample instant fell 8.8 ps after the null at tt. The sampler's own clock inverter adds a stage that the pulse
does not have, and its aperture (18.3 ps) is longer than half the pulse. The sample clock is now active low: a copy of
the pulse NAND, with the 120 ps tap in place of d3, drives the samplers' tails directly, and the sampler has no clock
inverter. Run: the sampler timing run and the core null runs at tt, scratch.

## Sample instant did not track the null over the corners (injpulse)
With the chain of 42 nm devices that set the pulse width, the sample instant against the pulse centre was +1.0 ps
at tt, -2.5 ps at ss and +1.9 ps at ff (timing run). The pulse width grew 1.50x at ss while the sampler's aperture
grew 1.21x, because part of the aperture is the input pair integrating a ring slope that is the same at every
corner. A chain of 20 nm devices loaded by gate capacitance stretches 1.40x at ss and 0.75x at ff. A larger tail
(48 fins) made the spread worse (-5.1 ps at ss). With the present sizes the core null runs give +0.39 ps at tt,
-1.15 ps at ss and +0.99 ps at ff; ss misses the 1 ps aimed for. Run: the sampler timing run at each corner and the
core null runs, scratch.

## Loop runs from zero drifted for tens of ns (loop bench)
The first loop run on the new bias never held lock at tt: the ring slid about 10 ps early every reference cycle and
the tracking loop, at its reset gain of 4/256 LSB, could not follow. The preset codes came from free runs started
from zero with uic, in which the ring's frequency was still rising (6.004 GHz at 2.5 ns, 6.021 GHz at 12 ns at band
7, code 44) while the bias generator's core and the bank's floating plates settled. Started from an operating
point, with the bias, DAC and ring nodes held by .ic, the same codes run at a flat 5.966 GHz from the first ns. The
whole core finds that operating point, with the logic co-simulated too, so every loop deck now starts from it.
Run: `signoff sim signoff/ilcm.toml loop --corner tt`, then scratch free runs at tt.

## No operating point of the core at ss (loop bench)
The start from an operating point that serves at tt fails at ss: gmin and source stepping end on a singular matrix
(first at an injection device of the ring, and with other .ic sets at a gate-load device of the pulse chain) and
every node is NaN. Dummy inverters in place of the chain's gate loads, a clamped ring at mid-swing, .nodeset in
place of .ic and longer stepping did not help. The bench now tries the operating point once at each corner and
falls back to a start from zero (op_start = 0), with the bias nodes preset and the free runs taken from 6 ns on.
Run: `signoff sim signoff/ilcm.toml loop --corner ss`, then scratch decks at ss.

## Null skew printed 21 ps off at ss (loop bench)
The ss run printed null_skew_ps = -22.1 while its own waveforms give -1.34 ps. The loop over the null runs reused
the name of the probe run's reference edge, so the sample clock's delay was taken from the last null run's edge. At
tt that edge happened to lie within 0.1 ps of the probe's. Run: `signoff sim signoff/ilcm.toml loop --corner ss`.

## No lock at ss and ff on the new ring (loop bench, open)
On the ring with the 20 ns starver filter, run A did not hold lock at ss or ff. At ss the core starts from zero (no
operating point), the ring was still 1.1% slow at the first pulse (5.933 GHz against the 6.0 GHz that the preset
search read from 6 ns on) and it slipped every cycle. At ff the core starts from an operating point, but the error
ran early at 12 to 15 ps a cycle and settled 69 to 75 ps from the null, where the injection, which is too strong for
the lighter ring at ff, holds it (DAC 44 to 46). Run A of `signoff sim signoff/ilcm.toml loop --corner ss` and
`--corner ff`, read from their waveforms after the benches were stopped in runs B and C.

## Coarse range at ss: the reference diode sits at 33 to 70 mV (idac, open)
An operating point of idac alone at ss (0.665 V, 125 C) on a 33.6 uA reference and the ring's diode gives v(iref)
of 0.632, 0.622, 0.612 and 0.595 V at ranges 0 to 3, so the reference diode has only 33 to 70 mV of gate drive, and
itune is 138, 138, 133 and 125 uA. At range 0 the diode's drain is within one thermal voltage of its source while
the base sees about 0.23 V, so the base carries 1.6 times its fin ratio. At range 3 the 16,292 fins of the
switched-off diode segments, at zero gate drive, leak a current of the same order as the 2,628 on fins carry.
We estimate from the subthreshold slope that a gate drive of 0.25 V at the same fin counts would need sources
about 200 times longer, so longer sources alone are not the mend. Cutting the idle segments off in their sources,
or a larger reference with fewer fins and the DAC elements sized again for mismatch, are still to be tried. Run: a DC deck of idac at ss, every range at code 0, on the schematic.

## One transient over the bands was not cheaper (ring bench)
To find the operating point once a DAC code instead of once a band, the tuning runs of one code were joined into
one transient that stepped the band code through a PWL level source. At tt, code 64, the 16 bands took 71 s of CPU,
and the frequencies read 0.37% lower (band 1) to 0.44% higher (band 15) than single runs, which start from the
operating point and end before the 20 ns bias filter and the 1 MOhm plate resistors settle. In the whole bench at
ss the three joined decks took longer than the 48 single runs had, and the bench used 8.5 CPU minutes against 7.1,
because the step of the fastest band held over all 16 bands. The single runs were kept. Run: `signoff sim
signoff/ilcm.toml ring --corner ss` with the joined decks, and a scratch sweep at tt against the tuning waves of
an earlier tt run.

## Injection at 40n over the limit at ff in the whole bench, and no null at ss at 50n (ring)
In `signoff sim signoff/ilcm.toml ring` with the 40n segments, ff put 6.0 GHz at range 0, band 10, code 67 and
gave slopes of 0.47 early and 0.49 late (26.8 MHz, over the 25 MHz limit), against 0.42 at code 73 in the phase
transfer alone. tt gave 0.29 and 0.31 (14.6 MHz) and ss 0.17 and 0.17 (7.4 MHz, null 17.3 ps, late peak 0.23 ps).
Those runs tuned with the joined decks of the note on one transient over the bands. At 50n, ss (range 3, band 6,
code 74) gave slopes of 0.15 and 0.15 but no stable null, because every move was negative (the largest -0.17 ps
at 20.7 ps late). The sampler clock and the pulse's feedthrough move the ring about 3.5 ps later at every phase at
ss, and a weaker injection no longer outweighs that on the late side. The segments stay at 40n. The spread of the
slope between ff and ss (2.9 times) is wider than the window between the limit at ff and a working null at ss, so
sizing alone does not close this; the constant shift at ss must come down first. Run: `signoff sim
signoff/ilcm.toml ring --corner ss` with the 50n segments, and the 40n runs above.
At 50n with the single tuning runs, ff (range 0, band 10, code 67) gave slopes of 0.44 and 0.45 (23.7 MHz, null
1.9 ps), so 50n meets the limit at ff but leaves ss without a null. Run: `signoff sim signoff/ilcm.toml ring
--corner ff` with the 50n segments.
Closed by the limited segments and the samplers' charge balance in the two notes below.

## Sample clock moved the ring at every phase (sampler, ring bench)
The ring bench's phase transfer at ss (range 3, band 6, code 80) had no stable null at 40n: every move lay between
-0.8 and -5.5 ps, an offset of -4.3 ps. At ff (range 0, band 10, code 41) the offset was -7.5 ps, so the early
peak of 6.9 ps there was mostly this shift. With the samplers' clock held in reset the same ss run gave an offset
of +0.1 ps and a null at -2.1 ps, so the shift is the samplers' input pairs, which take channel charge from the
ring while their tails conduct. A sample pulse cut from 120 to about 60 ps left -2.9 ps (ss, code 59), so most of
it is the charge at the edges. Each sampler now has a PMOS of 45 fins under each input, its source and drain on a
buffered copy of the clock, so its channel is inverted only in reset. On sampb itself, 35 fins moved the tail's
rise 36 ps later at ff and 60 ps at ss; through the buffer (4 and 16 fins) it moves 1.7 to 2.5 ps. The offset is
now -1.1 ps at ff and -0.7 ps at ss in the ring bench. The balance devices load every ring node, and with the
limiters below the ring ran 9% slower (ss top 7.12 GHz), so the fixed node load went from 12 to 7 fF, which gives
the ss top back (7.81 GHz). Runs: the ring bench's phase transfer alone on scratch copies of the cells, at the
settings above, with the sample clock held high, with a shorter sample pulse, and with the balance devices; the
timing run (pulse centre, sampb and tail edges) at tt, ss and ff.

## Injection strength followed raw device drive (ring)
With the segments' gates at the supply, a 40n NMOS between p1 and p3 conducts about 174 uS a fin at ff and 70 uS
at ss (a DC run at 0.16 V source, 50 mV drain), and the slope spread 2.9 times. A limiter in series, with its gate
at a bias, was tried first with vinj from a diode on top of a second diode (vinj 0.54 V at ff and ss): the slopes
were 0.26 and 0.11, still 2.4 times apart, because 0.54 V is above the point where the devices conduct alike. Near
0.45 V a 20 nm NMOS gives 28-29 uS a fin at all three corners. A single 1-fin diode fed from a copy of the starver
current puts vinj at 0.46, 0.50 and 0.56 V at ff, tt and ss, and with 6-fin limiter units the late slopes were
0.43, 0.45 and 0.37 (scratch runs at the old 6.0 GHz settings). The limiter units are now 5 fins, behind 2-fin
switches at 20 nm that load the g drivers as the old segments did. The whole ring bench gives:

| corner | 6.0 GHz at | early, late slope | ilo_bw | null | early peak | late peak |
|---|---|---|---|---|---|---|
| tt | 0, 6, 53 | 0.33, 0.37 | 18.5 MHz | 0.84 ps | 3.8 ps | 5.6 ps |
| ss | 3, 6, 61 | 0.27, 0.29 | 13.5 MHz | -0.42 ps | 3.0 ps | 5.0 ps |
| ff | 0, 9, 39 | 0.40, 0.36 | 20.2 MHz | 0.20 ps | 4.2 ps | 4.8 ps |

Runs: `signoff sim signoff/ilcm.toml ring --corner tt` (and `ss`, `ff`) on commit 880c22c, each in its own folder.

## Early side of the phase transfer still short of 2 LSB (ring, open)
The early peak at strength 7 is 4.2 ps at ff, 3.8 ps at tt and 3.0 ps at ss, against about 7.8 ps of drift a
reference cycle for 2 LSB. The shift from the sample clock used to add to the early side (6.9 ps at ff and 4.8 ps
at tt before); without it the early side turns over between -22 and -44 ps (at -44 ps the pulse moves the ring forward by 2.5 to 8 ps).
At ss it rose from 1.4 ps (balance devices alone) to 3.0 ps. A stronger injection would raise the peak only in
step with beta, and ff is already at 20.2 MHz against the 22 MHz aim. Not mended: the 2-LSB step needs a different shape of the early side (a longer pulse at a lower
strength, or a second pulse), not more strength. Run: the ring bench runs above.

## Strength 1 barely moves the ring (ring, open)
With the limited segments, strength 1 gives slopes of 0.02 and -0.03 at ff and 0.06 and 0.04 at ss, and strength 3
gives 0.16 and 0.12 at ff, against 0.40 and 0.36 at strength 7. With the segments at the supply, strength 1 gave
0.23 and 0.12 at ff. The lowest setting is nearly off and the strength register is far from linear. The logic
uses strength 7 from reset. Not mended. Run: the ring bench runs above.

## Converter offset from the replica's vdc on the ranged ring (s2d)
The converter's fourth input was the ring's replica threshold vdc. The ranged ring does not swing about it: at ff
(range 2, band 6, code 81) the phases ran 0.02-0.51 V with a mean of 0.275 V against vdc at 0.325 V, and at ss
(range 2, band 1, code 82) 0.02-0.60 V with the mean 19 mV under vdc. Since vn = (p2 + vdc)/2, half of that reached
the pair: vp - vn averaged -24 mV at ff and -14 mV at ss, and the ff duty was 44.4%. R4 now takes a mean of the three
phases (three 40 kOhm resistors and 50 fF), so both inputs of the pair rest at the ring's own mean. With a 10 kOhm
network the same ff deck gave 49.7%. Run: scratch decks of the conv bench's ring deck with the pair's nodes written,
tt, ss and ff, schematic.

## Mean network of 10 kOhm loaded the ring (s2d)
With 10 kOhm from each phase to the mean node, the starved ring at ff lost swing (0.04-0.48 V) and ran 12% faster at
range 2, band 6, code 81 (6.40 GHz against 5.70 GHz in the same scratch deck). The conv bench then found a gap between
bands 6 and 7 at 7 GHz. A resistive load makes the starved stage's delay follow R C instead of its current, so the
DAC loses authority. At 40 kOhm and 50 fF the same deck runs 5.87 GHz. Run: scratch ring decks at ff, and
`signoff sim signoff/ilcm.toml conv --corner ff` with the 10 kOhm network, stopped after the code search.

## Converter drains above the first inverter at ss (s2d)
At ss, 6 GHz, the pair's drains swung 0.23-0.56 V about 0.43 V, while the first inverter (24:8 fins) switches at
0.276 V (a .dc of the inverter alone at ss; 0.296 V at tt, 0.312 V at ff). firstp peaked at 0.35 V and outp stayed
flat. The 4.8 kOhm loads also put the drains' pole near the ring frequency. The loads are now 2 kOhm on a 96-fin tail
(drains 0.09-0.51 V at ss, outputs 0-0.66 V) and the first inverter is 16:12 (0.312, 0.326 and 0.339 V). Run:
scratch decks at ss, range 2, band 1, code 82, and the inverter .dc at tt, ss and ff.

## Ring second harmonic in the converter's input (s2d, open)
With the offset gone, ff still gave 48.1%. The ranged ring's edges are unequal (20-80% rise 35 ps against fall
28 ps at ff, 36 against 24 ps at ss), so each phase carries 8-13% second harmonic (13% at ff, 8% at ss, 10% at tt),
and every phase sits above its own mean 52-55% of the time. The network passes the second harmonic into vp - vn at
the same strength as the fundamental. 20 fF on vp and on vn (a pole near 2.5 GHz) brought the nominal ff run to
50.0% (ss 51.1%), and the bench's nominal runs at ff to 50.07, 50.15 and 50.27% at 5, 6 and 7 GHz. It also halves
vp - vn, so the pair's offset counts twice as much: the ff seeds spread 45.5-53.4% (sigma 1.8% at 6 GHz, 2.0% at
7 GHz). Regressed over the seeds, the pair's threshold difference moves the duty by about 0.4% a millivolt (3.3 mV
sigma) and the stage 1 PMOS starver by 0.8% a millivolt (1.0 mV sigma), so the ring's own mismatch is as large a term
as the pair. Run: `signoff sim signoff/ilcm.toml conv --corner ff`.

## Converter bench's search ran on a kicked bias (converter bench)
At ss, range 3, band 0, code 127, the conv bench's search gave 6.70 GHz where the ring bench gave 7.65 GHz. Both
decks were run at those codes with the same converter. The ring bench's deck takes its own operating point with the
kick held and sits at itune 0.502 V, 7.66-7.69 GHz from the first nanosecond to the eighth. The conv bench's search
starts with uic from an op analysis, and the start kicks the bias. itune begins at 0.397 V and climbs at the bias
low-pass's pace, so the ring runs 6.42 GHz 3-4 ns after the start and 6.55 GHz at 11 ns (the bench's own run gave
6.70 GHz before the samplers last changed; the 0.3 GHz between the two is not explained). Every search frequency of
the conv bench is therefore low, by about 16% at the ss top. The nominal and seed runs keep the search's starver gates
(xring.vbn, vbpf) from its saved state, so they run near the search's frequency on a bias that is still moving. Freeing
those nodes alone made the nominal run leave the search's frequency, so that change is held back until the search
also starts from the settled bias. Run: scratch copies of both benches' ring decks at ss, 8 ns each.

The search's transient now takes its own operating point with every node of the op analysis held and the kick
written over the ring nodes, so the bias and the starver gates begin where the op analysis left them. A uic start is
kept only for a deck whose held operating point fails, and it is then named on the bench's fallback line. At ss,
range 3, band 0, code 127, the ring now runs 7.80 GHz 0.4 ns after the start and 7.76 GHz at 2.7 ns. The bench
found all three targets at ss in range 2 (bands 9, 6 and 2) and every nominal run landed within 0.2% of its target,
so the bench ran to the end for the first time: 44.0-54.5% over 30 seeds, sigma 1.5, 1.9 and 2.5% at 5, 6 and
7 GHz. Run: a scratch search deck at ss, and `signoff sim signoff/ilcm.toml conv --corner ss`.

## Sine decks read 38% duty from the settled start (converter bench)
Moved to the settled start, the sine decks at ss gave conv_sine_duty_pct = 38.09 where the uic start had given
49.97. The mean of vp - vn started at -166 mV and decayed over about 3 ns, because the op analysis sees the sines'
values at 0 s and the input network and mean node take that long to forget them. The uic start hid this by dropping
its first 3 ns. The sine decks now drop START_DELAY from the settled start as well (49.66% at tt). Run: `signoff
sim signoff/ilcm.toml conv --corner ss`, and the same at tt (conv_tt_b2).

## Converter seeds spread 45.8-54.3% at ss with the input low-pass (s2d)
With the mean network, the 2 kOhm loads and 20 fF on vp and vn, the outputs swing 656-668 mV at ss and the nominal
runs give 51.2% at 5 GHz and 51.1% at 6 GHz (tt 51.4-51.5%, ff 50.1-50.3%). The 30 seeds at ss, 6 GHz, spread
45.8-54.3% (sigma 2.1%), against 1.8-2.0% at ff. The low-pass halves vp - vn, so the pair's offset and the ring's
own stage mismatch count twice as much as before. The spread has to come down by half, from a larger vp - vn at the
pair or a ring whose edges need no low-pass. Run: `signoff sim signoff/ilcm.toml conv --corner ss` and `--corner ff`.

A larger vp - vn alone would not do it, because the ring's own mismatch moves the crossings of vp - vn in time
rather than adding an offset. The converter now has a duty-correction loop. Two 50 kOhm, 20 fF low-passes take the
means of outp and outn, an NMOS error pair with 30 kOhm loads compares them, and a 16-fin NMOS pair steers about
35 uA out of the pair's drains until the means agree. The loads went from 2 to 2.3 kOhm to keep the drains centred.
The loop's own error is the error pair's offset over twice vdd (0.2% sigma). In scratch runs at ss, 7 GHz, the seed
that read 53.2% open reads 50.5% closed, and ten seeds spread 49.7-50.5%. The loop settles in about 2 ns, so the
nominal run now lasts 60 periods and starts with the means at mid-rail, and a seed settles 16 periods before its
duty is taken over 6. The bench then gave 49.49-50.37% at tt, 49.52-50.62% at ss and 49.47-51.22% at ff over 30
seeds at 5, 6 and 7 GHz (sigma 0.24-0.35%), with the converter at 0.46-0.53 mW. At ff, seed 4 at 7 GHz was still
moving by 0.04% every two periods at the end of its run. Run: scratch decks of the bench's ring deck at ss, range
2, band 2, code 89, ten seeds, and `signoff sim signoff/ilcm.toml conv --corner tt`
(and ss, conv_ss_b4, and ff, conv_ff_b3).

## Duty loop with a PMOS error pair corrected a third of the error (s2d)
The first duty loop compared the means with a PMOS pair loaded by 27-44 kOhm to ground and steered a PMOS or NMOS
correction pair. At ss the seed that read 53.2% open still read 51.3% closed, and the loop gain came out near 2.
With its gates at mid-rail, the pair's tail sat at 0.47 V and its drains at 0.43 V, so the pair ran with 44 mV
across it, in triode. The error pair is now NMOS with its loads to vdd, where it has about 0.2 V across it. Run:
the same scratch decks at ss.

## Closed duty loop had no operating point (s2d, converter bench)
With the loop in place the conv bench at tt stopped in the search: "search_r2_b14_d64: no operating point with any
solver setting". Each op analysis took 60-90 s through gmin and source stepping, and at band 14 every solver failed.
The ring is held in an op analysis, so the outputs are static and the loop is closed through three inverters with no
balanced solution, and Newton does not find the saturated one. The same deck converged in 3.7 s without the
correction pair or with the means held. The bench now holds the means at mid-rail with sources in its op analyses,
and s2d carries an .ic at mid-rail on both means, so that every transient, in every bench, takes its operating point
with the loop open (4.6 s against a failure without it). A saved state's own .ic lines take over from it. Run:
`signoff sim signoff/ilcm.toml conv --corner tt`, and scratch op and transient decks of
its band 14 search at tt.

## Loop at tt no longer holds on the ranged ring (loop bench, open)
In the whole CI run on the ranged ring, run A at tt passes through zero error in cycle 4 and then drifts early by
10-13 ps a cycle, slipping every 12-14 cycles (held_cycles = 0), while the DAC dithers between codes 25 and 26 at
range 2, band 11. The preset free run had read 6.001 GHz there. The free run lasts about 8 ns from an operating point
taken with the logic's outputs before its first clock, while the new starver low-pass (80 kOhm, 250 fF, about
20 ns) is still settling towards the preset code, so the search reads a ring that is still slow and picks a code
that runs about 0.25% fast once settled. That drift is more than the early side of the phase transfer corrects
(4.8 ps a cycle at its peak). The mend, not yet made, is to preset the starver filter nodes from an operating point
at the preset codes, as the bias low-pass node is preset, so the free run and the loop start settled. Run: `bash
.ci/run` on a clean clone, loop bench at tt.

## The ring speeds up 0.8% after the start, and the bypass left a slower drift (loop bench, open)
The preset mend above was tried first and ran into a different cause. In a 45 ns free run of the loop's own deck at
tt, range 2, band 11, code 25 (the CI run's preset), the ring ran 5.974 GHz over 1-3 ns and 6.024 GHz at 41 ns, so
it gains 0.8% after the start whatever the preset. The ring's first swings pull about 2 mV onto vbn and vbpf through
the starvers' gate capacitance, and that kick leaves only through 80 kOhm and 250 fF. The bench now shorts both
filter resistors for the first nanosecond (100 Ohm switches on the flattened nets, start_bypass() in the loop
bench), which removes the kick. A slower drift is left: 0.12% over 30 ns (vbpf falls 0.4 mV and vbn rises 0.2 mV
in 36 ns, still moving after 150 ns), and neither the bank plates nor gate leakage (0.05 mV) explain it. With the
bypass, run A at tt (preset 2, 11, 24, free run 5.9975 GHz) held +30 to +37 ps for 10 cycles and then slipped at
cycle 36. TRACK's gain of 16/256 moves the DAC one LSB (0.134% at tt) in about 16 cycles, which is slower than the
drift, and the 30 ps start error first pushes the DAC the wrong way. Not yet tried: starting the starver gates at
their settled offsets from a long settle run, and a lock judged on the trailing cycles of a longer run A. Runs:
scratch run A decks of the loop bench at tt in /tmp (preset, null and run A only) and a 150 ns settle deck.
In the CI run of c5fdf12 (with the limited injection and the bypass) run A at tt held 32 cycles; see the phase step
note below.

## Sampler offset search reached one side only (loop bench)
At ss the offset search returned +53 mV on one side and 5.4 mV on the other for the same seed. Its first decision
came before any step had been applied, so the 12 steps covered one side short, and with a 200 ps clock at ss each
decision still remembered the previous one by more than 5 mV. The search now makes 13 decisions, starts stepping a
clock period later and clocks at 400 ps. Seeds 0-2 at ss then give 0.31, -4.70 and -11.26 mV. Run: scratch runs of
tools/ilcm/sampler_offset.py at ss.

## First pulse missing at uic corners after the later start (loop bench)
Moving the first regular reference edge to 24.3 ns at uic corners (the tuning current still settles for 25 ns from
zero) left the preamble at 0.3-2.3 ns, a gap of five reference periods that the controller reads as a lost
reference, so injection was off at the first regular edge and first_error stopped ("no pulse rises within 0.3 ns").
The preamble now keeps its distance to the first regular edge. A 1 ns bypass at the start of a uic run stalls the
ring while the tuning current is still near zero, so there the filter resistors are shorted from 8 to 9 ns.
Run: scratch run A at ss (preset 2, 5, 108, null -1.33 ps). This did not mend it: the CI run of c5fdf12 stopped at
ss with the same message after the null search (preset 2, 5, 109, null -1.84 ps). The cause is not found yet. Not
yet checked: whether the controller enables injection at all at that edge (en_logic), and whether the pulse chain
fires at that corner from a start at zero. The cause is in "The controller restarted BAND at the preamble of a start from zero" below.

## Phase step of runs B and C did not recover at tt (loop bench)
In the CI run of c5fdf12 run A at tt held lock for 32 cycles (preset 2, 11, 37, free run 5.9956 GHz, phase error
3.76 ps, spur -37.1 dBc, 1.90 mW), the first hold since the ranged ring, but the bench then stopped with "the phase
step did not recover" in runs B and C, which voids every loop row at tt. The transistor step time constants were
19.8 ns (+20 ps) and 8.0 ns (-20 ps). Both transistor steps had recovered, and the message came from the model's
run of the same steps, which is the subject of "The model's phase step did not recover at tt" below. Run: `bash
.ci/run` on a clean clone of c5fdf12, loop bench at tt.

## No operating point for one converter seed at ff (converter bench)
In the CI run of c5fdf12 the converter bench at ff stopped on seed 4 at 5 GHz: ngspice found a singular matrix
(at idac's off devices and the converter's tail node) and ran no analysis, so duty is void at ff while tt and ss
met the limits over 30 seeds (49.61-51.03% and 49.61-51.29%). The bench's fallback to a start from zero covers the
code search but not the seed runs. Mended in "A seed's start at ff stopped at its first time step" below. Run: `bash .ci/run` on a clean clone of c5fdf12, converter bench
at ff.

## Ring range lost at two crossings (ring, open)
At ff with 0.665 V and 125 C the slowest setting runs 5.91 GHz and adjacent bands no longer overlap (-5.0%, DAC span
0.94 band steps); at ss with passives 20% low the overlap is -62.5% (span 0.62). The bias follows T/R, so at the
crossings that pair a hot corner with low resistors (or the reverse) it moves against the devices (x1.68 and x0.64)
where the bank and DAC were sized for the signoff corners. The ring bench also stops at ss with -40 C and at ff with
passives 20% high, on an ngspice error in its tuning deck. Not mended; a bias that tracks the devices as well as
T/R, or more DAC span, is the next step. Run: `make crossings` (runs/crossings.md).

## INJECT captured the phase transfer's second stable point (logic)
In the logic testbench's cold start at tt, N = 20, FINE left the ring 0.013% fast and INJECT turned injection on at
e = -82 ps (0.41 of a period early). There the fitted phase transfer has a second stable point: at strength 7 it
moves the ring -2.75 ps at -0.5 of a period and +1.24 ps at -0.25, so it crosses zero with a positive slope near
-0.33 (tt) and -0.35 (ff), where rot = 0. The ring settled toward it, INJECT saw rot = 0, released it for 16 cycles
and captured it again at the same phase, because 16 cycles of a 0.5 ps drift do not leave that basin. Three retries
and two attempts later the case had no lock in 20 us. INJECT now waits with injection off until the pair shows the
ring in the sixth of a period just early of the null (rot = 1, bb = 0) or crossing it, which lies inside the lower
crossing's pull-in range (-0.23 to +0.34 of a period at tt). A ring that shows neither within 128 cycles is moved one
code slower so that it drifts into view, and gets its code back when injection starts. A retry goes straight to
this wait, so the 16-cycle release is gone. Run: `bash tb/run_logic.sh`, case cold_start_tt_n20, before and after.

## Settling waits sized for a starver RC twice as fast as the ring settles (logic)
After a write of N = 25 while locked, FINE ended at code 76 of band 11, 1.4 LSB fast, and INJECT could not hold it
(the early side corrects at most 5.2 ps a cycle at tt, 1.4 LSB is 5.6 ps). The last decision, at code 75, had read
slow. The waits before rotation decisions assumed a starver RC of 5 to 10 MHz (SETTLE_TAU = 8 cycles), but the model
bench measures the ring's frequency settling with 45 ns at tt and 40 ns at ff, about 11 cycles. After the 2-code
move the ring was still 1.3 codes behind when the window opened, and a move of one code had no wait at all, so the
decision saw the code before. The final one-code move was also never checked. SETTLE_TAU is now 12, a rotation
decision waits tau x (ln S + 1) after a move of S codes (tau after one code), and the search ends with two more
decisions that put it on the nearer code (see the note on ff below). Over 81 cold starts with the ring scaled 0.8 to
1.2 on each of the tt and ff fits, the FINE result lies -0.60 to +0.46 LSB from the target and every start locks in
7.0-8.6 us with no retry. The controller before these changes failed 16 starts at tt and 7 at ff (4 and 3 without
lock, the rest over 10 us), needed retries in 20 and 30, and took up to 13.7 us. Run: `bash tb/run_logic.sh`, case
write_n_while_locked, and `bash tb/run_scale.sh` on the controller before and after.

## Fast-ring case read the ring before it left the reset codes (logic testbench)
The case track_direction_fast_ring straps TRACK at the code nearest 6.0 GHz with the ring half an LSB fast and
expects early decisions. It counted them at once, while the model's ring was still settling from the reset codes
(range 2, band 8, code 64, about 7.3 GHz) with its 45 ns time constant, so the ring slipped every cycle and 10 of 16
decisions were late. The case now starts the model's ring settled at the strap codes, as the transistor deck starts
from its preset voltages, and reads 0 of 16 late with the accumulator moving from 98.000 to 97.766. Run: `bash
tb/run_logic.sh`.

## Cold start at ss, N = 28, on the first ring's fit (model)
tests/cases/model_ss.txt is still the fit of the ring of commit c1ee311, whose fastest setting at ss runs
6.16 GHz (range 3, band 0, code 127), so 7.0 GHz cannot be reached. The controller searches, fails INJECT twice and
sets cal_fail, which is the right answer for that ring, and the case fails its lock checks. The case stays in as a
miss until the ss model bench runs on the present ring, which waits for idac's coarse range at ss. Run: `bash
tb/run_logic.sh`, case cold_start_ss_n28. Once the model bench ran at ss on the present ring (the fit now keeps coarse
ranges that add no current), the three committed fits were replaced by the present ring's, and the case passes.
Run: `bash tb/run_logic.sh` on the fits of the loop bench at tt and ff and of the model bench at ss.

## A 2-LSB step slips the ring at the reset gain (model, open)
On the earlier tt fit (larger injection segments) the model bench's 6.0 GHz setting (range 2, band 12, code 98) has
an LSB of 0.090%, so 2 LSB is 7.2 ps of drift a cycle, against an early-side peak of 5.2 ps at strength 7. At the
reset gain of 4/256 the +2-LSB step slips 3 times. Gains inside the limit do not make it safe: 8, 16 and 20 held it
(0.5 to 2.1 MHz) but 12 slipped once. With the early moves scaled by 1.3 (peak 6.8 ps) both steps hold and the
bandwidth is 0.45-0.49 MHz. At ff the model bench's setting is range 2, band 15, code 45, where an LSB is 0.162%
(12.9 ps for 2 LSB), and both steps slip with the present 4.7 ps early and 7.2 ps late peaks. There the early side
needs about 11.7 ps and the late side about 10.8 ps, or 9.4 and 9.0 ps at range 1, band 13, code 44 (0.133%), the
setting the controller's own calibration picks. An unstrapped TRACK restarts BAND on the slip, so the logic
testbench's 2-LSB case leaves TRACK. With the restart on a slip removed (a scratch copy), the same case stayed in
TRACK and locked again, 71 cycles with rot = 0 after the +2-LSB step, and every other case passed, but that changes
the architecture's restart rule and the TRACK bench's case that checks it. Run: scratch runs of model/tb_model.sv's
track_step on the committed fits, with the phase transfer's early and late moves scaled. On the present ring's fits
(tests/cases/model_tt.txt and model_ff.txt) the steps slip at both corners (tt 18 and 7 times, ff 73 and 33). There
the peaks need to rise to about 8.4 ps early and 4.9 ps late at tt, and 12.3 and 10.4 ps at the ff bench setting
(range 2, band 15, code 35, 0.165%) or 8.2 and 7.4 ps at the ff calibration setting (range 1, band 14, code 84,
0.118%), against 3.38 and 1.95 ps (tt) and 2.73 and 2.96 ps (ff) now. Gain 20 still slips 26 and 32 times at tt. The
scratch copy without the restart on a slip kept the logic case in TRACK on these fits too (357 and 159 cycles with
rot = 0, locked again within 1000 cycles).

## Reset to lock past 10 us with three forced retries (logic, mended)
The alignment wait, the longer settling waits, the half-code decision and the retry's settling lengthen the start.
On the behavioural ring of tb/tb_start.sv the nominal start takes 1,866 cycles (7.46 us, 1,633 before), and a DAC
end with three upper-crossing captures forced on the last cycle of the check window 2,715 cycles (10.86 us, 9.53 us
before); the longest over the sweep is 2,943 cycles (11.77 us), a band step and three forced captures. Every forced
capture costs a check window, a settling wait at the neighbouring code, an alignment wait and a capture wait. On the
fitted models only 5 of 162 scaled cold starts needed a retry, and none more than one (`bash tb/run_scale.sh`). Run:
`bash tb/run_start.sh build/tb_start +sweep`.

## Reset to lock at ff from one of eight phases (logic, model bench at ff)
On the model bench's own ff fit of the present ring, the controller before the alignment wait locked from one of
the eight starting phases (6.51 us) and from none of the others in 5,000 cycles, which is what the CI run printed.
The shrunk injection segments leave a weak phase transfer at ff: 2.73 ps early and 2.96 ps late at its peaks at
strength 7, against 4.7 ps of drift for an LSB of 0.117% at range 1, band 14. FINE stepped from code 84
(0.22 LSB slow) to 85 (0.78 LSB fast) on its last, unchecked move, and no injection could hold 3.7 ps a cycle of
early drift. With the alignment wait and the last decision of the settling note the controller locked from all
eight phases (6.97-7.48 us, the bench's lock_time_us = 7.48), but a sweep of the ring from 0.8 to 1.2 of that fit
still failed 6 of 81 starts, where FINE left the ring 0.6-0.9 LSB slow, past the late peak. FINE now ends on the
nearer code: a decision at the code tells the side of the target, and a 128-cycle decision at the half code on
that side, with the DAC alternating between the two codes, picks the nearer one. The sweep then locks in all 81
starts within 8.60 us, and the eight phases in 7.08-8.07 us. Run: `signoff sim signoff/ilcm.toml model --corner
ff`, then tools/ilcm/model_run.py runs and `bash tb/run_scale.sh` on its model_parameters.txt with the controller
before and after.

## A half-LSB slow ring slips at tt on the present ring's fit (logic)
The model bench's tt fit of the present ring corrects at most 1.95 ps a cycle on the late side, with the null 5 ps
late, against 3.9 ps for an LSB of 0.097%. In a sweep of 81 cold starts with the ring scaled 0.8 to 1.2 of that fit,
5 failed (4 with cal_fail, one locked at 17.0 us), each with FINE's nearer code 0.47-0.53 LSB slow, and the logic
testbench's cold start at N = 20 locked only after a full restart (16.9 us). Retrying at the same code could not
help. A slip in INJECT now shows its direction (rot falls with bb = 1 past the late edge and with bb = 0 past the
early one), and each retry aligns again one code from FINE's toward the target after one time constant of settling.
All 81 starts then lock within 8.67 us, 5 of them after one retry, and the ff fit's 81 within 8.60 us. The model
bench's eight starting phases lock in 8.09-8.62 us at tt and 7.08-8.07 us at ff. Run: `bash tb/run_scale.sh` and
`bash tb/run_logic.sh` on the fits of `signoff sim signoff/ilcm.toml model --corner tt` and `--corner ff`, now
tests/cases/model_tt.txt and model_ff.txt, and tools/ilcm/model_run.py runs on them.

## Fast-ring case settled the model at a dithered code (logic testbench)
On the new tt fit the case track_direction_fast_ring read 15 of 16 decisions late again. The model's ring was
settled at the DAC's present output, which the sigma-delta had already moved to code 80, one below the strap, so
the ring ran half an LSB slow instead of half an LSB fast. The model's settle_codes now takes the code to settle at,
and the case passes the strap code (0 of 16 late). Run: `bash tb/run_logic.sh`.

## A seed's start at ff stopped at its first time step (converter bench)
At ff the held start of seed 4 at 5 GHz found its operating point after gmin stepping, with the usual singular
matrix warnings at idac's off devices and iconv. The transient then failed at its first step with "Timestep too
small; initial timepoint: trouble with node code_0" and ran no analysis. The bench took a fallback only when the log
matched its list of operating point failures, and this message was not on it, so the bench raised on the first
solver setting. That list also counted any failed gmin stepping, which is printed on the way to many good operating
points, so a timestep failure later in such a run would have been taken for a failed start. A failed start is now no
operating point after source stepping, or a transient that can't take its first step. A log that shows a timestep
failure later in the run still raises. Seed 4 and seed 5 at 5 GHz now both run on the second solver setting. Seed
5's operating point fails outright on the first, which the old list already caught. Over 30 seeds at ff the duty
spans 49.60-50.82%, with a sigma of 0.26, 0.23 and 0.24% at 5, 6 and 7 GHz (schematic). The bench took 31.5 minutes
on a shared machine. Run: `signoff sim signoff/ilcm.toml conv --corner ff`.

## Model bench stopped at ss on coarse ranges that add no current (model bench at ss)
The model bench at ss stopped in the fit with "the tuning current does not rise with the range at every code". At
ss the DAC's coarse range barely moves the tuning current (open item idac_range_ss). Range 1 gives no more current
than range 0 at codes 0-14, range 2 no more than range 1 at codes 0-49, and range 3 no more than range 2 at codes
0-26. The model looks up the current at each range and code and never assumes their order, so the check refused a
table that the model and the logic run on. The fit now keeps the measured table, prints those codes as '#' lines,
and keeps its own checks of positive currents and of each band's frequency rising with current. The bench then ran
to the end at ss on the schematic fit (range 2, band 6, DAC 85, LSB 0.068%). Reset to lock took 7.77-8.44 us over
the eight phases (lock_time_us = 8.44) and track_bw_half_lsb_mhz = 2.17. No track_bw_mhz was printed, because the
ring slipped twice after the +2-LSB step, whose 5.4 ps a cycle of early drift is more than the 3.0 ps early peak of
the ss phase transfer until tracking catches up. Run: `signoff sim signoff/ilcm.toml model --corner ss`.

## The model's phase step did not recover at tt (loop bench at tt)
After transistor runs B and C recovered (tau 19.8 and 8.0 ns), the model's run of the same steps raised "the phase
step did not recover" and stopped the loop bench. The recursion was right, but the step run had two faults. It
strapped the logic at the transistor codes (range 2, band 11, DAC 37) and left the model's ring to settle from the
reset codes through the starver RC (48.8 ns at tt), so the error swung by 30-70 ps a cycle and wrapped. It also kept
the old layout of 40 cycles from a 30 ps error, which runs B and C left in ff56388 for 8 cycles from the null. From
30 ps the model's ring, drifting 3.7 ps a cycle late at those codes, sits where the late pull just matches the
drift, so it was still moving at the step. The -20 ps step then came while the first recovery was still under way, so
its baseline read -13 ps, and the ring settled 6 ps late, never within 1/e of the move from that baseline. The phase
step run now settles the ring at the strap code, as the logic testbench does, and starts from the null 8 cycles
before the step. On the loop bench's tt fit the model gives 11.55 ns for +20 ps and 14.48 ns for -20 ps, against
19.77 and 7.97 ns on the transistors (model_err_pct 81.6, limit 20). After the +20 ps step the transistor ring
settles near -1 ps where the model returns to +7 ps. The model's pull near the null is 0.32 against 0.42 in the
loop bench's null runs, and its samplers decide at the null where the loop bench puts the sample 3.1 ps from it.
Run: tools/ilcm/model_step.py step_taus on the loop bench's model parameters at (2, 11,
37) with gain 16, records not kept.

## The controller restarted BAND at the preamble of a start from zero (loop bench at ss)
The first pulse at ss was still missing after the preamble moved with the later first edge. In the run's own deck
the controller raised inj_en at 20.85 ns, at the second preamble edge, and dropped it again at 21.34 ns, so no pulse
came at 24.3 ns. Its reset let go at 0.22 ns as in a start from an operating point, and it then counted clk_div for
20 ns without a reference edge. It took that as a lost reference and restarted BAND on the reference's return, as
the plan asks, which dropped the strapped TRACK and the injection. The deck now holds reset until just before the
preamble, wherever the preamble sits, and the wrapper keeps the strapped codes on the core while reset is held. The
same deck then kept inj_en high from 20.85 ns and pulsed at every edge from 21.36 ns, the first regular one at
24.36 ns. Runs: the ss loop bench run up to first_error (`signoff sim signoff/ilcm.toml loop --corner ss`, preset
2, 5, 109, null -1.84 ps), and its free.sp with the later reset run by hand.

## The ring sped up for over 100 ns after every start (loop bench at ff and ss)
At ff run A held no cycle. The ring ran 5.998 GHz in the first 8 ns and 6.02 GHz from 56 ns on, so the preset read
at the start (DAC 56, 5.992 GHz) left it 0.4% fast, and it slipped every 12 cycles while the DAC dithered between 56
and 57. The injection holds only about 0.1% (a 4.2 ps early peak a 4 ns cycle). A 240 ns free run of the loop's own
deck with injection held off went from 5.992 to 6.033 GHz (+0.68%). itune rose 0.3 mV, vbn 0.8 mV, and vbp and vbpf
fell 0.6 and 0.8 mV, while iref and the bias low-pass node did not move. vbn ended 0.23 mV above itune, which is the
starvers' gate leakage through the 80 kOhm resistor, and the ring's swing changed that leakage and the rectified
ripple on the diodes from their values at the operating point. At ss from zero the same run at the CI preset (2, 5,
109) went from 5.97 GHz at 24 ns, where the preset search had read it, to 6.31 GHz at 112 ns and was still rising,
because the starver low-pass was still charging from the uic start. A settle run with the filter capacitors cut to
an eighth was tried first and does not serve: after 10 ns it ran 6.038 GHz and the same state with the full
capacitors ran 5.985 GHz, because the larger ripple moves the levels that the run should settle. The bench now runs
the core free for 150 ns at the preset codes (at ss from a ring settled at the guess codes, with the low-pass
shorted from 8 to 40 ns) and starts every later run from that saved state. A restart at ss from such a state found
its operating point without uic and ran on at 6.32 GHz. Runs: scratch decks drift_ff.sp (loop deck, injection held
off, 240 ns) and settle.sp and restart.sp at ss (120 ns from zero at the CI preset, then 6 ns from its state).

## The model's ring runs slower than the settled transistors (loop bench at tt)
With the settled start, run A at tt held 34 cycles (preset 2, 11, 36, settled free run 5.9969 GHz, phase error 1.33
ps, spur -44.0 dBc, 1.90 mW), and runs B and C recovered with 9.42 ns (+20 ps) and 14.03 ns (-20 ps). The model's
run of the same steps at those codes still did not recover. Its ring drifts 4-6 ps a cycle late from the null and
slips before the first step, because the model bench fits its tuning table to free runs read just after the
operating point, which run about 0.1% slower than the same codes once the ring's bias has settled. The loop bench
now leaves model_err_pct out with a line instead of stopping, so the loop rows at tt stand. Not mended: the model
bench's tuning runs need the same settled start. Run: `signoff sim signoff/ilcm.toml loop --corner tt` on commit e2496a4.

## Tracking pushes the ring off the null at ss and ff (loop bench, open)
From the settled start the loop at tt held 34 cycles, but at ss and ff run A held none. At ff (preset 2, 15, 54,
free run 6.0035 GHz) the pulses pulled the ring from +30 ps to -2.7 ps in 8 cycles. The samplers decide about 3 ps
after the null (null skew 3.21 ps), so at the null they read the ring as early, and the tracking loop stepped the DAC
down to 53 for more cycles than up. The ring then drifted late to +14 ps, where the late side of the phase transfer
held it, and the last 10 cycles were over the 10 ps of the lock row (mean error 5.56 ps, spur -40.7 dBc). At ss
(preset 2, 6, 81, free run 6.0036 GHz) the same happened with the DAC stepping 81 to 79 and the ring settling at +15
ps (mean error 9.17 ps, spur -38.3 dBc). At tt the skew is 2.94 ps but the ring's own drift pushed the other way. The
next attempts are a sample instant on the null (review S5) and a lower tracking gain, which damps the hunting that
the DAC's 40-50 ns settling causes at 16/256. Runs: scratch run A of the loop bench (tools/ilcm/bench_loop.py
first_error and loop_run) from the settle states that the loop bench wrote at ss and ff on e2496a4, ss with the null
taken as -1.84 ps because that run stopped before its null search ended.

## Two free runs side by side shared one operating-point deck (loop bench at tt)
The first run of the preset search with its free runs in pairs stopped at tt with "the DAC does not speed the ring
up at range 2, band 11". Every core run presets its bias nodes from a DC operating point of the bias generator, the
DAC and the ring's bias devices, and that deck was always named bias_point. The runs at codes 32 and 96 wrote and
read it at the same time, so one of them started from the other's levels. The deck is now named by its codes. Run:
`signoff sim signoff/ilcm.toml loop --corner tt` on commit 3980517.

## The split run stopped before its model runs (loop bench at tt)
The first whole split run at tt printed every transistor row (runs L, B and C) and then stopped with an
AttributeError as it wrote the model's parameter file, because the file's writer was handed the model's folder where
it needed the folder's corner. The model runs now take a corner of their own folder, and a unit test runs them on a
synthetic fit. Run: `signoff sim signoff/ilcm.toml loop --corner tt` on commit
4730e91.

## Model agreement missed on the fast starver bias (loop bench at tt, scratch, open)
With branch bias merged (1 kOhm to the starver gates, commit 7ccce54) and the settle runs removed, the split run at
tt took 16.1 minutes and met lock (10 cycles), spur (-40.4 dBc) and power (1.95 mW), but the phase error read 5.35 ps
(mean 4.83 ps from the null, the sample instant 3.07 ps after it) and model_err_pct 125%: the transistors recovered
from the +20 and -20 ps steps in 8.72 and 15.13 ns and the model in 19.64 and 11.55 ns. The model then had no sample
skew. Rerun offline with the core's skew in its parameter file, it parked about 3 ps later but kept both time
constants, so the skew is not the cause. The ring there also ran 5.987 GHz in the 1.2 ns before the first regular
edge against 6.000 GHz from its preset free runs, which suggests the free runs start before the ring settles (about
4 ns from the operating point on that bias). Not mended. Run: `signoff sim signoff/ilcm.toml loop --corner tt` in a scratch clone, commit 6ce841e (loopgain 701926e
with bias 7ccce54 merged and the settle runs removed).

## The detector before the pulse, first attempt (ring bench at tt, not merged)
The first attempt at sampling T/3 before the pulse (sampler A on p1 against p2, a gated three-stage replica of the
ring on the ring's own starver gates starting both the sample clock and the pulse, every node loaded by two clocked
sampler inputs) made the detector worse than the one it was meant to replace, so it was not merged. At tt the
detector's zero sat +13.5 ps (6.0 GHz) and +8.3 ps (7.0 GHz) from the located null, at 5.0 GHz no null was found
and the ring bench stopped, and the early side of the phase transfer at strength 7 fell from 3.8 to 0.7 ps. ss and
ff were run only as scratch points of the zero search. The circuit stays on the local branch detector (3691051) for
the next attempt, and the notes below are its steps. Run: `signoff sim signoff/ilcm.toml ring --corner tt` on commit 99ea363 of that branch.

## A chain of replica stages ran 18% slow (detector attempt, scratch at tt)
Two ring-stage copies between the sample and pulse paths took 67.7 ps from rs to rp against T/3 = 57.3 ps at 5.8
GHz, +7.5 ps at 4.2 GHz and +10.9 ps at 7.0 GHz. The chain's nodes rest at the rails for most of the reference
period, while a ring node's rise is cut off near 0.64 V, so the falling copy had 0.07 V more to cover and the extra
charge also slowed its tail, which slowed the next stage. Clocking or removing the replica's sampler loads and
doubling its converter resistors moved the error by under 1.6 ps. The replica is now a gated three-stage copy of the
ring that runs one period from the reference edge, so the measured transitions start from ring-like levels: -0.8 to
-5.2 ps over 4.2-7.0 GHz. A weak keeper holding rs at the supply between runs, meant to give rs and rp the same
start, changed this by under 0.7 ps. Runs: scratch decks of the ring bench's body with one
reference edge (a scratch run, not kept), tt, range 0, bands 1, 6 and 12.

## Seven sampler clocks on the old sample NAND (detector attempt, scratch at tt)
With the replica's sampler loads on sampb, the sample NAND (6 and 3 fins) pulled sampb down 62 ps after rs, against
25 ps from rp to the pulse. The sample path now has its own buffer for the six sampler clocks. Run: as above.

## The zero search stalled at a 0.18 ps bracket (ring bench, scratch at tt)
Each round's pulses landed about 0.1 ps from where the probe run's delay aimed them, all on one side of the bracket,
so eight rounds left it at 0.175 ps. Each round now aims less the mean miss of the earlier rounds. Run: scratch
detector_point at tt, range 0, band 6, code 53 (a scratch run, not kept).

## Runs side by side lost their start-up file (ring bench)
One of three null runs started together stopped with "incomplete or empty netlist": each run rewrote .spiceinit in
the shared folder while another ngspice read it, so the OSDI models were not loaded. The file is now replaced whole
and only when it differs. Run: as above.

## A null bracket of +-T/32 missed the null (ring bench, scratch at tt)
After the pulse path changed, every pulse within T/32 of the crossing still moved the ring late (-4.5, -2.4 and -0.1
ps), so the null lay outside the three points. The null runs now take e = 0, +-T/32 and +-T/16, which are also points
of the ring bench's phase transfer. Run: as above.

## The detector's zero drifts between corners (ring bench, open)
With the sample NAND alone (16 and 8 fins) driving sampb, the zero sat +4.0, -5.9 and +7.2 ps from the null at tt, ss
and ff near 5.8 GHz. The pulse path's logic (two inverters, the segment driver and half the pulse width, about 30 ps
at tt) slows 1.4 times at ss, while the samplers' aperture slows 1.19 times (16.4 to 19.5 ps on ideal ramps). The
sample path now copies the pulse NAND and the segment driver, so only a buffer and the aperture stand against two
inverters and half the width, and the zero sits +2.9 ps (tt) and -4.0 ps (ss) from the null. This is still over
the 1 ps allowance. The next step is a pulse-side delay that scales as the aperture does (a copy of the samplers'
tail switch), or a trim from the measured zero. Runs: scratch detector_point (a scratch run, not kept) at tt, range
0, band 6, code 53; ss, range 3, band 6, code 61; ff, range 0, band 9, code 39.

## The ring bench's operating point failed with rs floating (ring bench at tt)
One tuning point (band 4, code 64) stopped with "Transient op failed, timestep too small" and a singular matrix at
a replica sampler's balance device. Between runs rs had no path to either rail (R1's PMOS off with rp high, its NMOS
path off with ren low). A 2-fin keeper now holds rs at the supply outside the sample window. Run: `signoff sim
signoff/ilcm.toml ring --corner tt`, first attempt.

## The replica and the early sample clock move the ring wherever the pulse falls (ring bench at tt, open)
The ring bench's phase transfer at strength 7 (6.0 GHz) moved the ring +2.6 ps on average at e = +-T/2, against
-0.6 ps before the replica, and the early side's largest pull-back fell from 3.8 ps to 0.7 ps. Strengths 1 and 3 no
longer cross zero. The replica's three full-size stages switch on the ring's own starver gates, which sit behind
80 kOhm, and the samplers now clock T/3 before the pulse, at another ring phase. Either kicks the ring once a
reference cycle at a fixed time, which moves the null: -5.1 ps at 6.0 GHz and +0.7 ps at 7.0 GHz, while at 5.0 GHz
no point within T/16 had a negative move. The detector's zero sat +13.5 ps (6.0 GHz) and +8.3 ps (7.0 GHz) from
these nulls. Not mended: the next step is to find which of the two kicks it is (a run with the pulse held off but
the replica and the sample clock running, against the free run) and to give the replica's starver gates their own
low-pass from vbn and vbpf, or a lower-impedance bias. Run: `signoff sim signoff/ilcm.toml ring --corner tt` on commit 99ea363, which stopped at the 5.0 GHz null.

## The starver bias on its diodes through 1 kOhm, first attempt (ring bench at tt and ss, not merged)
The first attempt at a starver bias that settles put the starver gates on the bias diodes through 1 kOhm instead of
80 kOhm (a pole near 600 MHz with the 250 fF capacitors), with the NMOS mirror copying all of itune. From the
operating point the ring settled within 0.05% in 3.9 ns at tt and 2.5 ns at ss, against more than 100 ns before, and
the tuning rows held at tt and ss. It was not merged, because the ring bench stopped at ff (below), a DAC step and a
start from zero still settle in 20 ns and 40 ns or more (held by idac's reference line and the bias generator's
start-up, below), and the loop bench on it, with its settling runs taken out, read a phase error of 5.35 ps and a
model agreement of 125% at tt (a scratch clone of the loop bench with this bias), where
the present circuit meets both. The circuit stays on the local branch bias (e620d7b) for the next attempt. Runs:
`signoff sim signoff/ilcm.toml ring --corner tt` on 6901329 and `--corner ss` on
adc8590 of that branch.

## DAC steps still settle slowly with the starver RC gone (ring bench)
With the starver gates on the diodes through 1 kOhm, the ring settled within 0.05% 3.9 ns after a start from the
operating point at tt, but after each DAC step at the 6 GHz band (range 0, band 6: 51 to 32, 32 to 96, 96 to 104)
it still drifted 3-17% in 100 ns at the end of a 20 ns segment, so settle_step reads 20.3 ns. The cause is in
idac. A DAC-only deck at range 2 (ibias, idac and a copy of Nbias) stepped from 32 to 96 left itune 3.5% low 8 ns
after the step. Each element switched on moves its source's drain from the dump at ground to itune's level, which
kicks the reference line iref by about 2 mV through the sources' gate-drain capacitance, and iref comes back through
its weak-inversion diode with a time constant near 5 ns. Holding itune at a fixed voltage did not remove the kick.
Not mended: the reference line needs a buffer or a far lower impedance, which is idac's design. Runs: scratch
dacstep.py at tt (range 2) and ff (range 0), and `signoff sim signoff/ilcm.toml ring --corner tt` on ff7ac00.

## A stiffer DAC reference helped at range 2 only (scratch)
Two changes to idac were tried in the DAC-only deck. Returning the off current of every switched source to a copy
of Nbias instead of ground cut the kick on iref from 2.1 to 1.3 mV but left itune 2.3% low 8 ns after the step.
Eight times the reference current (ibias's output device and idac's reference diodes both eight times the fins,
Rref an eighth) with the same dump left it 0.28% low, and sixteen times 0.20%. In the ring deck at range 0, the
6 GHz range at tt and ff, the frequency still settled with a time constant near 3.7 ns and the 32 to 96 step read
19 ns, because there the reference diode's own gate capacitance (18920 fins) grows with its fins as fast as its
gm does. Neither change was kept. Runs: scratch dacstep.py with idac_dump.sp, idac_x8d.sp and idac_x16d.sp, and
run_settle.py at tt and ff (range 0) with idac_x8d.sp.

## The start from zero is held by the bias generator and the DAC (ring bench)
From zero (uic) with only the bias generator's 4 pF filter node preset, the ring ran 7.4 GHz at 3 ns and fell
towards 6.07 GHz, still 1.4% in 100 ns at 40 ns, so settle_zero read 40 ns at tt. The DAC's reference line iref
starts near 1.0 V and comes down only as fast as the 30 uA from ibias can discharge it. Presetting every node of
ibias and idac from the operating point made it worse. With uic the OSDI devices' charges start from zero, so only
a node with a linear capacitor keeps its preset, iref still starts near 1.0 V, and the bias core restarts from a
mixed state. The ring then fell to 4.80 GHz at 40 ns at tt and was still falling 26% in 100 ns, and at ss it was
still rising 33% in 100 ns. Not mended: a start from zero needs the bias generator and the DAC to come up on their
own first, which is their design and not the starver bias's. Runs: `signoff sim signoff/ilcm.toml ring --corner tt`
on ff7ac00 (filter preset only) and on 6901329 (every node preset), `signoff sim signoff/ilcm.toml ring --corner
ss` on adc8590, and scratch zero_only.py at tt.

## The ring bench stops at ff in its tuning grid (ring bench at ff, open)
With the starver gates through 1 kOhm, the ring bench at ff reached the 45th point of its tuning grid (band 14,
DAC code 127 at the chosen range) and stopped there: "Transient op failed, timestep too small". The points before it
ran, and the bench at tt and ss ran through. The cause is not found yet, so ff has no settling figures. A first
step is an operating point of that point alone with the old and the new bias section. Run: `signoff sim
signoff/ilcm.toml ring --corner ff` on 6901329.

## The starver bias that settles, second attempt (ring bench at tt, ss and ff, not merged)
The second attempt kept the first attempt's 1 kOhm to the starver gates and ran idac's reference at four times the
current (120 uA, ibias's Nref at 768 fins with Rref 833 Ohm, Nbias at 112 fins and the steering switches at twice
the fins), because both slow nodes, the gate line iref and itune, sit in weak inversion, where gm follows the current.
From the operating point the ring settled within 0.05% in 3.24, 2.53 and 3.23 ns at tt, ss and ff, and after a DAC
step in 8.54, 7.53 and 7.10 ns, which meets the 10 ns of both. A start from zero read 20.7 ns at ss and did not
settle inside 40 ns at tt and ff (-0.54% and -1.74% in 100 ns), and at ss the tuning rows failed: band overlap
-1.2% against 20% and DAC span 0.98 against 1.2 band steps (notes below). The DAC and its reference also draw about
0.33 mW at tt against 0.09 mW (estimate from itune). It was not merged. The circuit stays on the local branch bias2
(a8c2d69). The next attempt feeds Nbias from the DAC through a current mirror whose input sits lower, or lowers the
current density at range 3 alone, and then takes up the start from zero. Runs: `signoff sim signoff/ilcm.toml ring
--corner tt|ss` on a8c2d69 and `--corner ff` on
b8cc200 of that branch.

## A dump at itune's level leaves half the kick, and cascodes do not fit at ss (scratch)
The DAC-only deck (ibias, idac, the ring's bias diodes and the starver gates) at range 2 stepped 32 to 96 left itune
3.6% low 8 ns after the step, as before. With every off path returned to an ideal source that follows itune, the
kick on iref fell only from 2.1 to 1.2 mV and itune was still 2.2% low at 8 ns. The rest of the kick comes through
the gate-drain capacitance of every source that stays on, whose drain moves with itune itself. Cascodes on the
sources would stop both, but vdd less itune is 0.16-0.24 V at ss and 0.19-0.26 V at range 3 at tt, where the source
and its cascode need about 0.12 V each. With the sources' gates on an ideal copy of iref, so that no kick reached
them at all, itune still settled with a time constant of 1.9 ns at range 2 and 3.6 ns at range 0, the 3.7 ns that
the ring showed in the first attempt. That is the itune node itself, the DAC's drain capacitance on Nbias's 1/gm.
Fix: the DAC and Nbias at four times the current (next note). Runs: scratch dacstep.py at tt with idac_dumpport.sp
(ideal dump, and dump at ground), idac_ideal_line.sp (ideal gate line) and opscan.py for the headroom.

## Wider range gates slowed the DAC step (scratch)
With the reference current at four times, the 32 to 96 step at range 0 read -0.07% at 8 ns. The three switched
diode segments reach iref through 1-fin transmission gates, and widening those to 8 fins gave -0.18% at 8 ns and
-0.07% at 10 ns instead, because the gate's delay partly cancels the slower itune node. The gates stay at 1 fin.
Run: scratch dacstep.py at tt, range 0, with idac_tg8.sp and ibias_x4.sp.

## The tuning run's operating point fails at the top codes at ff (ring bench at ff)
A copy of the ring bench's tuning session at ff with the first attempt's bias stopped at band 10, code 64, and
with ngspice's state reset before every point it stopped at band 10, code 127 instead. That point fails in a deck
of its own as well, after gmin and source stepping, with singular-matrix warnings on internal nodes of the pulse
generator and of the divider load. So it is neither the bias nor the session's history. The operating point was
asked with p1, p2 and p3 held at 0 V, vdd and 0 V, which the three inverters fight, and at the strongest settings
Newton found no solution. Fix: only p2 is held. The single deck then converges, and the whole grid of 48 points ran
at ff in 4.7 minutes (band 10, code 64 at 5.7926 GHz against 5.7921 GHz with three nodes held). The reset is not
kept. Runs: scratch grid.py and point.py at ff with the cells of e620d7b, on the bench of 03cae5d (reset) and
b8cc200.

## The ring started too late for its tuning window (ring bench at ss)
With the DAC at four times the current, the ring bench at ss stopped in its first session. At range 2, band 7,
code 64 the ring first crossed 0.20 ns after the start and ran 5.5 GHz, and the window, sized from a 4.84 GHz guess,
held only two crossings after its settling period. With only p2 held (previous note) the first crossing came at
0.16 ns and every point of the session had three. Runs: `signoff sim signoff/ilcm.toml ring --corner ss` on 03cae5d, and scratch ends.py at ss on the bench of e620d7b and b8cc200.

## Four times the DAC current leaves too little DAC span at ss (ring bench at ss, open)
With the reference at 120 uA and Nbias at 112 fins, the ring settled at every corner from the operating point and
after DAC steps, but at ss the tuning rows failed. At range 3, the 6 GHz range at ss, itune runs 679-1078 uA and
vdd less itune falls to about 0.12 V at the top codes, where the sources, now nearer moderate inversion, and their
steering switches cannot all stay saturated. The upper half of the DAC then adds 0.75 of the lower half's current,
and the base loses current as itune rises. With the old 2-fin switches the bench gave an overlap of -26.2%, a DAC
span of 0.80 band steps and a worst step of -1.98 LSB (limits 20%, 1.2 and -0.5, against 42.6%, 1.68 and +0.31 in
the first attempt). Twice the switch fins gave -1.2%, 0.98 and -0.20 LSB. Four times the fins gave more span in the
DAC-only deck but kicked iref harder, and itune was still 0.10% off 10 ns after a step at ss. Not mended: the
DAC's output node sits at vbn, so the ring's own gate voltage at ss sets the headroom. The next attempt is to feed
Nbias from the DAC through a current mirror whose input sits lower, or to reach a lower density at range 3 alone.
Runs: `signoff sim signoff/ilcm.toml ring --corner ss` on b8cc200 and the same command on a8c2d69, and scratch dacstep.py and lin.py at ss with idac_sw4.sp.

## The dithered DAC gives the ring under a third of its fraction (loop bench at ff, open)
At ff run L held no cycle again, with the figures of 809f903 to the last digit: preset range 2, band 15, DAC 53 and
152/256 (0.0005 LSB from 6.0 GHz on the settled free runs, 9.03 MHz an LSB), mean error 11.46 ps, pulse correction
2.94 ps, phase_err_ps 11.89, and the -20 ps step not recovered. From cycle 2 the error walked late from -0.4 to +18.2
ps. Between pulses the ring ran 5.9922 to 5.9933 GHz in every cycle, 0.11-0.13% under N f_ref or 4.5-5.2 ps a cycle,
and it did not follow the DAC as the code alternated between 53 and 54. The pulses are not the cause, because the same
deck with injection held off ran 5.9923 to 5.9939 GHz, and with the code held at 53 it ran 5.9941 GHz falling to
5.9923 GHz. The dither therefore raised the ring by at most 1.6 MHz in 44 ns, where the free runs give 5.4 MHz for
0.59 LSB. A deck of the bias generator and idac alone at ff, with itune held at its level and the two bits driven by
ideal sources, shows the cause: code 53 gives 177.496 uA and code 54 gives 178.028 uA, but the logic's pattern at
152/256 (a code change on 82% of cycles) gives 177.586 uA averaged over 160 ns, 0.17 LSB above code 53 instead of
the pattern's 0.58. Every change between 53 and 54 steers one binary source onto itune, and that source's drain sits about 0.12 V
lower while it is steered to the dump (0.292 V against 0.411 V in the settled state), so about 1.1 fC of its current
goes into lifting the drain at every change. In the loop the DAC thus runs about 0.41 LSB (3.7 MHz) short of its
accumulator. With the 1.6-3.4 MHz of the next note, this accounts for most of the 7.5 MHz that the ring runs slow, and the
ring drifts late until the pull of the pulses matches. Not mended: idac's switched sources need their drains held at
itune's level while steered off (a dump at a copy of itune instead of ground), so that a code change moves no charge,
and the loop bench's preset should be read with the dither running until then. The bench took 33.1 minutes: 3.6 in the
preset search, 14.6 in the 150 ns settle run, 1.5 in the settled free runs, 2.0 in the null runs, 0.5 in the
first-edge run and 10.6 in runs L, B and C beside the model's block runs, which held one of the two workers until run
C could start. Runs: `ILCM_LOOP_WORKERS=2 signoff sim signoff/ilcm.toml loop --corner ff` on 88deeac, and scratch decks made from its run_held.sp in a scratch folder
(held_noinj, held_noinj_static and the idac deck dacdither).

## The loop deck's ring slows after its own start (loop bench at ff, open)
The rest of the shortfall comes from the loop deck itself. With injection held off and the code held at 53, the loop
deck ran 5.9941 GHz in cycle 2 and 5.9923 GHz in cycle 11, still falling, while the preset search's deck at the same
code and from the same state held 5.9955 to 5.9959 GHz for 100 ns (both read between the reference edges of each
cycle). The cause is not found. It is not the shift of the bias nodes from the settle code (56) to code 53, because a
restart from a state settled for 100 ns at code 53 fell the same way and its run L walked late to +17.6 ps as before.
It is not the preamble, because the preset search's deck with the loop's reference held flat at 5.9947 to 5.9950 GHz,
and the loop deck without the preamble still fell from 5.9949 to 5.9926 GHz. It is not the logic either, because the
loop deck with the logic taken out and its code nets held by bench sources through 1 Ohm switches still fell from
5.9953 to 5.9935 GHz. The decks then differ only in how the code nets are driven (1 Ohm switches or ideal bridges
against 1 kOhm sources), which moves no DC level but does change the fall (the last note below). Not mended. Runs:
scratch decks from the ff run above in a scratch folder (settle53, s53_static, s53_held, static_nopre,
tune53_pre, nologic and logic_idle).

## The code nets start at code 0 in the loop deck's operating point (loop bench at ff)
The logic's outputs are low in the operating point, so every code net of the loop deck starts at the level of a zero
bit, whatever the strap. The kit inverters then drove code 0 for about 15 ps at the start (d0 fell to 0 V and itune
dipped 0.3 mV) before the bridges reached the strapped codes. Bench sources that hold the code nets at the strapped
levels for the first 50 ps removed the glitch, but the ring's frequency in the first 0.5 ns moved by only 0.013%
(5.98806 against 5.98886 GHz), so this is not the cause of the ff miss and the change was not kept. Run: scratch decks
free_hand and free_probe from the free.sp of the ff run above.

## A start at the dithered mean does not hold the ring (loop bench at ff, scratch)
Run L was started with its bias nodes at 152/256 of the way from code 53's DC levels to code 54's, as the dither's
mean would leave them. The ring ran 5.9994 GHz in the first cycle, then fell to 5.9940 GHz by 40 ns, and the error
walked from -4.4 to +11.0 ps, because the dithered DAC does not supply that mean (the first note above). The start was
not kept. Run: scratch deck held_interp from the run_held.sp of the ff run above.

## Code nets driven through 1 kOhm in the loop deck (loop bench at ff, scratch)
The loop deck drives the code nets differently from the preset search's deck, and that matters. With the logic taken
out and the code nets on bench sources through 1 kOhm instead of 1 Ohm switches, the ring at code 53 fell only from
5.9958 to 5.9952 GHz. Run L with 1 kOhm between every bridge and its code net ran 5.9931 to 5.9948 GHz between pulses,
0.5-1.7 MHz faster than with the bridges driving the nets directly, and its error settled at 13.6-13.9 ps instead of
walking to 18.2 ps. That is still past the 10 ps of the lock row, so the idac charge of the note above remains the
larger part. The 1 kOhm drive is not yet in the bench, because it has had no whole bench run. Not mended. Runs:
scratch decks nologic_r and held_r1k from the ff run above.

## The detector before the pulse, second attempt (ring bench at tt, not merged)
The second attempt found the two kicks that moved the null in the first (notes below): the replica's run on the
ring's own starver gates (4.7-4.8 ps early a reference cycle) and the samplers' clocked input charge (1.2-1.9 ps
late). With the replica on its own starver low-pass and the samplers' balance devices at 60 fins, the ring bench at
tt found a null at 5.0, 6.0 and 7.0 GHz (-2.28, -1.06 and -0.17 ps) with a phase-transfer offset of -0.12 ps, and
the early peak at strength 7 came back to 2.69 ps. The detector's zero then sat +4.78, +4.43 and +4.86 ps from the
null, against 1 ps, and only one mismatch seed was run. The offset is nearly the same at every frequency, so the next
attempt is a pulse-side delay of about 4.7 ps at tt, then ss and ff to see how it must scale, then the mismatch
seeds. The 60-fin balance devices also change the samplers of the converter and divider benches, which were not
rerun. The circuit stays on the local branch det2 (ef24902). Run: `signoff sim signoff/ilcm.toml ring --corner tt` with ILCM_RING_WORKERS=1 and ILCM_DETECTOR_SEEDS=1 on 38207fe of that branch.

## The replica's run kicked the ring's starver gates (ring bench at tt, open)
Scratch runs of the ring bench's deck with one reference edge and the pulse held off (tt, range 0, band 6, code 53,
5.78 GHz) read the ring's lower crossing 0.9 ns after the edge against a free run with the replica stopped (ren held
low) and the samplers held in reset. Over four edge phases the replica alone moved the ring 4.65 to 4.80 ps early,
the sample clock alone (sampb replayed from the run with both) 1.16 to 1.87 ps late, and both together 2.34 to 3.03
ps early. The replica's run lifted vbn by 3.3 mV and pulled vbpf down by 4.7 mV, because its starvers switched on the
ring's own starver gates behind 80 kOhm. The replica's starvers now take their gates through their own 80 kOhm, 250
fF low-pass from vbn and vbpf, and the replica alone then moved the ring 0.1 ps. What was left came from the sample
clock. With the edge placed so that the sample falls T/3 before the crossing (+-T/16), both together moved the ring
1.65 to 2.14 ps late with the samplers' 45-fin balance devices and 0.39 to 0.67 ps early with 65 fins, so the balance
devices are now 60 fins, which leave -0.24 to +0.06 ps (+0.22 ps once the low-pass was fed from vbn rather than
itune). The ring bench then found a null at every frequency (-2.28, -1.06 and -0.17 ps at 5.0, 6.0 and 7.0 GHz,
against none, -5.06 and +0.66 ps before) with a phase-transfer offset of -0.12 ps at 6.0 GHz (+2.59 ps before), but
the detector's zero sat +4.78, +4.43 and +4.86 ps from the null. Not mended: the pulse centre must trail the sample
instant by about 4.7 ps more at tt, for example a pulse-side delay, and ss and ff will show how far that delay must
scale. Runs: a scratch diagnostic script on 3691051 and on the fix (14671b8, 275c085), then `signoff sim
signoff/ilcm.toml ring --corner tt` with ILCM_RING_WORKERS=1 and
ILCM_DETECTOR_SEEDS=1 on 38207fe.

## A tuning point's operating point failed after the point before it (ring bench at tt)
With one ngspice session for the whole tuning grid, the point at band 10, code 127 stopped with "Transient op
failed, timestep too small" and singular-matrix warnings at the samplers' balance devices. Run alone from a fresh
start, the same deck found its operating point in 15 s. ngspice starts each operating point from the solution of
the run before it, and with three sessions the same point had followed another one. A point whose operating point
fails in a session is now run again alone and must pass there. Run: `signoff sim signoff/ilcm.toml ring --corner tt` with ILCM_RING_WORKERS=1 on 275c085.

## The detector before the pulse, third attempt (scratch at tt, ss and ff, not merged)
The third attempt (the replica's own bias filter at 2.5 pF and a 12 fF delay capacitor on ra) brought the zero to -0.79, +0.19 and +1.46 ps from the null at 5.0, 6.0 and 7.0 GHz at tt and -0.63 ps at ss, but +4.29 ps at ff, so the 1 ps allowance is met at no corner in full. The whole ring bench at tt on that circuit read the same three figures, with mismatch seed 1 at -0.12 ps from its own null (`signoff sim signoff/ilcm.toml ring --corner tt` with ILCM_RING_WORKERS=1 and ILCM_DETECTOR_SEEDS=1, 47.9 minutes). The circuit stays on the local branch det3 (83f483b). The note below gives the cause and the runs.

## The detector's zero sat 4-7 ps after the null at every corner (detector, scratch at tt, ss and ff, open)
With the replica on its own bias, scratch detector points at 6.0 GHz put sampler A's zero 4.43, 4.09 and 7.04 ps
after the null at tt, ss and ff. One pulse run at the zero, timed at half the supply, split the 4.4 ps at tt into the
replica's rs-to-rp interval 2.28 ps short of T/3, the null 1.06 ps before the pulse centre, and the sample path and
the samplers' aperture (30.6 and 12.7 ps) 0.96 ps longer than the pulse path (42.4 ps). Part of the replica's
shortfall came from its starvers kicking their own gates during the run (vbpr fell 5.5 mV). A 25 pF filter capacitor
removed 1.4 ps of it at tt, 0.4 ps at ss and 2.8 ps at ff, and 2.5 pF removes 1.2, 0.3 and 2.4 ps. The replica's
filter capacitors are now 2.5 pF, and a 12 fF capacitor on ra delays rp by about 3 ps at tt. The zero then sat -0.79,
+0.19 and +1.46 ps from the null at 5.0, 6.0 and 7.0 GHz at tt, -0.63 ps at ss and +4.29 ps at ff. Not mended at 7.0
GHz and at ff, for three reasons. The bank's off elements load the ring more than the replica, so the replica's
shortfall grows toward the low bands (with elements 6 to 15 removed at band 5 the replica's interval rose 2.8 ps
against T/3). The samplers' aperture slows less from ff to ss than the pulse logic does, which leaves the paths'
difference at +2.3 ps at ff and -0.8 ps at ss. The null at ff moved 1.9 ps earlier with the change. With the pulse
held off and its centre on the free crossing, one sample now moves the ring 1.64 ps forward at ff, against 0.87 ps
before the change and 0.29 ps at tt after it. The sample now falls about 3 ps earlier in the ring's period, and the
balance devices were set at tt. A different capacitor on ra only shifts all points alike. A capacitor on ra switched
in with the ring's off elements was sized from the tt points but not built, because a capacitor on ra acts 1.4 times
as much at ss as at tt and would have moved ss by about -2.4 ps (estimate). R2's starvers cut to 75% of their fins
gave 3.4 ps of delay at tt but 1.8 ps at ff, and at 83% the ff operating point was not found. The next steps are off
plates held at a defined level in the ring and the replica, a pulse path that copies the samplers' front end for the
aperture, and a charge balance that holds at ff. Runs: `.venv/bin/python point.py OUT CORNER
RANGE,BAND,CODE point` (and `diag E_PS` for the timing runs) at tt (range 1; bands 12, 9, 5; codes 69, 80, 60), ss
(3, 4, 38) and ff (0, 8, 55), and a scratch kick script with the pulse held off at tt and ff, on ef24902 and on the
fix, 2255e96.

## The starver bias that settles, third attempt (ring bench at tt, ss and ff, not merged)
The third attempt (Nbias's drain held below its gate through a weak-inversion level shift, Nbias at 160 fins, a start device beside the start resistor) met every tuning row at tt, ss and ff and every settling row at ss (2.54 ns from the operating point, 5.93 ns after a DAC step, 15.7 ns from zero). At tt and ff the start from zero still read 40 ns, and the bias draws 0.66 mW against 0.46 mW at tt (DAC-only deck, estimate). It was not merged in this stop, because the loop, model and converter benches have not run on it. The circuit stays on the local branch bias3 (8263eed). The notes below give the steps and runs.

## Nbias's drain below its gate gives the DAC its headroom at ss (ring bench at ss)
This is the third attempt at the note "Four times the DAC current leaves too little DAC span at ss". The DAC's
output sat at the starvers' gate voltage, so at ss range 3 vdd less itune fell to about 0.12 V at the top codes.
Nbias's drain now sits 0.17-0.22 V below its gate: Nshift (512 fins), from vbd down to itune, carries about a
twentieth of itune in weak inversion, which Ncopy takes from Npbias. In the DAC-only deck at ss range 3 vdd less
itune is then 0.32-0.39 V and the upper half of the DAC adds 0.96 of the lower half's current (0.75 before). The
three base segments, which at range 3 were steered to the dump with their gates on iref, are now off at their
gates too. That saves 1.5 mA at ss range 3 and halves the load on iref, and itune is within 0.005% 10 ns after a
32 to 96 step at ss range 3 (0.055% without it) and within 0.004% at tt. The two notes below record what the
first two ring bench runs of it found. On the final cells the ring bench meets every tuning and settling row at
ss: band overlap 31.2%, DAC span 1.41 band steps, worst step +0.34 LSB, and 2.54 ns from the operating point, 5.93
ns after a DAC step and 15.7 ns from zero. At tt and ff it meets every tuning row (overlap 46.5% and 46.4%, span
1.79 and 1.77) and misses only the start from zero, 40 ns, as before. At tt the 6 GHz range is now range 1, and the
DAC, its reference and the ring's bias draw 0.66 mW there against 0.46 mW (DAC-only deck). Runs: `signoff sim
signoff/ilcm.toml ring --corner ss` on 5531648 and the same at tt and ff
(ring4_tt, ring4_ff), and scratch dac.py at tt, ss and ff in a scratch folder.

## A level shift under the bias diode moved ss to range 2 (ring bench at ss)
The first fix for the DAC's headroom kept Nbias at 112 fins and put its drain 0.2 V below its gate through Nshift
(next note). In the DAC-only deck at ss range 3 the upper half of the DAC then added 0.92 of the lower half's
current, but the ring bench at ss chose range 2 and gave a band overlap of -13.0% and a DAC span of 0.88 band
steps. With its drain lower, Nbias needs more gate voltage for the same current, and the ring ran faster at every
code (the starvers carried about 16% more current at tt), so the middle band of range 2 came nearest 6 GHz at ss
(6.02 GHz). Range 2 gives the DAC only 0.45 of the base, and at ss the ring runs near its unstarved speed at
6 GHz, where its frequency rises only about as the 0.2 power of its current (7.4% over the codes at band 7 for 48%
more current). Range 3 on the same cells still gave 0.95 band steps in a scratch run of the bench's tuning deck,
because it ran the ring faster still. Fix: Nbias at 160 fins, which puts the middle band of range 3 at 5.97 GHz,
and the bench at ss then gives 31.2% and 1.41. Runs: `signoff sim signoff/ilcm.toml ring --corner ss` on 58d99c2, scratch subtune.py at range 3 with 112 and 160 fins, and the same command on 3aa7920.

## The start from zero waited on the level shift's start resistor (ring bench at ss)
With Nbias at 160 fins the ring bench at ss met every tuning and step row, but the start from zero read 40 ns and
was still drifting 13% in 100 ns. The ring did not swing until about 25 ns. From zero vbd starts at 0 V, so Nshift
is off and the DAC's current charges itune to the supply, and vbd came up only through the 100 kOhm start resistor
into about 0.5 pF. Fix: a 16-fin device from itune to vbd, gated by itune. It conducts while itune is above vbd
and is off once itune sits below it, and in the DAC-only deck it moved the operating point by under 3 mV. The bench
at ss then read 15.7 ns from zero. Without the resistor the DAC-only deck found no operating point at ff range 0,
code 96, so the resistor stays beside the device. Runs: `signoff sim signoff/ilcm.toml ring
--corner ss` on 3aa7920 and the same command on d746073,
and scratch zero.py at ss range 3 and dac.py at ff.

## Lock at ff, second attempt (loop bench at ff, scratch, open)
The second attempt found that the loop deck's drift at a fixed code follows the solver's tolerance on the starver bias and not the code nets' drive, and that a dump at itune's level gives the dithered DAC its whole fraction. Run L at reltol 1e-5 still held 3 of 10 cycles. Nothing was merged. The notes below are on the local branch ff2 (f7a2a53).
## The code nets' drive moved the ring only through the solver's tolerance (loop bench at ff)
The loop deck's ring fell at a fixed code by 1.8 MHz in 44 ns with its code nets held stiffly and by 0.6 MHz through
1 kOhm (notes above), and run L through 1 kOhm settled 13.6-13.9 ps late instead of walking to 18.2 ps. The drive is
not the cause. The bench's supply is an ideal source, so no current of the kit inverters reaches the ring through
it, and a charge through their gate capacitance would stay when the time step shrinks. It does not. From the same
state at code 53 with injection held off, the stiff and the 1 kOhm drive gave 5.99528 and 5.99576 GHz in the second
reference cycle with the bench's 3 ps step, but 5.99620 and 5.99621 GHz with a 1 ps step, and 5.99478 GHz both at
reltol 1e-5. Run L's own deck, with the bridges on the code nets or behind 1 kOhm, was 1.12 ps apart after five
cycles at 3 ps and 0.12 ps apart at 1 ps. At 3 ps, 1 Ohm on the DAC and range nets alone gave the 1 kOhm figure and
1 Ohm on every net gave the switches' figure, so the result followed the matrix and not the circuit. The cause is
the solver's error on the starver bias. At the default reltol of 1e-3 ngspice accepts node voltages within about
0.35 mV at vbpf's level and sizes its steps from an error test as loose, while the ring moves about 33 MHz a
millivolt of vbpf. Behind 80 kOhm the bias integrates that error, so every change to a deck (a switch, a source, the
logic's events) moves its level. With a 1 ps step, or at reltol 1e-4 or 1e-5, the same state falls 1.6-2.7 MHz a
reference cycle and slows as it goes (vbpf rises about 0.06 mV a cycle and vbn falls), so the bench's settled state
is settled for the solver and not for the circuit. The drive is kept. The loop deck drives the core as the product
does, the logic's outputs into the core's own kit inverters, and the preset search's 1 kOhm sources give the same
ring at a fixed code once the solver converges. Not mended: every core deck of the loop bench needs reltol 1e-5 (or
a 1 ps step). That costs about 1.7 times the run time at reltol 1e-4 and 2.5 times at 1 ps on run L's deck, and 2.2
times on the settle run at reltol 1e-5, so the loop bench would take over an hour at ff until the starver bias
settles and the 150 ns settle run goes. Runs: scratch decks made from the ff run's nologic, nologic_r, run_held and
held_r1k in a scratch folder (stiff_1p, r1k_1p, stiff_rt, r1k_rt, stiff_rt5, r1k_rt5, r1k_1p_rt, r1k_2p,
r1k_05p, stiff_d, stiff_all, loop_1p, loop_r1k_1p and loop_rt) on the netlist of 88deeac.

## A dump at itune's level gives the dithered DAC its whole fraction (idac at ff, scratch)
In the DAC-only deck at ff (ibias and idac at range 2, itune held at its level of 0.405 V, the logic's pattern for
152/256 between codes 53 and 54), the dithered code gave 177.586 uA against 177.496 and 178.028 uA at the static
codes, 0.17 LSB of the pattern's 0.59, with a 1 ps step as with 3 ps, so this shortfall is the circuit's and not the
solver's. With the off paths of the three binary sources and the fifteen thermometer elements returned to an ideal
source at itune's level instead of ground, the pattern gave 177.809 uA against 177.496 and 178.028 uA static, 0.59
LSB, because a steered source's drain then sits at 0.411 V in both states and a code change moves no charge. The
same dump on a diode of its own does as well: a 6-fin, 80 nm NMOS diode, which carries the DAC's off current at code
53 (74 LSB, about 39 uA) at about the current density of the ring's Nbias, sat at 0.407 V, the drains moved by 1.5
and 2.5 mV between codes 53 and 54 (about 120 mV before), and the pattern gave 177.812 uA against 177.496 and
178.028 uA, 0.59 LSB. The base segments keep their return to ground, since they switch only with the range and at
range 2 would add about 118 uA to the diode's 39 uA. It draws no more current, and the off sources keep the headroom
that the on sources already have. Not yet in idac: the diode's level at the other ranges and codes, the ring bench's
tuning rows at every corner and the loop bench come first. Runs: scratch DAC-only decks in
a scratch folder (dither_vss, dither_ideal, s53_ideal, s54_ideal, dither_diode, s53_diode, s54_diode,
on idac_dump.sp and idac_dump2.sp) and dac_1p, made from the decks of a scratch folder on the
netlist of 88deeac.

## Run L at a converged tolerance (loop bench at ff, scratch)
The loop bench's own functions were run at ff with reltol 1e-5 in every core deck and were otherwise unchanged, with
a 100 ns settle run at code 53. The settled ring ran 5.97375 GHz at code 53, against 5.99463 GHz in the bench at the
default tolerance, 2.3 LSB lower, so the preset moved to DAC 55 and 227/256 (LSB 8.96 MHz) and the null to -0.68 ps
(-0.88 ps before). Run L still held only 3 of its 10 cycles. The error walked from -0.2 to +18.2 ps by cycle 7 and
then turned back to +16.2 ps, with a mean of 12.76 ps, while the loop held the code at 56 in all but one cycle.
Between pulses the ring ran 5.9908 GHz rising to 5.9954 GHz at code 56, where its settled free run gives 6.0010 GHz.
The start from the state settled at code 53, with the bias nodes moved by the DC levels to code 55, was therefore
still settling, as was the bench's own start at the default tolerance, and the dither's 0.41 LSB shortfall (previous
note) was still in the circuit. The run does not yet show whether the loop holds at ff once the solver converges. It
needs a settle at the preset code itself and the DAC's dump. Not mended. Runs: scratch rt_chain.py and rt_chain2.py
in a scratch folder (folder rt_chain, 41 minutes on one or two single-thread ngspice runs), on the bench of
a28df34's tools and 88deeac's netlist.

## A slip kept injection on and the ff fit slipped a third time (logic testbench at ff)
The first relock kept injection on after a slip and only moved the accumulator one LSB toward it. The 2-LSB step
relocked at tt and ss, but at ff the +2-LSB step slipped once, then again after the kick, and after the second kick
the ring was held for about 57 cycles at the phase transfer's second stable point, about 73 ps early with rot = 0.
There bb stayed 0, so the accumulator walked another 0.9 LSB down, and the ring, now slow, slipped out late for the
third slip within 256 cycles and restarted BAND. Injection and the accumulator now wait after a slip until the pair
shows the null, as in INJECT's alignment, and the same step relocks after two slips in 193 cycles. Run:
`bash tb/run_logic.sh` on the uncommitted first version of 6cbac31's controller, with the model's trace
(+model_trace) of the ff case.

## Start-up sweep still past 10 us after the shorter waits (logic, start-up testbench)
With the band step from the interpolated start, the 64-cycle range count, the 32-cycle first alignment window and
the balance check in INJECT's window, the band step with three forced captures came to 8.98 us, but the sweep's
longest was 2,576 cycles (10.30 us, at 1.125 of N f_ref). The check window seldom balanced, because tracking began
only with it and a code half an LSB off kept bb on one side for 32 of its cycles, and every forced retry waited 100
to 160 cycles for alignment, because the nudge moved the retry's ring back toward FINE's code and the target, where
it drifts slowest. Tracking from injection on brought the listed sweep to 9.92 us but left 2,655 cycles (10.62 us,
at 0.908) in the 201-point sweep. The nudge now moves away from FINE's code, and the longest is 9.54 us (9.60 us over
201 points). Run: `bash tb/run_start.sh` and `vvp -N tb_start.vvp +sweep` on the uncommitted steps before 6cbac31.

## Waiting for the null in a strapped TRACK broke the model's step runs (unit tests)
With the wait for the null after a slip also in a strapped TRACK, four tests of the model's strapped step runs
failed, among them the settling run from 30 ps late, which ended 75.6 ps off. The ring's phase before the run's
alignment is arbitrary, so a spurious slip in the first cycles turned injection off, and a ring settled at the
strap drifted too slowly to show the null again. A strapped TRACK now treats a slip as before, dropping lock only,
so the transistor deck and the model's strapped runs see the tracking loop alone. Run: `.venv/bin/python -m pytest
-q tests` before 6cbac31.

## The step monitor counted the move onto the interpolated start (logic testbench)
The first version of cold_start_n28_largest_lsb read a largest rotation step of 4.24% against 0.89% allowed. The
monitor counted every DAC change while FINE was in its rotation step, and the jump from DAC 96 onto the
interpolated start lands on the first cycle of that step. It now counts only changes between two cycles that are
both inside the search, and reads 0.466%. Run: `bash tb/run_logic.sh` before 6cbac31.


## The level-shifted starver bias under the ring bench's settling rows (ring bench at tt, ss and ff, open)

With the third attempt at the starver bias merged, a DAC step of 32 codes settles in 4.56, 5.17 and 2.54 ns at tt,
ss and ff. From the operating point the ring is inside 0.05% after 2.5-3.2 ns, but its tail still moves 0.14-0.17%
in 100 ns, so settle_op reads its 16 ns window at every corner. A start from zero reads its 60 ns window at every
corner, the tail moving -0.57%, -0.12% and -1.66% in 100 ns. The slow part from the operating point is gone by the
DAC step 16 ns later. Its cause is not found, and the bank's off plates (1 MOhm to ground) are the first suspect.
The zero start is held by the bias generator and the DAC, as in the third attempt. Not mended: three attempts are
recorded, so settle_op and settle_zero stay pending with these figures.
Run: `signoff sim signoff/ilcm.toml ring --corner tt|ss|ff` on 78e45b9 (tt on
a835952).

## The model's step response on the settling starver bias (loop bench at tt and ss, open)

On the level-shifted starver bias, with the settling runs gone, the model's reference steps differ from the
transistors' by 21.9% at tt and 30.5% at ss (transistor steps 10.96 and 12.62 ns at tt against the model's 13.35 and
13.69 ns, and 14.39 and 12.33 ns at ss against 18.78 and 12.39 ns), against 20%. At ff the figure is 18.0%. At tt
it read 17.2% on the 80 kOhm gates. The model recovers slower than the transistors at tt and ss, as if its phase
transfer pulled less than the core's. The cause is not shown. Not mended.
Run: the clean-clone CI of 91c1c2c (loop bench at tt, ss and ff).

## The small-signal tracking bandwidth at the reset gain (model bench at tt, ss and ff, open)

With an estimated random phase walk of 0.75 ps rms a reference period on, the tracking bandwidth at the reset gain
of 4/256 reads 3.16, 2.94 and 3.09 MHz at tt, ss and ff, over its 2.5 MHz. The noise linearises the bang-bang
detector, and its gain is then higher than the 0.5-LSB step (1.61-1.98 MHz) shows. The fix is a lower reset gain.
Not mended in this build.
Run: the clean-clone CI of 91c1c2c (model bench at tt, ss and ff).

## The converter bench over its share of the CI run (converter bench at tt, ss and ff)

In the clean-clone CI of 91c1c2c the converter bench took 32.4, 29.0 and 45.5 minutes at tt, ss and ff beside the
other benches, over the 30 minutes a corner. At tt outside CI it took 20.5 minutes and 39.3 CPU minutes, of which
the 90 mismatch seeds took about 33. Each seed ran 22 periods at 60 steps a cycle, and about 3 s of its operating
point's 4 s went to gmin stepping, which failed in every seed deck we looked at before source stepping found the
point. The seeds now run 18 periods at 40 steps a cycle and read their duty from period 12, and the first solver
setting goes straight to source stepping. At tt the bench then took 9.7 minutes and 18.1 CPU minutes, and at ss and
ff 9.3 and 16.3 minutes (17.3 and 28.3 CPU minutes). Every run shared the machine with other benches. duty_min_pct
read 49.642% against 49.666% and duty_max_pct 50.792% against 50.804%, single seeds moved by up to 0.08%, and the
sine, frequency, swing and power figures moved by under 0.01%. At ss the bench took 14.3 minutes and 26.8 CPU
minutes before the change, and duty_min_pct and duty_max_pct moved from 49.638% and 50.928% to 49.681% and 50.913%.
At ff, 16 seeds, one search run and one sine deck still need a later solver setting to start, and each of those now
fails once more first. The 8 CPU minutes aimed at is not reached, since the seeds still take about 13 CPU minutes at
tt.
Runs: `signoff sim signoff/ilcm.toml conv --corner tt` on 14fd92f and on e1c87ee, the same at ss on both, and at ff
on e1c87ee.

## The reset gain of 2/256 (model bench at tt, loop bench at tt, ss and ff, logic testbenches)

At the reset gain of 4/256 the small-signal tracking bandwidth read 3.16, 2.94 and 3.09 MHz at tt, ss and ff, over
its 2.5 MHz (previous note). The reset gain is now 2/256 (2^F / 128, and 1 below seven fraction bits), and the loop
bench's transistor runs follow it. The model bench reads 1.75 MHz at tt and 1.72 MHz at ss, with 1.08 and 0.98 MHz
for the 0.5-LSB step and reset to lock in 7.61 and 7.84 us. ff was not run on the model. Its strapped 2-LSB steps, where a slip moves no LSB, hold lock again after 4.07 us (up)
and 10.98 us (down, 139 slips), against 5.82 us at 4/256. The unstrapped controller in the logic testbench relocks
both steps at every committed fit in 129 to 345 cycles after at most two slips. The logic testbench passes all 35
cases, and the start-up and reset testbenches pass. The TRACK testbench failed one check, which read the reset
gain of its ten-fraction-bit controller after a gain write on the bus that both controllers share. At 4/256 that
write and the reset value were both 16, so the check never saw the reset. It now reads the gain before the first
write.

On transistors the loop holds lock at every corner at 2/256, with held_cycles of 10 at tt, ss and ff, phase_err_ps
of 1.59, 2.13 and 2.61, spur_dbc of -47.4, -43.7 and -41.6 and power_mw of 2.35, 2.11 and 2.73. model_err_pct reads
34.8%, 52.2% and 43.8%, against 21.9%, 30.5% and 18.0% at 4/256 on 7072563. At tt and ss the model's worse step
takes as long at 4/256 as at 2/256 in scratch step runs of the same fits. At ff the model's steps read 18.85 and
11.04 ns on both builds, while the transistors' -20 ps step fell from 11.79 to 7.68 ns. The move is therefore on
the transistor side, and model_agreement stays pending.

A first attempt, on the controller before the relock in TRACK, read 1.49 to 1.73 MHz in the model, but its logic
testbench failed four checks there and model_err_pct at tt moved from 21.9% to 34.8%.
Run: `signoff sim signoff/ilcm.toml model --corner tt|ss` on bf4d4b1 and 2455b11, `signoff sim signoff/ilcm.toml loop --corner
tt|ss|ff` on bf4d4b1 (tt) and 2455b11 (ss and ff), and `bash tb/run_logic.sh`, `run_track.sh`, `run_start.sh`
and `run_reset.sh` on 2455b11, in a scratch folder.

## Two DAC slips that the model's rows do not catch (model bench at tt)

We looked for a circuit slip that moves a row of the model, and two DAC slips in idac did not. With d5 and d6
swapped in idac's port list, reset_to_lock stayed met at tt (7.62 us) and tracking_bandwidth fell to 1.32 MHz. The
model bench builds its DAC table from the current of each switched source at code 127 and the decode it expects, so
a slip in the decoder or the port order never enters the table. Only the tuning points at code 64 saw it
(model_settled_err_6g_pct -1.51% against +0.21% clean). The ring bench's DAC figures come from the same table. With
the sizes of the LSB source and the first thermometer element swapped, the table did carry the slip (odd codes
about eight LSB above the even code below), but the controller still locked in 7.25 us, and the tracking loop
slipped so often (1,763 slips over the 128 noise runs) that the small-signal figure fell to 0.44 MHz. Both rows
only fail on the high side, and a DAC that the loop cannot follow reads as a slow loop, not a fast one. Neither
patch is kept as a fault. A slip that misleads the band search, such as two band capacitors swapped in the ring,
is the next candidate for reset_to_lock, and a DAC table read code by code through the ports would close the gap
above.
Run: `signoff sim signoff/ilcm.toml model --corner tt` on copies of 2455b11 with each slip planted,
two scratch runs (17.0 and 15.8 minutes, 26.8 and 24.7 CPU-minutes).

## A weak injection segment that the tracking row does not catch (model bench at tt)

The third attempt at a circuit slip that moves a row of the model went after tracking_bandwidth from the other
side. A weaker injection pulls the ring less a cycle, so a frequency error leaves a larger phase error at the
detector, and the small-signal loop runs faster. We planted two slips in the ring's injection segments, each made
by copying the unit segment's line into the 4x segment. With only the limiter of segment 2 left at the unit's 5
fins (20 fins at strength 7 instead of 35), tracking_bandwidth rose from 1.75 to 1.97 MHz at tt. With the switch
at 2 fins as well, it rose to 2.18 MHz. reset_to_lock read 7.33 us in both, against 7.61 us clean. The row moved in
the expected direction, but stayed under its 2.5 MHz, so neither slip is kept as a fault. The margin of the
tracking row at tt is about 0.75 MHz, and a slip that fails it needs a beta about half of today's (an injection
segment left out whole, or the vinj mirror at a fraction of its fins) or a DAC LSB about 1.4 times today's.
Run: `signoff sim signoff/ilcm.toml model --corner tt` on clean clones of a9337a6 with each slip planted in
spice/ring.sp, two scratch runs.

## Source stepping alone in the model bench (model bench at ff)

The ring bench and the converter now skip gmin stepping, which failed before source stepping found every operating
point we looked at. The same option in the model bench's decks cut its time at tt and ss to about 9 minutes (14 CPU
minutes) with the same figures, but at ff one tuning deck (model_tune1) stopped: source stepping failed, the
transient's operating point was not found, and ngspice gave up on "timestep too small" at node r1. The gmin steps
that the option skips are what start that deck. The option was taken out of the model bench again, and the ring
bench keeps it without a fallback, since its decks started at tt, ss and ff. A deck that fails with it falls back
only in the converter, whose solver list tries the full stepping next. The model bench could use the same list.
Run: `signoff sim signoff/ilcm.toml model --corner tt|ss|ff` on a568e76 with
the option added (not committed).

## The relock wait counted its own windows as slips (logic, model)
After a slip in TRACK the controller waited with injection off for the pair to show the null, and every window of
that wait with rot low counted as a slip. A kick that left the ring a few hundredths of an LSB off made it drift
too slowly to come into view, so three such windows restarted BAND. On the ss fit the relock sweep's 1.5-LSB step
down at N = 24, both 1.5-LSB steps at N = 20 and the 2.0-LSB steps at N = 24 and 28 went through BAND. The wait
now runs in 32-cycle windows that never count as slips, nudges the accumulator half an LSB after each quiet one and
turns injection on after the fifth. A first version took a window with no rotation to mean that the kick had
overshot and nudged against it. That pushed a ring that was already on frequency a whole LSB off and failed four
sweep cases at tt and ff (N = 20 and 24) and the 2-LSB step at ff. Nudging the shorter way round as bb shows left
two of them, because the nudges stayed in the accumulator, and taking them back when injection returns passed all
72 steps. On a scratch copy of the fits with the starver settling in 4 ns instead of 40-58 ns, two sweep cases
still restarted BAND (2.0 LSB at N = 28 on ss, 2.5 LSB at N = 28 on ff). A slow ring entered the early sixth of the
period at its edge, the pulse pushed it on to the second stable point, and the kick of that slip went the wrong
way. Injection now returns only at a null crossing, and the sweep passes on both sets of fits. Run:
`bash tb/run_logic.sh` on the RTL of 2212824, e1b9bf2 and 14e7284, and the same bench with +cases at the scratch
fits.

## A pulse that does not pull never failed in TRACK (logic, model)
With the wait's windows no longer counted, the cal_fail_no_injection case entered TRACK and stayed there past its
40 us limit. With no pull the tracking loop alone holds the ring near N f_ref, slipping every 1.3 us or so and
showing a few good windows between slips, and each good window cleared the failure and restart counts (INJECT's
check window did too). A sixth slip without eight good windows in a row since INJECT is now a failed attempt, and
only eight good windows in a row clear the counts. The case reaches cal_fail in 32.72 us, and the relock sweep
needs at most two kicks a step. On a scratch copy of the fits with the starver settling in 4 ns the tracking loop
alone holds up to five good windows in a row, and cal_fail comes after 45.95 us, over the case's 40 us (open).
Run: `bash tb/run_logic.sh` on c66a360, and the same bench with +cases at the scratch fits.

## FLL-only went round BAND without a flag (logic, model)
In FLL-only mode a window off N restarted BAND without counting, so a dead divider and a ring held 2% off N f_ref
passed through BAND eight times in 60 us and never set cal_fail. Such restarts are now counted like the rail's,
and both cases end in cal_fail after three passes, in 23.83 and 23.98 us. Run: `bash tb/run_logic.sh` on the RTL
of 2212824 and of 14e7284.

## The rotation sum wrapped (logic, model)
The 7-bit rotation sum read -53 over FINE's 128-cycle half-code window with the ring 6 LSB fast at N = 28, where
the pair had counted +75. The sum is now sized for the longest window (10 bits for 256 cycles). Run:
`bash tb/run_logic.sh` (start_6lsb_off) on the RTL of 2212824 and of 14e7284.

## A second dropout met a stale acknowledge (logic, model)
The acknowledgement of a lost reference was the level of lor_ref. A second dropout that stopped the reference 3 to
5 cycles after the first one's return, just after the first flag cleared, froze that level high, and the second
flag cleared on the return on the first flag's acknowledgement. The acknowledgement now returns the parity of the
flag it answers. A first version flipped the parity on every silence, and a reference slower than eight divider
periods flipped it twice before the reference domain saw it, so inj_en rose on a divider edge in tb/tb_track.sv. A
silence that starts before the flag has cleared now keeps its parity. Run: `bash tb/run_logic.sh`
(lor_two_dropouts) and `bash tb/run_track.sh` on 14e7284.

## The DAC's sources at twice their ratio to the reference diode (model bench at tt, not caught)

The fourth attempt at a circuit slip that moves a row of the model doubled every switched source of idac against
the reference diode (192 fins an LSB in place of 96), so each code carries twice its current. We expected the LSB,
and with it tracking_bandwidth, to grow past 2.5 MHz. The model bench's DAC table carried the slip, but the fit
then reached 6.0 GHz at range 2, band 12, code 89 in place of band 9, code 14, where the ring carries more current
and its current authority is lower. model_lsb_6g_pct read 0.144% against 0.156% clean, and tracking_bandwidth fell
to 1.63 MHz. reset_to_lock read 7.51 us. The row follows the LSB at the setting the fit picks, and the fit picks the
band whose nearest code misses 6.0 GHz least, so a slip that widens the DAC's span lets the setting move to a band
where the LSB is no larger. The patch is not kept as a fault.
Run: `signoff sim signoff/ilcm.toml model --corner tt` on a clone of 96a96e7 with the slip planted (19.7 minutes,
26.9 CPU-minutes, beside a second model bench).

## A band element ten times its size (model bench at tt, not caught)

The fifth attempt went after reset_to_lock with a slip that should open a gap between bands: band element 9's
three capacitors at 55 fF in place of 5.5 fF, a decimal point dropped from the element's value. In scratch runs of
the tt fit with bands 9 to 15 slowed by the capacitance alone, no start locked. On transistors the element's 8-fin
switch, sized for 5.5 fF, holds most of the larger capacitor off the ring, so the bands moved far less. The model
bench still reached 6.0 GHz at range 2, band 12, code 95, reset_to_lock read 7.68 us against 7.61 us clean, and
tracking_bandwidth 1.52 MHz. The slip would not have been caught at ss either: there 6.0 GHz sits at band 4, which
element 9 never enters, and scratch runs of the ss fit with bands 9 to 15 slowed locked every start in 7.61-7.84
us. In the same scratch runs with any one element at ten times its capacitance, only elements 4 to 6 stop every
start at ss and only 7 to 9 at tt, so no single band element opens a gap at every corner. The patch is not kept as a fault.
Run: `signoff sim signoff/ilcm.toml model --corner tt` on a clone of 0f5f255 with the slip planted (9.7 minutes,
14.8 CPU-minutes, beside a second model bench), and scratch lock runs of tb_model on the tt and ss fits of bad14bd.

## The model bench's time with three fault reruns in CI (model bench at tt, ss and ff)

A fault aimed at a row of the model reruns the model bench at every corner, and in the clean-clone CI of 2212824
the bench took 23.3, 15.9 and 22.4 minutes at tt, ss and ff. At tt, beside a second model bench, the tuning sessions
took 7.7 minutes, the phase transfer 6.3, and the Icarus runs after the fit only 0.6. The decks now start by source
stepping alone, with gmin stepping only for a deck that fails without it, the weaker phase transfers run beside the
strongest one and the zero search, and the Icarus runs go two at a time. The bench then took 11.1 minutes and 17.0
CPU minutes at tt against 18.5 and 27.7 before, with the same fit, and 10.6 and 15.4 minutes at ss and ff. At ff
one tuning session of 40 points fails without gmin stepping and runs again whole, which costs about 4 minutes; the
tuning split into more sessions would make that rerun shorter. No circuit fault is kept yet, so CI does not carry
the three reruns.
Run: `signoff sim signoff/ilcm.toml model --corner tt` on clones of 2212824 and bad14bd, and `make logic-fits` on
bad14bd, each beside a second model bench.

## The model's steps against the transistors', second attempt (loop bench at tt, open)

The model in the comparison is now the one fitted from block runs at the loop's preset setting (range 2, band 10,
code 55 at tt), with sampler A's zero searched on the ring bench's deck there (+3.88 ps from the null, against
+3.28 ps from the committed table before). model_agreement still reads 34.8% at tt: the transistors' steps take
13.45 and 10.16 ns and the model's 16.78 and 13.69 ns, the same figures as in the clean-clone CI of f393ede, so the
zero does not move them. The first pulls show why. On transistors the pulse after the +20 ps step takes out 0.153 of
it and after the -20 ps step 0.315, and on the model 0.244 and 0.136 (beta_pos, beta_neg, beta_model_pos and
beta_model_neg), so the two sides are unequal in opposite directions. At the strapped fraction of 142/256 the DAC
toggles between codes 55 and 56 every cycle, one LSB of 0.122% or about 4.9 ps of phase a cycle, and both records
show the same code sequence, but the error's saw-tooth has the opposite sign: 0.20, 1.67, 0.83 ps before the step on
transistors and 0.0, -1.9, 1.0 ps on the model. The dither's swing is a cycle out of phase between the two, either
because a code reaches the ring a cycle later on transistors or because the model's modulator starts a cycle off,
and a single-cycle pull carries that swing either way. In scratch runs of
the bench's own local fit with the step one cycle later, so that the model's swing falls as the transistors' does,
the pulls read 0.053 and 0.320 and the steps 15.02 and 11.44 ns, 11.7% and 12.6% from the transistors. On the full
tt fit, three times the settling time or a zero of 0 moves a step only where it moves one toggle of the dither (by
2.1 and 4.5 ns), and the phase transfer scaled by 1.25 shortens both steps by about 2-4 ns. The fix is the code's
timing in the model measured against the transistors, not a shift of the step, so the row stays missed. It is not
built here, because it changes every model figure and the logic bench, which then need their runs again. The local fit's zero search found no bracket of 0.1 ps without gmin
stepping (four pulses landed within 0.03 ps of 3.93 ps) and ran again with it, about 3 minutes of the bench's 20.0.
Run: `signoff sim signoff/ilcm.toml loop --corner tt` on a clone of f988d15 (20.0 minutes, 36.2 CPU minutes), and
scratch phase_step runs of tb_model on its model_parameters.txt.

## The phase error was read at the injection null (loop bench at tt)

The loop bench printed phase_err_ps as the mean error of run L plus the worst sampler offset, and at 2/256 it read
1.59, 2.13 and 2.61 ps at tt, ss and ff, all under 4 ps. Run L started at the injection null, but a bang-bang loop
settles where sampler A's decisions balance. Each pulse pulls a ring started at the null back toward it, so ten
cycles read about a quarter of the zero, and at ss the run was still walking from the null toward +3.5 ps in its
last cycles. The bench now searches the zero on the whole core at its preset codes, starts runs L, B and C there
with the fraction strapped so that the ring's drift equals the pulse's pull at the zero, and takes the phase error
as |zero| plus the zero's worst mismatch offset. At tt the zero sits +4.50 ps after the null (11 search runs), and
run L holds ten cycles with its mean 0.16 ps from it, so the detector alone is past the 4 ps allowed. At ss the
zero is +3.61 ps and run L's mean 0.21 ps before it. At ff the zero is +4.63 ps, and run L's mean lies 1.27 ps before
it. There sampler A reads late in each of the first nine cycles of run L down to +3.55 ps, so in the running loop it
balances at least 1.1 ps before the single-edge search's zero, and the tracking then takes one cycle to code 29
(7.1 ps an LSB). The held_from_zero row is missed at ff (open).
Run: `signoff sim signoff/ilcm.toml loop --corner tt|ss|ff --out build/loop_tt|ss|ff` on f66ab58 (tt), b2916aa (ss)
and fe42b6c (ff).

## The logic's image was not found under a path with capitals (loop bench at tt)

A clean clone of the project under a path with capital letters failed the loop bench at tt with 'Unable to open
input file' in free.log. ngspice lower-cases the d_cosim model's sim_args, so the absolute path to the logic's vvp
file named a folder that did not exist. The vvp is now named relative to the run folder that ngspice runs in (for
example ../cosim/ilcm_cosim.vvp from a step run's folder), and a path that would still hold capitals fails before
ngspice starts. Run: `signoff sim signoff/ilcm.toml loop --corner tt --out build/loop_tt` on f66ab58, from a clone
under a path with capitals, which ran to its end.

## Centring the sample instant over the corners (detector, scratch at tt, ss and ff)

The detector samples at the injection, and the loop settles at its zero, so the settled error at 6.0 GHz and
strength 7 is z = zero - null. On the sample NAND of 6 and 3 fins z read +3.71, +2.45 and +4.16 ps at tt, ss and ff
in the clean-clone CI of 2212824, all late. We sized the sample NAND's stack (Nsn1, Nsn2) to move the sample earlier
against the pulse. The figures below are z at 6.0 GHz from scratch detector points (the ring bench's free_timing,
phase_transfer at strength 7 and detector_point through a bench of a scratch copy of signoff/ilcm.toml, at the
settings 1, 8, 59 at tt, 3, 7, 73 at ss and 0, 7, 45 at ff), on 2212824 with each change, schematic. The predictor
is the delay from ref to the centre of g2 less the delay from ref to the fall of sampb.

| stack (Nsn1, Nsn2), pull-up Nsp1 | predictor tt, ss, ff | z tt | z ss | z ff | largest |z| |
|---|---|---|---|---|---|
| 6, 6 and 3 fins (before) | 13.63, 18.65, 9.97 ps | +3.70 | +2.45 | +4.16 | 4.16 ps |
| 9, 9 and 3 | 17.53, 23.86, 13.12 ps | not run | not run | not run | |
| 12, 12 and 3 | 19.47, 26.54, 14.64 ps | not run | not run | not run | |
| 8, 8 and 3 | 16.55, 22.61, 12.27 ps | -1.44 | -3.99 | +0.61 | 3.99 ps |
| 7, 7 and 3 | 15.36, 20.87, 11.25 ps | +0.78 | -1.31 | +2.15 | 2.15 ps |
| 8, 8 and 3, 16-fin gate load on sampb | 14.78 ps at tt | +1.03 | stopped | stopped | |
| 7, 7 and 2 (built) | 15.57, 21.17, 11.40 ps | +0.46 | -1.71 | +1.89 | 1.89 ps |

The zero moves about 1.7 times as far as the predictor, because the faster edge of sampb also shortens the
samplers' aperture, and the move scales about x1.25 at ss and x0.69 at ff against tt. No single delay brings ss
and ff together. With 7 and 7 fins ff is still the late corner and ss the early one. A pull-up of 2 fins takes
0.26 ps off ff and adds 0.40 ps to ss, which is still the smaller of the two. Interpolated between 7 and 8 fins,
the best balance of ss and ff is about +-1.84 ps, so the built sizing is within 0.05 ps of what a single delay
gives here. The gate load on sampb was a finer step from 8 fins, but it slowed the sample more than the step
wanted, and its ss and ff points were stopped. Pulse width and injection bandwidth barely move (26.2, 36.1 and
19.5 ps and 16.6, 13.1 and 15.8 MHz at tt, ss and ff, against 26.2, 36.1 and 19.5 ps and 17.6, 13.3 and 14.9 MHz
before). The whole ring bench on the built sizing read the same z at 6.0 GHz (+0.46, -1.72 and +1.89 ps), with
`signoff sim signoff/ilcm.toml ring --corner tt|ss|ff` on d11e1f8.

## The phase error at 7.0 GHz at ss (ring bench at ss, open)
With the sample centred at 6.0 GHz, the zero at 7.0 GHz at ss sits 4.64 ps before the null, and with the worst
zero offset of 30 seeds (-2.14 ps at 6.0 GHz) phase_err_7g_ps reads 6.78 ps against 4 ps. The null there lies
+3.10 ps after the pulse centre, while at 6.0 GHz it lies -0.10 ps from it, and the sample delay does not follow the
band. The other five points of the two rows are met (3.45 and 2.11 ps at tt, 3.66 ps at 5.0 GHz at ss, 2.19 and
1.45 ps at ff). Not mended: a sample delay that follows the band, or the sample before the pulse, is the next step.
Run: `signoff sim signoff/ilcm.toml ring --corner ss` on d11e1f8.

## A tuning point failed at ff after the point before it (ring bench at ff)
With the sample NAND at 7 fins and its pull-up at 2, the ring bench at ff stopped in its tuning grid at band 13,
code 0, with "Transient op failed, timestep too small" and a singular matrix at the held sampler's balance device.
The same point found its operating point alone, and failed again after band 12, code 127, because ngspice starts
each operating point from the run before it. A point that its session leaves unwritten or short now runs again
alone and must pass there. Runs: `signoff sim signoff/ilcm.toml ring --corner ff --out build/ring_ff` on ed67437,
then the two points cut from its tuning deck, alone and in order.

## A seed's pulses landed too far apart for its bracket (zero mismatch run at tt)
The first zero mismatch run at tt stopped at seed 8, whose landed bracket was 0.179 ps wide after six halvings
against 0.1 ps. Each run's landing is read from the pulse centre between time steps and scatters by several
hundredths of a ps, while the aims are exact. A seed's zero now comes from its bisection in aimed errors, moved by
the mean of its runs' landings against their aims. Seeds 0, 1 and 9 read the same within 0.01 ps, and seed 8 reads
+1.01 ps. Run: `signoff sim signoff/ilcm.toml ring --corner tt --out build/ring_tt` on ed67437, and its seed files
read again on 13a1466.

## The vinj replica diode at the 2x limiter's width (model bench at tt, ss and ff, not caught)

A sixth attempt at a circuit slip that a model row catches drew the vinj diode (Nrep) at the 10 fins of the 2x
limiter instead of one. vinj then sits lower and every limiter conducts less. On the sample NAND of 6 fins it read
reset_to_lock 15.05 us at tt (tracking_bandwidth 2.31 MHz, 28 slips in the small-signal runs), which is a catch,
but at ss and ff the phase transfer has no stable null, so the bench stops, and a stopped bench is no catch. On
the centred sample NAND (bd8ee4c) the bench stopped at tt too, because bb no longer flips inside the zero search's
span. A 5-fin diode left a null at tt but moved nothing past its limit (reset_to_lock 7.34 us, tracking_bandwidth
2.37 MHz). The slip weakens the injection too far for the benches to measure it, so it is not kept. Runs:
`signoff sim signoff/ilcm.toml model --corner tt|ss|ff` on copies of 24aafde with the slip, and `signoff run
signoff/ilcm.toml --only faults` on a copy of the centred core with the fault as its only entry.

## The DAC's binary sources at twice their weights (model bench at tt, ss and ff, not caught)

A seventh attempt drew the three binary sources at 192, 384 and 768 fins, weights counted from two instead of one,
so each binary step is twice an LSB and each thermometer boundary steps back by six. The fit's LSB at the 6 GHz
setting grew to 0.192%, 0.161% and 0.363% at tt, ss and ff, but tracking_bandwidth read only 1.97, 2.24 and
2.21 MHz and reset_to_lock 7.32, 7.40 and 7.51 us, all inside their limits. The small-signal bandwidth of a
bang-bang loop with the ring's noise on grows far more slowly than the LSB. The half-LSB and 2-LSB step figures
failed (slips, lock not held again), but no row holds them. Runs: `signoff sim signoff/ilcm.toml model --corner
tt|ss|ff` on a copy of 718b51e with the slip.

## The DAC's sources at an eighth of their fins (model bench at tt, ss and ff, caught at ss)

The eighth attempt at a circuit slip that a model row catches draws idac's 8-LSB thermometer elements at 96 fins,
the LSB's size, and the binary sources at 12, 24 and 48 fins, so every switched source carries an eighth of its
current against the reference diode. Near 6.0 GHz the DAC then spans about half a band step on the bench's own fits
(0.45 at tt, range 2, band 9, 0.6 at ss, range 3, band 5, and 0.44 at ff, range 1, band 10), and adjacent bands
there no longer overlap. At ss the logic's range count picks range 3, where band 5 runs from 5.986 to 6.143 GHz and
band 6 stops at 5.877 GHz, so 6.0 GHz lies 12 codes above band 5's lowest code. The search's result in band 5 (code
11) counts as an end, the band steps to band 6, whose search ends at code 127 about 2% short, and band 5's code is
taken back. The detour through band 6 takes 390 cycles, and the start from 0 ps locks only after 10.144 us. The
fit's own setting at ss is range 2, band 4, code 127, 0.22% under 6.0 GHz, where the strapped tracking runs sit on
the DAC's rail, so track_bw_mhz is left out at ss too.

| corner | fit's setting (range, band, code) | reset_to_lock | tracking_bandwidth | bench minutes, CPU minutes |
|---|---|---|---|---|
| tt | 2, 9, 125 | 9.516 us | 0.332 MHz | 10.6, 17.0 |
| ss | 2, 4, 127 | 10.144 us (missed) | not measured | 11.4, 17.9 |
| ff | 1, 10, 37 | 8.14 us | 0.546 MHz | 12.4, 20.2 |

We chose the ratio before simulating, from the logic testbench's committed fits with every DAC current scaled toward
code 0 and the start-up run on them in Icarus. With a quarter of the fins 6.0 GHz stays inside a band of the logic's
range at tt and ff, and at ss it sits 0.04% from the edge of band 5, so a catch would rest on the fit's last digits.
With an eighth it also sits at the top of band 9 at tt. A tenth or less fails tt as well, but a fit moved by under
2% (at tt for a sixteenth, at ff for a tenth) then finds no range within 0.5% of 6.0 GHz, and the bench stops, which
is no catch. On the bench's own ss fit with its tuning scaled from -0.2% to +1% every scale still fails
reset_to_lock, most of them with no lock at all, while a fit 0.3% lower would lock in 8.26 us. The patch is kept as
the fault dac_sources_eighth on reset_to_lock, and CI reruns the model bench at tt, ss and ff for it.
Runs: `signoff sim signoff/ilcm.toml model --corner tt|ss|ff --out build/model_tt|ss|ff` on a copy of 28b9ac5 with
tests/faults/dac_sources_eighth.patch of c1dfc59 applied (ss and ff side by side), and scratch lock_time runs of
tb_model on the three model_parameters.txt files with the tuning scaled.

## The settled loop on the centred sample NAND (clean-clone CI of de5d290)

This is the first reading of phase_error as |zero| plus the worst zero offset, on the sample NAND of 7 fins. The
zero on the whole core sat +1.50, -0.21 and +2.26 ps from the null at tt, ss and ff, and the worst offsets of 30
seeds were -1.64, -2.13 and -1.23 ps, so the phase error read 3.14, 2.34 and 3.49 ps and is met at every corner.
The whole core puts the zero 0.4-1.5 ps later than the ring bench's deck at tt and ff and 1.5 ps earlier at ss.
held_from_zero missed at ss and ff: run L's mean sat +0.62 and -2.07 ps from the searched zero. As at ff on the old
sizing, the running loop's sampler balances away from the single-edge search's zero, and the DAC dither swings the
error by several ps inside ten cycles. The next attempt is a zero search with the sample clock running for a few
cycles before the searched edge. model_agreement read 12.4%, 25.8% and 69.5%, met at tt only, with the model now
strapped at the held codes and fraction. At ff the transistors' first pulls (0.08 up, 0.34 down) and the model's
(0.30 up, 0.06 down) lean opposite ways, which fits the dither's phase being a cycle apart between the two.
Run: `bash .ci/run` on a clean clone of de5d290.

## The zero's mismatch run made twice a corner (CI time)

The whole CI took 80.4 minutes on 8 cores against its 60-minute aim. The ring bench and the loop bench each ran the
zero's 30-seed mismatch run, at settings a few codes apart, and read the same worst offsets within 0.05 ps (-1.60
and -1.64 ps at tt, -2.14 and -2.13 at ss, -1.17 and -1.23 at ff). Together these runs were about half of the two
benches' 210 CPU minutes a corner. The seeds now run once a corner, in the loop bench, which also finds the settings
nearest 5.0 and 7.0 GHz on the ring bench's deck in its own range and reads the null and the zero there, so
phase_error_5g and phase_error_7g come from the loop bench. A seed's first bracket no longer runs its two ends:
six halvings that all read alike show a zero outside the bracket, and such a seed goes to the widened search, whose
ends are run. The offsets moved by at most 0.012 ps at ff, through the mean landing of fewer pulses. The divider
bench runs its two count sweeps and its power run side by side, with the same figures at tt.

| bench, corner | before: minutes (CPU minutes) | after |
|---|---|---|
| ring, tt | 49.9 (53.6) | 11.5 (15.9) |
| loop, tt | 44.9 (84.0) | 22.1 (65.6) |
| loop, ss | 41.3 (73.0) | 21.5 (62.1) |
| loop, ff | 41.6 (90.4) | 26.0 (87.8) |
| divider, tt | 7.7 | 3.9 |

The figures before are from the clean-clone CI of de5d290, with every bench side by side, and those after are from
`signoff sim signoff/ilcm.toml ring|div --corner tt` on e2dba1c and fc7bd67 and `signoff sim signoff/ilcm.toml loop
--corner tt|ss|ff` on 6b471e0, e2dba1c and fea6bac, one to three benches side by side. At 7.0 GHz at ss the loop's
range puts the setting at band 1, code 59, and phase_error_7g reads 6.89 ps there (6.78 ps at the ring bench's
range 3 before), so it stays missed. The other ring figures at tt are unchanged to the last digit.

## The crossings on the circuits as built (ring, converter and divider benches)

The crossings had last run on the 80 kOhm starver gates. On the circuits as built the divider counts right at all
four, and the converter holds its duty at three (49.44-51.70%). At slow and cold the converter gives no whole period
of its differential signal, the duty loop's dead state of the third review. The ring bench stops at slow and cold
and at fast devices with slow passives. The slowest point of its range search (range 0, band 15, code 0) runs in a
window sized for 2.0 GHz and shows only two crossings there. That is the bench's window and not yet a finding about
the ring, which must be widened before those crossings have ring figures. With slow devices and fast passives the
bands no longer overlap (-3.2%, a DAC span of 0.96 band steps). That is a design finding whose cause is not yet
analysed, and it stays open.
settle_zero reads its 60 ns window at both crossings that the ring bench finished. Nothing is mended yet, and the
findings stand in the crossings row of the pending list.
Run: `make crossings` on 152f3e0 (runs/crossings.md).

## KLU as the solver of every deck (CI time, not kept)

To cut CI time every deck was given `.option klu`. It ran a detector seed, a converter seed and a ring zero deck a
fifth to a quarter faster with the same time points and node voltages within 2 uV. It did not hold up on whole
benches. The ring bench's phase-transfer deck at tt gave "singular matrix" warnings at the internal drain nodes of
devices whose drain, source and bulk share one net (the divider-tap load and a sampler's dummy), and the operating
point of a late run failed with "timestep too small", where the default solver pivots past the same nodes. At ff it
stopped the ring bench's range search and tuning session after most of their runs, four converter decks, and one of
three detector seeds after five of its seven runs. At tt two of 26 detector seeds and a range-end deck of the loop
bench failed late too. A retry without KLU would have cost more than KLU saved on those decks, and a late failure of
run L, B or C would lengthen the loop bench's longest chain, so every deck keeps the default solver. Under KLU the
converter's and divider's figures at tt were unchanged to the last digit, while the loop's zero moved by 0.03 ps
and its held fraction by one step, at the level of the simulator's own tolerance.
Run: `signoff sim signoff/ilcm.toml ring|conv|div|model|loop --corner tt` on 799876d, `signoff sim signoff/ilcm.toml
ring --corner ss|ff` and `conv --corner ff` on b2531df (these three stopped by hand once their failures under KLU
were seen), and scratch runs under KLU of the loop bench's seed decks 0, 7 and 19 and its null-transfer deck at ss
and ff from the clean-clone CI of 8d37491.

## The circuit fault on a model row no longer caught (model bench at ss)

With every kit inverter's output carrying its wire load, the DAC's sources at an eighth of their fins lock in
9.892 us at ss, under the 10 us of reset_to_lock, against 10.144 us before. The fitted parameters moved by 0.05% at
most (the DAC step's settling from 1.92786 to 1.92887 ns, through the bit driver's new load). The catch had been
within 1.5% of its limit and depended on which retry the model's start took, so it was never a margin of the
fault's own. The fault stays in as a listed miss on the pending list. The next attempt is a slip whose effect on a
model row does not hang on one retry.
Run: `signoff sim signoff/ilcm.toml model --corner ss` on a copy of e5ed505 with tests/faults/dac_sources_eighth.patch
applied.

## Lower priority for the runs off the loop's chain (CI time)

The clean-clone CI of 9caedb6 was stopped after 59 minutes, once its rows were seen to run later than before. The
model bench's fit in four sessions side by side put the machine at a load of 19-20 while the ring benches ran, so
they took 22-29 minutes instead of 18-21, and the loop benches started 22-27 minutes in. The model bench then ran at
a lower priority (niceness 10), and so did the loop bench's seeds, range ends and model blocks (niceness 5). In the
clean-clone CI of 5726bab the ring benches took 17.7-19.8 minutes and the loops started 19-21 minutes in, but each
loop then waited on its own side runs: run L was done at 33-37 minutes and the bench at 46.3-47.7. The whole CI took
84.5 minutes (81.1 on 8d37491). Priorities only reorder the work, and 430-520 CPU minutes of rows (the benches' own
counts in the CIs of 8d37491 and 5726bab) on 8 cores cannot end much before 55 minutes, so the work itself has to
shrink.
Run: the clean-clone CIs of 9caedb6 (stopped) and 5726bab (runs/ci-times.md).

## Two nulls under one name, and a bandwidth whose beta was not said (documents)

The README and the design document gave the injection-locked bandwidth without saying how beta is taken, where the
specification's row defines it as the phase-transfer slope at the null, and set the ring bench's zero against its
null beside the loop bench's zero against its own, as distances "from the null" on one footing. The ring bench takes
beta as the steeper of two secants from the pulse on the crossing to a sixteenth of a period either side, where the
transfer already bends toward its peaks, so it reads below the slope at the null. Its null compares each pulse with a
free run that has no sample clock, so the sample clock's pull counts as injection; the loop bench's null compares
each pulse with a run that has the same sample clock and injection held off. The documents and signoff/pending now
say how beta is taken and which null each figure is read against. No figure, limit or circuit changed.
Run: none; the definitions were read in tools/ilcm/bench_ring.py (free_timing, phase_transfer, ptc_slopes,
transfer_and_zero, detector_at) and tools/ilcm/bench_loop.py (locate_null, core_zero, range_ends).

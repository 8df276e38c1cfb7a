# bodkin-ilcm design

bodkin-ilcm multiplies a 250 MHz reference by N = 20 to 28 to a 5.0-7.0 GHz differential clock. A three-stage
current-starved ring is pulled into phase once per reference cycle by a short NMOS between two of its nodes, a
Toh-McNeill resistor interpolator turns the ring into a differential pair, and a slow digital loop keeps the ring's
free-running frequency on N times the reference so that the injection has nothing left to correct. Everything is
ASAP7 LVT at 0.7 V, pre-layout. Figures below are from the schematic at tt unless marked, and name their run.

## Signal path

```
ref_in -> refbuf -> injpulse --g0..g2--> NMOS p1-p3 (1x, 2x, 4x) in the ring
                      | sampb ---------> sampler A (p3 vs p1) -> bb  -> ilcm_ctrl
                      |                  sampler B (p2 vs p1) -> rot -> ilcm_ctrl
                      |                  balance sampler (clock held high; loads p2 and p3)
ibias (PTAT, RC low-pass) -> idac (range r, segmented DAC) --itune--> ring (3 starved stages, graded bank)
p1 p2 p3 vdc -> s2d: R1..R4 interpolator -> PMOS pair -> CMOS buffers -> outp, outn (20 fF each); div_in
div_in -> divider (four TSPC 2/3 cells, N = 16 + p) -> div -> ilcm_ctrl (second clock domain)
ilcm_ctrl -> range[1:0], band[3:0], dac[6:0], inj_en, str[2:0], p[3:0] -> one kit inverter a bit -> core
```

## Injection and the detector

Stage 1 of the ring takes p3 and drives p1. Once per reference cycle a 25 ps pulse turns on a switch between them,
in series with a limiter. p1 and p3 cross twice per ring period. We lock at the lower crossing (p1 rising, p3
falling), near 0.16 V. At the upper crossing the limiter is off and there is no stable null.

The limiter's gate sits at vinj, not at the supply, because at full gate drive the injection followed raw device
drive and the phase-transfer slope spread 2.9 times from ss to ff. vinj is a 1-fin diode fed from a copy of the
starver current (a 72nd of one starver). At the 6.0 GHz settings it sits near 0.46 V at ff, 0.50 V at tt and
0.56 V at ss. Around 0.45 V a 20 nm NMOS conducts about the same at all three corners, and the rise of vinj toward
ss makes up for the slower devices and heavier nodes there. vinj moves with the DAC and range codes, because they
set the starver current, so the injection scales with the ring's own current.

| segment | switch (gate g) | limiter (gate vinj) | dummy on p2 |
|---|---|---|---|
| 0 | 2 fins | 5 fins | 5 fins |
| 1 | 4 fins | 10 fins | 10 fins |
| 2 | 8 fins | 20 fins | 20 fins |

All are at l = 20 nm. The switches load the g drivers as the old 40 nm segments did, so injpulse is unchanged.

The samplers used to move the ring 4.3 ps later at ss and 7.5 ps at ff every reference cycle, wherever the pulse
fell, because their input pairs take channel charge from the ring while the tails conduct. Each sampler now has a
45-fin PMOS under each input whose channel is inverted only in reset, driven from its own buffer of the clock.
The balance sampler's clock is held high, so its devices stay on and p2 and p3 see the same load as p1. The
balance devices and limiters add about 5 fF a node, and the fixed load fell from 12 to 7 fF to keep the tuning.

| ring bench, strength 7 | tt | ss | ff |
|---|---|---|---|
| 6.0 GHz at range, band, code | 0, 6, 53 | 3, 6, 61 | 0, 9, 39 |
| slope early, late | 0.33, 0.37 | 0.27, 0.29 | 0.40, 0.36 |
| injection-locked bandwidth | 18.5 MHz | 13.5 MHz | 20.2 MHz |
| null against the pulse centre | 0.84 ps | -0.42 ps | 0.20 ps |
| early peak, late peak | 3.8, 5.6 ps | 3.0, 5.0 ps | 4.2, 4.8 ps |
| shift at half a period (offset) | -0.60 ps | -0.67 ps | -1.08 ps |

These come from `signoff sim signoff/ilcm.toml ring` at each corner on commit 880c22c. The early side still
corrects less than the 7.8 ps a reference cycle that a 2-LSB step needs, and strengths 1 and 3 are far weaker
than 1/7 and 3/7 of strength 7 (see doc/failures.md).

The phase error e is the ring's free-running lower crossing, extrapolated from the crossings before the pulse,
minus the injection null: the pulse position at which the measured phase transfer gives no correction. The loop
bench locates that null itself, with a short phase transfer of the whole core at its preset codes. A late ring has
e > 0 and a fast ring drifts early. Sampler A compares p3 (its + input) with p1, so bb = 1 means late and the DAC
steps up. Sampler B compares p2 with p1. At the lower crossing p2 is high, so rot = 1 marks the intended crossing.
A third sampler, held in reset, puts one more input on p2 and p3, so every ring node sees the same sampler load.
The samplers have PMOS input pairs (64 fins) because an NMOS pair is nearly off near the lower crossing.

The samplers are clocked by sampb, an active-low copy of the pulse from a second NAND fed like the one that drives
the segments, straight into the samplers' tails. The sample instant then follows the pulse over corners and only
the sampler's aperture has to track the null. A stage matched to the segment drivers instead sampled 8.8 ps late.
The sample instant sits +0.37, -0.59 and +0.49 ps from the null at tt, ss and ff (loop bench, null_skew_ps, CI run).
The balance devices' buffers add 8 fins to each sampler's clock input. In timing runs on the ring bench's deck, the
tail's rise moved 1.7, 2.5 and 2.2 ps later against the pulse centre at ff, tt and ss, while the ring bench's null
moved from -0.06 to +0.20 ps at ff, from -1.78 to +0.84 ps at tt and from about -2.1 to -0.42 ps at ss (old
nulls from runs with the sample clock held in reset, at the old settings). We estimate the sample instant now
sits about 1.4 ps later against the null at ff than before, and within 0.5 ps of where it was at tt and ss. The loop bench has not been rerun on these circuits, so null_skew_ps is not yet measured.

## Converter

s2d turns the three ring phases into a differential pair with the interpolating network of Toh and McNeill
(Sections III-IV). With p1 = Vdc + A sin(wt), p2 = Vdc + A sin(wt + 2pi/3) and p3 = Vdc + A sin(wt - 2pi/3), the
equal resistors give vp = (p1 + p3)/2 = Vdc + (A/2) sin(wt - pi/3) and vn = (p2 + Vdc)/2 = Vdc - (A/2) sin(wt -
pi/3). The two are in exact opposition with a constant common mode. A mismatch e between R1 and R2 moves vp's phase
by (sqrt 3 / 2) e rad, and the same e on R3 and R4 moves vn's amplitude by e/2. The converter bench checks these
with ideal three-phase sines through the ring's output impedance; measured over predicted, the phase slope is
1.05-1.09 and the amplitude slope 1.07-1.21 over the corners, because the prediction leaves out the mean node's
own impedance.

The fourth input, Vdc, is the ring's own mean from three 40 kOhm resistors and 50 fF, not the replica's vdc. The
ranged ring is starved hard at ff and swings 0.02-0.51 V with a mean of 0.275 V while vdc sits at 0.325 V, and half
of that gap reached the pair as offset (duty 44.4% at ff). 20 fF on vp and on vn puts a pole near 2.5 GHz that halves
the 8-13% second harmonic that the ring's unequal edges leave on each phase. The pair is 96-fin PMOS with 2 kOhm
loads, so its drains centre near 0.32 V, on the threshold of a 4:3 first inverter.

The tail is a 96-fin PMOS mirrored from the 12-fin diode on iconv. Its gates sit at the ring's mean (about 0.30 V at
tt and ss, 0.27 V at ff), which leaves the tail 110, 110 and 149 mV and a current of 314, 283 and 385 uA at tt, ss
and ff (a .dc of ibias and s2d with the ring inputs held). It runs near triode, so its current rises 3.8% for 10 mV
of vdd at tt. Sizing buys little here: the input common mode is the ring's, and an NMOS pair meets the same limit
at the bottom rail. A replica pair device under the diode removed the supply dependence but raised the ss tail
current until the outputs no longer crossed mid-rail at 6 GHz, so it is not used.

The nominal duty is 50.1-51.5% at 5, 6 and 7 GHz at every corner, but the 30-seed spread is 45.8-54.3% at ss and
45.5-53.4% at ff, against 47-53% (converter bench, second attempt). The input low-pass halves vp - vn, so the pair's
offset counts twice, and the ring's own starver mismatch moves the duty about as much as the pair does. A ring with
equal edges would let the low-pass go. This is open and on the pending list.

## Tuning

The ring's starving current comes from idac, fed by ibias. ibias is a PTAT source: a weak-inversion pair at 8:1
(256 and 2048 fins, l = 80 nm) over a resistor, giving kT/q ln 8 / R. The signoff corners pair 125 C with resistors
20% high and -40 C with resistors 20% low, so T/R stays nearly flat over them and rises at ss, where the ring needs
current. A 100 kOhm, 4 pF low-pass (0.4 MHz at tt) sits before the output mirrors. ngspice finds its operating point
by plain Newton with gmin and source stepping off.

| bias (bias bench and scratch load deck) | tt | ss | ff |
|---|---|---|---|
| iref | 30.6 uA | 33.8 uA (x1.11) | 30.1 uA (x0.98) |
| iconv | 56.5 uA | 61.1 uA (x1.08) | 55.9 uA (x0.99) |

At tt the 30-seed mismatch sigma is 3.7% on iref and 3.3% on iconv. The current follows T/R, so at the crossings
that pair a hot corner with low resistors it moves further (x0.64 at ss and -40 C, x1.68 at ff, 0.665 V and 125 C).

idac sets a coarse range r[1:0] and a 7-bit DAC. A higher range shrinks the reference diode and drops base fins,
so the DAC's share of the current grows where the ring's current authority falls. The DAC is three binary bits
under 15 equal thermometer elements of 8 LSB, decoded inside idac, with 96 fins an LSB at l = 80 nm so that a
fin's weak-inversion mismatch does not break monotonicity.

| r | itune at code 64, against r = 2 | DAC full scale, share of the base |
|---|---|---|
| 0 | x0.50 | 0.25 |
| 1 | x0.75 | 0.33 |
| 2 | x1.00 | 0.45 |
| 3 | x1.40 | 0.80 |

At ss the ranges barely move the current: the reference diode has only 33-70 mV of gate drive at 0.665 V and the
idle fins leak about as much as the active ones carry. The range rows still hold there because band 6 reaches
6.0 GHz, but the range is not yet doing its job at ss (see doc/failures.md).

Each ring node has a 7 fF fixed load and a bank of 15 thermometer elements, graded from about 3.2% a step at band
0 to about 9% at band 14, switched at the bottom plate and decoded inside the ring. Every bottom plate has a
1 MOhm path to ground. The starver gates are driven from diodes a tenth the size of the starvers at l = 80 nm
through an 80 kOhm, 250 fF low-pass (8 MHz). Higher band codes add capacitance; higher ranges and DAC codes add
current.

| ring bench (CI run) | tt | ss | ff |
|---|---|---|---|
| slowest setting | 3.20 GHz | 2.97 GHz | 3.98 GHz |
| fastest setting | 11.20 GHz | 7.81 GHz | 14.34 GHz |
| smallest band overlap | 32.1% | 42.6% | 40.1% |
| smallest DAC span | 1.42 band steps | 1.68 band steps | 1.58 band steps |
| worst DAC step, 10 mismatch seeds | +0.11 LSB | +0.31 LSB | -0.14 LSB |
| 6.0 GHz at range, band, code | 0, 7, 83 | 3, 6, 59 | 0, 10, 41 |

The DAC LSB runs 0.072-0.101% over the bands at tt; at ss band 15 it reaches 0.122% (ring bench runs before the
CI run).

## Logic

ilcm_ctrl calibrates the ring with injection off, then turns injection on and keeps the ring's free-running
frequency on N times the reference. Every decision is taken on the reference clock (clk_ref, 4 ns). The divider
output (clk_div) is a second clock domain that only counts its own periods and watches for a lost reference. Each
domain has its own reset synchroniser, asserted at once and released after two edges of its own clock.

### Clock crossings

Every signal that changes domain goes through a named two-flop synchroniser (ilcm_sync):

- sync_divider_gray carries a 4-bit Gray count of divider periods into the reference domain, where it is turned
  back into binary and differenced every cycle. A window's count is therefore the difference of two samples.
- sync_reference_gray carries a 3-bit Gray count of reference cycles into the divider domain. A change between
  divider edges means the reference is moving.
- sync_lor and sync_lor_ack carry the loss-of-reference flag and its acknowledgement.

Both Gray counts are registered straight from their own flops, so a sample taken mid-change reads one neighbour
or the other and never a third value. A single toggle would not do, because a divider edge that keeps landing in
the synchroniser's aperture resolves at random. Such an edge can still fall on either side of a window's ends, so
a 64-cycle window with the ring on N reads 63 to 65. The 10-bit window count holds the fastest ring the search can
reach (3.6 divider periods a reference cycle) over a 256-cycle window with 10% to spare.

### Start-up

Reset leaves range code 2 (the base current), band 8, DAC 64 and injection off. RESET lasts one cycle and goes to
BAND, or to TRACK when strapped.

Every window that follows a code change waits for the starver RC first. The RC sits at 5 to 10 MHz, a time
constant of 4 to 8 reference cycles, and the parameter SETTLE_TAU = 8 takes the slow end. The wait depends on the
window that follows:

| change | next window | wait (reference cycles) |
|---|---|---|
| range (reset, a restart, the range decision) | count | 3 tau = 24 |
| band, or a DAC jump before a count | count | 2 tau = 16 |
| DAC move of S codes | rotation | tau x ln(S), S rounded up to a power of two: 0, 5, 11, 16, 22, 27, 33 and 38 for S up to 1, 2, 4, ... 128 |
| none | any | 0 |

A count window of 128 or 256 cycles averages the tail of the change, so a short wait does. Halving the current
leaves 50% x e^-3 at the start of the next count, which is 0.2% averaged over its 128 cycles, below one count. A
32-cycle rotation window averages far less, and tau x ln(S) leaves a mean error of tau / 32 = 1/4 code over it,
whatever the step. A move of one code therefore gets no wait, and neither does a decision that did not move the
DAC.

BAND first picks the current range from one 128-cycle count of divider periods at band 8 and DAC 64. A ring on N
gives 128. Range codes 0 to 3 give 0.5, 0.75, 1.0 and 1.25 times the base current, and the count is split at
their geometric means, so more than 209 selects code 0, more than 148 code 1, 115 or more code 2 and less than 115
code 3. Four binary decisions on the band follow at DAC 96, each a 128-cycle count. Higher band codes are slower,
so a count above 128 keeps the trial bit. The search ends on the slowest band that is still fast at DAC 96, which
puts the target at most one band step (about 69 codes at tt) below 96, near the middle of the DAC.

FINE counts 256 cycles at DAC 32 and again at DAC 96. The two counts give the divider periods per 64 codes, and a
16-cycle serial divide interpolates the code that would give 256. For example, counts of 250 and 264 (14 periods per
64 codes, about 0.085% a code) give 32 + 6 x 64 / 14, rounded down to code 59. The rotation search then runs from
that code, still with injection off. As the ring's phase at the sample advances, the pair (bb, rot) steps through
00, 10, 11 and 01, so over a 32-cycle window a fast ring's rotation counts up and a slow one's counts down. Each
decision moves the DAC against the rotation by 16, 8, 4, 2 and finally 1 code, which reaches 31 codes either side of
the start. A ring more than 1/(2N) off the target turns the rotation backwards, so the first step is cut to 8, 4, 2
or 1 whenever step x slope x N would pass three quarters of that limit. At 0.085% a code and N = 24 it stays at 16,
and at 0.17% a code (the ff low bands) it becomes 8 or 4.

A result within 12 codes of either DAC end counts as an end. The band then steps once toward the target (up at the
low end, down at the high end) and the DAC moves by 69 codes (one band step at tt) to the same frequency in the new
band. We keep a 128-cycle recount there, with the same interpolation and the slope already measured, because a band
step is 55 to 110 codes across the graded bank and the fixed 69 alone can miss by more than a search reaches. The
recount puts the start within one count, which is 128 / slope codes (9 at tt), so the second search starts with the
smallest step whose reach of 2 x step - 1 codes covers that, 8 at tt and 4 at the ff low bands. If the second result
is also at an end, whichever result has more room on the DAC is kept.

One band step is allowed per calibration, in either direction, where the architecture (How the loop works) allows
one in each direction. The band search leaves the target below DAC 96 in the chosen band and above it in the next slower band, so after one step
the target cannot lie at the same end again. A step the other way would only return to the band already searched,
whose result is kept anyway, and it would add another 1.4 us to the start.

INJECT turns injection on (in FLL-only mode FINE goes to FLL instead). After a 16-cycle capture wait it needs a
64-cycle window with rot = 1 on every cycle and 63 to 65 divider periods. A cycle with rot = 0 means the ring was
captured at the upper crossing, so injection is released for 16 cycles and tried again. Three such retries are
free. A fourth upper-crossing capture, or a window off N, is a failed attempt. The first failed attempt restarts
BAND, and the second sets cal_fail and parks the controller in FAIL with injection off until a restart.

The start-up times below follow from the RTL's constants (FRACTION_BITS = 8, SETTLE_TAU = 8), with the longest
wait wherever it depends on the codes.

| step | codes | reference cycles |
|---|---|---|
| reset release and RESET | range 2, band 8, DAC 64 | 3 |
| range count | band 8, DAC 64 | 24 + 128 |
| band search | four decisions at DAC 96 | (24 + 128) + 3 x (16 + 128) |
| FINE counts | DAC 32, then DAC 96 | 2 x (16 + 256) |
| start code | serial divide | 17 |
| rotation search | steps of 16, 8, 4, 2 and 1 | 38 + 5 x 32 + 22 + 16 + 11 + 5 |
| last move | one code | 1 |
| INJECT | capture wait, then check window | 16 + 64 |
| first lock window | | 64 |
| total | | 1,697 (6.79 us) |

A FINE end adds the band step's wait, the recount, the divide and a second search of four decisions, 16 + 128 + 17
+ 38 + 4 x 32 + 16 + 11 + 5 = 359 cycles (1.44 us). An upper-crossing retry adds 33 to 96 cycles, depending on
where in the check window the slip comes. A FINE end with one retry takes up to 2,152 cycles (8.61 us), and with
all three retries 2,344 cycles (9.38 us). With the 30-cycle waits after every change and a five-decision second
search the same two cases came to 2,448 and 2,640 cycles (9.79 and 10.56 us). Where the first rotation step is 8
or 4, each search is one or two decisions shorter.

tb/tb_start.sv measures the same path on a behavioural ring (below). The longest start over its sweep is 2,392
cycles (9.57 us), a FINE end and three retries placed on the last cycle of the check window. Its first TRACK
window was not yet balanced, so lock came one window later than the table assumes. The controller as it was before
these waits took 2,705 cycles (10.82 us) on the same bench and 1,868 for the nominal start (1,633 now).

### Tracking and lock

On entry to TRACK the accumulator (7 + F bits, F = FRACTION_BITS = 8) is loaded with the DAC code. Every late
decision (bb = 1) adds the gain and every early one subtracts it. The accumulator saturates at 0 and at 127.0
rather than 127 + 255/256, so the dither never carries past the top code. The gain register resets to 2^F / 64
(4/256 LSB a decision) and clips writes at floor(0.079 x 2^F), which is 20 at F = 8. A first-order sigma-delta
adds the fraction bits into a residue every cycle and puts the carry on the DAC, so the DAC alternates between two
neighbouring codes and its mean equals the accumulator. An accumulator held at 64.355, for example, drives code 65
on about 36% of cycles.

Lock is judged on 64-cycle windows. A window is good when it has 16 to 48 late decisions, rot = 1 on every cycle,
63 to 65 divider periods, and the accumulator off the rails for at least one cycle. The balance bounds are wide
because a 2-LSB frequency step reads 45 to 48 late decisions while tracking catches up. lock rises at the end of a
good window, falls at the second bad window in a row, and falls at once on a slip (rot = 0) or a lost reference. A
ring on a neighbouring harmonic reads 61 to 62 or 66 to 67 periods at N = 28, and further out at smaller N, so it
never shows lock.

An unstrapped TRACK restarts BAND on a slip, on a window off N, and on a window with the accumulator at a rail
throughout. Sixteen unbalanced windows in a row count as a failed attempt, as in INJECT. A restart is not a failed
attempt, but the controller counts them, and the third restart with no good window since the last one sets cal_fail
and parks in FAIL with injection off. Without that bound a ring with a dead DAC that still falls inside the lock
range would go round INJECT, TRACK, a rail and BAND for ever with lock and cal_fail both low. A good window clears
both counts. While injection is off for a lost reference the accumulator holds.

FLL-only mode (MODE = 1) runs BAND and FINE as above, then counts 256-cycle windows with injection off. A count of
257 moves the DAC down one code, 255 moves it up, 256 leaves it, and anything else restarts BAND. lock stays low
in this mode.

### Loss of reference

lor_div is set in the divider domain after eight divider periods with no change in the reference count. Eight
leaves room for the fastest ring, whose divider gives up to 3.6 periods a reference cycle. The flag stays set
until the reference is moving again and the reference domain has acknowledged it. When the reference returns, the
reference domain sees the synchronised flag (lor_ref), clears its injection and lock flops, holds every code and
window, and only then sends the acknowledgement back. With the divider near the reference rate the handshake
takes about nine reference cycles from the first returning edge.

inj_en and lock are the reference-domain flops gated by lor_div. The gate ends injection and lock without a
reference edge, which matters because there may be none, but it can never start them, since both flops are
already low when lor_div clears. When lor_ref falls the controller restarts BAND from every state except RESET,
FAIL and a strapped TRACK, and clears the failure and restart counts. FAIL stays where it is, with cal_fail set.
Its cause was found with the reference running, so a dropout does not cure it, and a host that polls STATUS must
still see the flag after a short dropout. cal_fail clears only on a write of RESTART, N, MODE or STRENGTH.

Any write of N, MODE or STRENGTH, or a 1 written to RESTART, returns to RESET from every state. A value of N
outside 20 to 28 is refused and sets err.

### Straps

strap_track, strap_range, strap_band and strap_dac let the transistor loop deck start in TRACK with given codes
and injection on, because that deck is far shorter than a calibration. They are tied off in the product
(strap_track = 0). They are read without a synchroniser in RESET, and strap_track also in TRACK, so they must be
static. A strapped TRACK never leaves on its own. Slips, windows off N and the reference's return only affect
lock.

Before strap entry rst_n, the four strap inputs and bus_we must be held at known levels (and bus_addr and
bus_wdata whenever bus_we is high). bb and rot must be known from the first reference edge after reset release,
because an unknown decision stays in the accumulator for good. In the co-simulated deck the samplers' outputs must
therefore be clear of the bridge's unknown band at every reference edge.

### Registers

The registers sit on a synchronous bus in the reference domain. Writes take effect on the clk_ref edge with
bus_we high, and bus_rdata follows bus_addr combinationally. Addresses 0xB to 0xF read 0.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0x0 | N | [4:0] | 24 | Divide ratio, driven as p = N - 16. A write of 20 to 28 restarts, and any other value is refused and sets err. |
| 0x1 | MODE | [0] | 0 | 1 selects FLL-only. Every write restarts. |
| 0x2 | STRENGTH | [2:0] | 7 | Injection strength, driven on str. Every write restarts. |
| 0x3 | GAIN | [4:0] at F = 8 | 4 | Tracking gain in 1/256 LSB a decision. Writes above 20 read back as 20. |
| 0x4 | PRESET | [3:0] band, [10:4] DAC, [12:11] range, [15] override | 8, 64, 2, 0 | With override set, the preset codes replace the codes and the accumulator on every cycle in every state. |
| 0x5 | RESTART | [0] | 0 | Writing 1 restarts and clears err. Reads 0. |
| 0x6 | STATUS | [3:0] state, [4] lock, [5] lor, [6] cal_fail, [7] err, [9:8] range, [15:12] band | 0x8200 | Read only. lock reads the lock pin, after the lor gate, and lor is lor_ref. |
| 0x7 | DAC | [6:0] | 64 | DAC code, read only. |
| 0x8 | ACC_LOW | [15:0] | 0x4000 | Accumulator bits 15 to 0, with the integer part at [14:8]. |
| 0x9 | ACC_HIGH | [15:0] | 0 | Accumulator bits above 15, zero at F = 8. |
| 0xA | COUNT | [9:0] | 0 | Divider periods in the last complete window. |

GAIN and the accumulator words scale with FRACTION_BITS, which elaboration accepts from 6 to 16. At ten fraction
bits, for example, the gain resets to 16/1024 and clips at 80.

### States

| code | state | injection | what it does | leaves for |
|---|---|---|---|---|
| 0 | RESET | off | loads the reset codes or the straps, one cycle | BAND, or TRACK when strapped |
| 1 | BAND | off | range count, four band decisions | FINE |
| 2 | FINE | off | two counts, interpolation, rotation search, one band step at a DAC end | INJECT, or FLL in FLL-only mode |
| 3 | INJECT | on | capture wait and check window, up to three upper-crossing retries | TRACK, or BAND or FAIL on a failed attempt |
| 4 | TRACK | on | accumulator, sigma-delta, lock windows | BAND on a slip, a count off N or a rail (FAIL on the third with no good window between), and BAND or FAIL after 16 unbalanced windows |
| 5 | FLL | off | counter loop on the DAC | BAND on a count off by more than one |
| 6 | FAIL | off | cal_fail set, codes held | RESET on a write of RESTART, N, MODE or STRENGTH |

### Verification

tb/tb_track.sv drives the controller in TRACK and in its unstrapped exits with a behavioural phase model and a
scheduled divider clock. tb/run_track.sh first elaborates the controller at 5, 6, 16 and 17 fraction bits through
tb/tb_fraction.sv, and 5 and 17 must stop with the width message. tb/tb_reset.sv runs an unstrapped and a strapped
controller through reset, an unstrapped start-up, a stopped divider, a stopped reference and a reset in mid-run,
and counts unknown output bits on every edge of both clocks.

tb/tb_start.sv runs whole calibrations on a behavioural ring. Its frequency is a base times the range current
(0.5 to 1.25), a band factor with steps graded from 5% at band 0 to 9% at band 15, and 1 + 0.085% x (DAC - 64).
With injection off, (bb, rot) follow the ring's phase at the sample through the four quadrants. With injection on
and the ring within 0.4% of N f_ref, the phase follows e[k+1] = (1 - beta) e[k] - d with beta = 0.3 and the divider
runs on N. An upper-crossing capture is forced on the last cycle of the check window, its costliest place. The
bench sweeps the ring from 0.75 to 1.15 of N f_ref with three such captures in every start, runs a target at a DAC
end, a ring whose DAC stops acting once injection is on (at gains 20/256 and 4/256), four upper-crossing
captures in each of two attempts, the reference's return in
BAND, FINE, INJECT, TRACK, FLL and FAIL, and compares the STATUS lock bit with the lock pin on every edge of both
clocks.

| bench | command | result |
|---|---|---|
| TRACK | `bash tb/run_track.sh` | 75 passed, 0 failed, and fraction widths 4 passed, 0 failed |
| reset | `bash tb/run_reset.sh` | unknown_outputs = 0 over 17,077 sampled edges |
| start-up | `bash tb/run_start.sh` | 15 passed, 0 failed, nominal start 1,633 cycles |
| start-up sweep | `bash tb/run_start.sh build/tb_start +sweep` | 15 passed, 0 failed, longest start 2,392 cycles (9.57 us) over 201 ring scales |

The INJECT check window off N has no case yet. Yosys maps the module to 3,156 generic cells, 278 of them
flip-flops, with no latch, and `check -assert` passes (`yosys -p "read_slang rtl/ilcm_ctrl.sv; synth -top
ilcm_ctrl; check -assert; stat"`).

## Loop model

Start-up, calibration, tracking and long runs are checked on a real-number model of the ring, injection, samplers,
divider and reference (model/ilcm_model.sv), run in Icarus around the real ilcm_ctrl. The model bench fits it at each
corner from transistor runs of the blocks, so one model serves tt, ss and ff.

The ring is a phase accumulator whose phase is a whole number at every lower p1-p3 crossing. Between reference edges
it runs freely at f = F_band(I(range, code)), where I is the tuning current that idac sends into the ring's bias
diode and F_band is a cubic in that current, one for each band. At each reference edge the error e is the time
from the pulse centre to the nearest lower crossing. With inj_en set, the pulse moves the ring earlier by PTC(e).
Over one cycle this is

    e[k+1] = e[k] - PTC(e[k]) - d,   d = T_ref (f - N f_ref) / f

so a ring 0.1% fast at N = 24 comes 4 ps earlier each cycle. Sampler A gives bb = 1 when e - skew + offset > 0,
and the logic takes that decision on the next edge. Sampler B gives rot = 1 while -T/6 < e < T/3, the window in
which p2 is above p1 for three equal phases. The divider gives one rising edge every N ring periods. The reference
can take phase steps, a change of period or a stop. Codes reach the frequency through a first-order lag at the
measured settling time.

| parameter | measured by the model bench |
|---|---|
| F_band, 16 cubics | free-running frequency at every band: codes 0, 64 and 127 at range 2, code 0 at range 0, code 127 at range 3 |
| I(range, code), 4 x 128 | the operating point of the DAC's switched sources at each range |
| PTC(e), strengths 1, 3 and 7 | the phase transfer at the 6.0 GHz setting, nine phases wrapped onto one period |
| settling | period-by-period frequency after a 64-code DAC step |
| sampler offset and skew | zero |

The parameters are written to a text file, one entry a line, which the model reads through +model_parameters; it
stops on a garbled line or an incomplete table. A strength without its own table scales the nearest measured one
below it. The model leaves out every noise source, the ring's amplitude and supply, any change of the phase
transfer with band, range or frequency (it is measured near 6.0 GHz only), sampler offset and metastability, and
the divider's delay.

| figure | definition |
|---|---|
| lock_time_us | reset to lock at N = 24 in ILCM mode, the worst of eight starting phases over one ring period |
| track_bw_mhz | 1/(2 pi tau), tau the time for the accumulator to make 63% of its move after a 2-LSB step of the free-running frequency; the wider of both signs, and no figure when the ring slips |
| track_bw_half_lsb_mhz | the same for a 0.5-LSB step |

tools/ilcm/model_step.py repeats the loop bench's step runs on the model. It straps the logic into TRACK at the
fitted 6.0 GHz setting, writes the loop bench's tracking gain, runs 40 cycles from a 30 ps error, applies a +20 ps
reference step for 12 cycles and then the step back. Both recoveries are timed with the loop bench's own
step_time_constant, and the loop bench prints model_err_pct from the worse sign.

The logic testbench (tb/tb_logic.sv) closes the real RTL around the model at the committed tt, ss and ff fits
(tests/cases/model_*.txt) and prints each case with its checks, then failures and cases.

## Closed loop on transistors

The loop bench runs the whole core (every block on transistors, kit inverters as code drivers) with the logic
co-simulated through d_cosim and Icarus. It first picks the band and DAC code nearest 6.0 GHz from free runs of the
core with injection held off, then aligns the reference so that the first pulse meets the ring 30 ps late. One
transient then holds run A (40 reference cycles), a +20 ps reference step (12 cycles) and a -20 ps step
(12 cycles). Five fast reference edges at the start take the logic out of reset. The core has no DC operating
point that ngspice finds, so the run starts from zero with the bias low-pass preset to its own DC level.

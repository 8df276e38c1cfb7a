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
                      outp, outn means -> duty loop -> PMOS pair's drains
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
| injection-locked bandwidth (secant beta) | 18.5 MHz | 13.5 MHz | 20.2 MHz |
| ring bench's null against the pulse centre | 0.84 ps | -0.42 ps | 0.20 ps |
| early peak, late peak | 3.8, 5.6 ps | 3.0, 5.0 ps | 4.2, 4.8 ps |
| shift at half a period (offset) | -0.60 ps | -0.67 ps | -1.08 ps |

These come from `signoff sim signoff/ilcm.toml ring` at each corner on commit 880c22c. The injection-locked
bandwidth is -ln(1 - beta) f_ref / 2 pi, and the ring bench takes beta as the steeper of the two secants of the
phase transfer between the pulse on the crossing (e = 0) and a sixteenth of a period either side (the slopes early
and late above). The transfer already bends toward its peaks there, so beta reads below the slope at the null, and
the bandwidth with it. The early side still
corrects less than the 7.8 ps a reference cycle that a 2-LSB step needs, and strengths 1 and 3 are far weaker
than 1/7 and 3/7 of strength 7 (see doc/failures.md).

The phase error e is the ring's free-running lower crossing, extrapolated from the crossings before the pulse,
minus the injection null: the pulse position at which the measured phase transfer gives no correction. Two benches
measure that transfer against different free runs, so there are two nulls, and each figure below names its own:

- The ring bench's null compares each pulse with a free run that has no sample clock at all. The sample clock's own
  pull on the ring then counts as injection, and the null is where the pulse cancels that pull. The ring bench, the
  model bench and the loop bench's runs on the ring bench's deck at 5.0 and 7.0 GHz read against this one.
- The loop bench's null compares each pulse with a run that has the same sample clock and injection held off. The
  sample clock's pull then counts as part of the free ring, and the pulse does no net work at the null. The loop
  bench locates it itself, with a short phase transfer of the whole core at its preset codes.

By these definitions the two lie apart by about the sample clock's pull a cycle over the transfer's slope, so a zero
or a phase error read against one is not on the same footing as one read against the other.

A late ring has e > 0 and a fast ring drifts early. Sampler A compares p3 (its + input) with p1, so bb = 1 means late
and the DAC steps up. Sampler B compares p2 with p1. At the lower crossing p2 is high, so rot = 1 marks the intended crossing.
A third sampler, held in reset, puts one more input on p2 and p3, so every ring node sees the same sampler load.
The samplers have PMOS input pairs (64 fins) because an NMOS pair is nearly off near the lower crossing.

The samplers are clocked by sampb, an active-low copy of the pulse from a second NAND fed like the one that drives
the segments, straight into the samplers' tails. The sample instant then follows the pulse over corners. A stage
matched to the segment drivers instead sampled 8.8 ps late. The balance devices' buffers add 8 fins to each
sampler's clock input.

### Sample instant

Sampler A samples at the injection, not just before it. Its tail opens on the fall of sampb, about 15 ps before the
pulse centre at tt, and its latch is still regenerating while the switch closes, so the pulse's pull on p1 and p3
enters the decision. This departs from the specification's sample just before each injection. A bang-bang loop
settles where its decisions balance, so the loop parks the ring at the detector's zero and not at the injection
null. The settled phase error is therefore z, the zero minus the null, both taken as e, and we keep z small by
timing the sample against the pulse.

That timing is set once, with no trim. The sample NAND's stack (Nsn1, Nsn2) has 7 fins and its pull-up on ref (Nsp1)
2 fins, and together they place the fall of sampb. The zero moves about 1.7 times as far as the delay from ref to
that fall, because a faster edge also shortens the samplers' aperture, and the move scales about x1.25 at ss and
x0.69 at ff against tt. One sizing can't hold the zero on the ring bench's null at every corner, so we centre z at
6.0 GHz and strength 7 over tt, ss and ff, which leaves ss early and ff late by about the same amount. The attempts
are in Design failures ("Centring the sample instant over the corners").

The zero is measured on the ring bench's deck with the pulse present. At a band and code it locates the ring bench's
null from the phase transfer at strength 7 and then searches for the error e at which bb flips. The ring bench does
this at its 6.0 GHz setting, and the loop bench at the settings nearest 5.0 and 7.0 GHz in its own range. Each search
run holds one pulse, and bb is read after the latch has regenerated. The ends at the null -T/8 and +T/8 run first,
then every run halves the bracket until it is under 0.1 ps. A point with no null, or with no single flip over that
span, stops the bench. The zero minus the ring bench's null is printed as detector_zero_ps_6g (ring bench) and
end_zero_ps_5g and end_zero_ps_7g (loop bench, on the ring bench's deck). It is positive when bb flips on a later
ring than the null, and the loop then parks the ring that much late.

The zero also moves with mismatch: the samplers' offset, the sample NAND against the pulse NAND, and the ring with
its limiters, which set the null. The zero's mismatch run (tools/ilcm/zero_offset.py) draws a threshold shift on
every device of the samplers, injpulse, refbuf and the ring (sigma 20 mV / sqrt(nfin)) and 0.5% on the interpolator's
R1 to R4, each cell from its own stream of the seed. It finds the nominal zero with the search above, over T/8 either
side of the pulse centre, and then each seed's zero on the same deck and setting. Each seed runs in one ngspice
session. A free run gives the seed's own crossings, since the ring's mismatch moves them, and then six halvings of a
bracket 3 ps either side of the nominal zero, decided inside ngspice, take it under 0.1 ps. The bracket's ends are
not run, because halvings that all read the same way already show a zero outside it. Every decision is read again
from its waveform afterwards. A seed whose zero lies outside the bracket, or within the last halving of its end, is
searched once more over 9 ps either side with both ends run, and then fails. The loop bench runs seeds 0 to 29 at its
preset codes and prints the worst offset with its sign (zero_offset_worst_ps). It also finds, on the ring bench's
deck in its own range, the settings nearest 5.0 and 7.0 GHz (every band at the DAC's two ends, then one secant step
on the code) and the ring bench's null and the zero there, and prints phase_err_5g_ps and phase_err_7g_ps, the
magnitude of the zero minus that null plus that of the worst offset. The offsets are measured at 6.0 GHz only, and
each frequency takes the same worst one. The ring bench prints the zero against its null at its own settings
(detector_zero_ps_5g, _6g and _7g) but runs no seeds, so that the 30-seed run is made once a corner.

| ring bench, strength 7, against the ring bench's null | tt | ss | ff |
|---|---|---|---|
| z at 5.0, 6.0, 7.0 GHz, before (6, 6 and 3 fins) | +5.12, +3.71, +2.83 ps | +2.31, +2.45, -0.28 ps | +3.56, +4.16, +3.43 ps |
| z at 5.0, 6.0, 7.0 GHz | +1.85, +0.46, -0.51 ps | -1.52, -1.72, -4.64 ps | +1.02, +1.89, +0.27 ps |
| null at 5.0, 6.0, 7.0 GHz | -1.17, +0.46, +1.60 ps | -0.67, -0.10, +3.10 ps | +0.14, -0.60, +1.25 ps |
| range; band, code at 5.0, 6.0, 7.0 GHz | 1; 11 and 52, 8 and 58, 5 and 74 | 3; 10 and 59, 7 and 71, 3 and 53 | 0; 11 and 82, 7 and 45, 4 and 73 |
| worst zero offset of 30 seeds (sigma) | -1.60 ps (0.66 ps) | -2.14 ps (0.87 ps) | -1.17 ps (0.51 ps) |
| phase error at 5.0, 6.0, 7.0 GHz | 3.45, 2.06, 2.11 ps | 3.66, 3.85, 6.78 ps | 2.19, 3.06, 1.45 ps |
| pulse width, injection-locked bandwidth (secant beta) | 26.2 ps, 16.6 MHz | 36.1 ps, 13.1 MHz | 19.5 ps, 15.8 MHz |
| bench minutes (CPU minutes), of them the mismatch run | 42.6 (43.3), 21.4 | 38.2 (39.2), 23.7 | 43.1 (47.6), 26.4 |

These come from `signoff sim signoff/ilcm.toml ring --corner tt|ss|ff` on commit d11e1f8 (schematic), the three
corners side by side with at most three ngspice runs at once between them on a loaded machine, so the minutes are
long. A seed's session took about 22 s at tt on an idle machine (4 seeds, scratch), so 30 seeds on two workers take
about 6 to 7 minutes, estimated, and the bench's time in CI was not measured. The rows before come from the
clean-clone CI of 2212824. At 6.0 GHz the largest |z| falls from 4.16 to 1.89 ps. At 5.0 and 7.0 GHz the null moves
with the band while the sample delay does not, so the zero spreads over the range. At ss the ring bench's null at 7.0
GHz sits +3.10 ps after the pulse centre and z reads -4.64 ps there. phase_error_5g and phase_error_7g are rows of
the project's own, and they stay on the pending list where they miss, until a sample delay that follows the band
takes over. The specification's phase_error row is the loop bench's, at its own setting and against its own null.

The two rows now come from the loop bench, at the settings nearest 5.0 and 7.0 GHz in its own range 2, with the
worst offset of its own seeds. Its null and zero there are taken on the ring bench's deck, so z and the phase errors
are read against the ring bench's null. In the clean-clone CI of 8d37491 they read as below (schematic).

| loop bench on the ring bench's deck, strength 7 | tt | ss | ff |
|---|---|---|---|
| band, code at 5.0 and 7.0 GHz | 13 and 61, 7 and 51 | 9 and 81, 1 and 59 | 15 and 4, 11 and 45 |
| z at 5.0 and 7.0 GHz | +1.69, -0.28 ps | -1.46, -4.76 ps | +1.28, +0.75 ps |
| worst zero offset of 30 seeds | -1.64 ps | -2.13 ps | -1.24 ps |
| phase error at 5.0 and 7.0 GHz | 3.33, 1.92 ps | 3.59, 6.89 ps | 2.52, 1.99 ps |

A sample before the pulse is the later route. It needs a delay of about a third of the ring's period that follows
the ring over bands and corners. Three attempts at it are recorded in Design failures ("The detector before the
pulse", first, second and third attempts): a gated three-stage replica of the ring starting both paths, the same
replica on its own starver low-pass, and its filter and delay resized. None held the zero within 1 ps of the ring
bench's null at every corner, and the third left +4.29 ps at ff.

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
the 8-13% second harmonic that the ring's unequal edges leave on each phase. The pair is 96-fin PMOS with 2.3 kOhm
loads, so its drains centre near 0.32 V, on the threshold of a 4:3 first inverter.

The tail is a 96-fin PMOS mirrored from the 12-fin diode on iconv. Its gates sit at the ring's mean (about 0.30 V at
tt and ss, 0.27 V at ff), which leaves the tail 110, 110 and 149 mV and a current of 314, 283 and 385 uA at tt, ss
and ff (a .dc of ibias and s2d with the ring inputs held). It runs near triode, so its current rises 3.8% for 10 mV
of vdd at tt. Sizing buys little here: the input common mode is the ring's, and an NMOS pair meets the same limit
at the bottom rail. A replica pair device under the diode removed the supply dependence but raised the ss tail
current until the outputs no longer crossed mid-rail at 6 GHz, so it is not used.

The input low-pass halves vp - vn, so the pair's offset counts twice, and the ring's own stage mismatch moves the
crossings of vp - vn in time. Without correction the 30-seed spread was 44.0-54.5% at ss (sigma 1.5-2.5%), against
47-53%. A duty-correction loop takes both out, along with the buffers' own mismatch. Each output feeds a 50 kOhm,
20 fF low-pass, so avgp and avgn carry its mean, which is vdd times its duty. An NMOS error pair (96 fins, 30 kOhm
loads to vdd) compares the two means and drives a 16-fin NMOS correction pair on about 35 uA, which steers current
out of the PMOS pair's drains. When outp's duty is high, avgp rises, errp falls, and less current is taken from
drainp, so drainp rises and outp's high time shrinks. The loop's own error is the error pair's offset over twice vdd,
0.2% sigma. It settles in about 2 ns. Its bias (fixref) is a 4-fin copy of the converter's 12-fin diode.

A PMOS error pair would have its gates at mid-rail and too little headroom at ss. Its tail sat at 0.47 V and its
drains at 0.43 V, and the loop gain fell to about 2. With the ring held in an op analysis the outputs are static and
the closed loop has no balanced solution, so s2d starts both means at mid-rail with an .ic, and every transient takes
its operating point with the loop open. The converter bench also holds the means in its op analyses.

| corner | nominal duty at 5, 6, 7 GHz | 30 seeds, every target | sigma | conv_power_mw |
|---|---|---|---|---|
| tt | 50.17, 50.18, 50.19% | 49.64-50.79% | 0.25-0.26% | 0.47 |
| ss | 50.22, 50.22, 50.21% | 49.68-50.91% | 0.28-0.29% | 0.46 |
| ff | 50.21, 50.13, 50.14% | 49.59-50.85% | 0.26-0.28% | 0.53 |

The figures are from the schematic (converter bench, `signoff sim signoff/ilcm.toml conv --corner tt`, and the same
at ss and ff, on e1c87ee). conv_power_mw is the converter's supply at 6 GHz.

Each mismatch seed starts from the nominal run's end state, with vdc and the bias nodes taken from its own operating
point, and runs 18 periods at 40 steps a cycle. Its duty is read from period 12 on. At tt this reads the worst
samples within 0.03% of a run of 22 periods at 60 steps read from period 16 (49.642% against 49.666%, and 50.792%
against 50.804%), and any one seed within 0.08%, in 55% of the steps. The bench took 18.1, 17.3 and 28.3 CPU minutes
at tt, ss and ff (9.7, 9.3 and 16.3 minutes with two runs at a time), against 39.3 CPU minutes (20.5 minutes) at tt
before the change. About three quarters of that time is still spent on the seeds.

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

These iref figures predate the output that now feeds idac 120 uA, four times the current, and the bias bench
has not been run since. At tt the 30-seed mismatch sigma is 3.7% on iref and 3.3% on iconv. The current follows T/R, so at the crossings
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

With the reference at 30 uA the ranges barely moved the current at ss, because the reference diode had only
33-70 mV of gate drive at 0.665 V and the idle fins leaked about as much as the active ones carried. At 120 uA they
do their job there too: the middle band at the middle code runs 4.76, 5.24, 5.54 and 5.97 GHz at ranges 0 to 3
(ring bench at ss on 5531648).

Each ring node has a 7 fF fixed load and a bank of 15 thermometer elements, graded from about 3.2% a step at band
0 to about 9% at band 14, switched at the bottom plate and decoded inside the ring. Every bottom plate has a
1 MOhm path to ground. The starver gates are driven from diodes at l = 80 nm (Nbias has 160 fins against a
starver's 288 at 40 nm) through 1 kOhm and 250 fF (see Starver bias below). Higher band codes add
capacitance; higher ranges and DAC codes add current.

| ring bench (CI run) | tt | ss | ff |
|---|---|---|---|
| slowest setting | 3.20 GHz | 2.97 GHz | 3.98 GHz |
| fastest setting | 11.20 GHz | 7.81 GHz | 14.34 GHz |
| smallest band overlap | 32.1% | 42.6% | 40.1% |
| smallest DAC span | 1.42 band steps | 1.68 band steps | 1.58 band steps |
| worst DAC step, 10 mismatch seeds | +0.11 LSB | +0.31 LSB | -0.14 LSB |
| 6.0 GHz at range, band, code | 0, 7, 83 | 3, 6, 59 | 0, 10, 41 |

That CI run predates the DAC at four times the current and the level-shifted bias diode. With both the ring bench
gives the figures below, and every tuning row holds at each corner.

| ring bench, level-shifted bias | tt | ss | ff |
|---|---|---|---|
| slowest setting | 2.76 GHz | 2.49 GHz | 3.36 GHz |
| fastest setting | 10.64 GHz | 8.06 GHz | 13.11 GHz |
| smallest band overlap | 46.5% | 31.2% | 46.4% |
| smallest DAC span | 1.79 band steps | 1.41 band steps | 1.77 band steps |
| worst DAC step, 10 mismatch seeds | +0.15 LSB | +0.34 LSB | -0.12 LSB |
| 6.0 GHz at range, band, code | 1, 8, 58 | 3, 7, 71 | 0, 7, 45 |
| DAC LSB over the bands | 0.087-0.121% | 0.082-0.102% | 0.075-0.119% |

Runs: `signoff sim signoff/ilcm.toml ring --corner ss` and the same at tt and ff
(ring4_tt, ring4_ff), all on 5531648. Before the level shift ss gave a band overlap of -1.2% and a DAC span of 0.98
band steps (Design failures, "Four times the DAC current leaves too little DAC span at ss").

### Tuning grid in CI and the whole table

In CI the ring bench tunes every band at codes 0 and 127 and runs the middle code only at the bands that the 5.0,
6.0 and 7.0 GHz settings can use. A band's code for a target is first estimated on a straight line between its
ends. At tt the tuned middle code sits about 4.5 codes off that line, so every band within 16 codes of the best
one's distance from the middle is run. If a setting still falls on a band without its middle code, that band is
run in a second session. A band without its middle code gets a straight line in place of the quadratic. The
figures that depend only on the band ends (fmin_ghz, fmax_ghz, overlap_min_pct, dac_span_bands and the LSB and
band-step figures) are the same as on the whole grid, and so is every figure at a setting. Only
dac_dnl_nominal_lsb, the nominal step over every band, can move slightly. `make ring-table CORNER=tt` runs the
bench on the whole 16 x 3 grid and writes it to runs/ring_table_tt.md. The tuning plots should be made from that
run (`--run build/ring_table_tt/spec/ring/tt`).

Every operating point of the ring bench's decks fails both gmin stepping schemes before source stepping finds it.
The decks therefore set `.option gminsteps=0`, which goes to source stepping at once and takes about a fifth of
the time (1.7 s against 8.5 s at tt). The node voltages agree within 30 uV, and the bench's figures agree to five
or six digits. A detector zero can move by up to a few hundredths of a picosecond, inside the search's 0.1 ps
resolution, because its pulses land a few femtoseconds apart. The two settling runs go side by side with the
detector searches, and the start from zero takes its preset levels from a two-step copy of the run from the
operating point.

| ring bench time (minutes, CPU minutes) | tt | ss | ff |
|---|---|---|---|
| whole grid, gmin stepping, settling after the detector | 34.6, 39.5 | 28.3, 27.8 | 32.9, 32.6 |
| CI grid, source stepping, settling beside the detector | 13.2, 19.1 | 12.3, 17.1 | 13.0, 19.0 |
| tuning runs, CI grid | 48 | 42 | 43 |

Runs: `signoff sim signoff/ilcm.toml ring --corner tt` and the same at ss and ff, on 14fd92f (ss and ff with one
detector worker) and on 5d5f22f, each beside other benches on a loaded machine. The tt run on the CI grid came from
5d5f22f before the 16-code margin, so it ran the middle code at all ten bands that reach a target. About 7 of the CPU minutes are the two settling runs, whose
windows are fixed, and 3 more are the 27 phase-transfer runs.

### Starver bias

The DAC's current itune flows into Nbias (160 fins, l = 80 nm), a diode whose drain sits below its gate. Its gate
voltage vbd reaches the NMOS starvers (vbn) through 1 kOhm with 250 fF to ground. Nmirror (28 fins) copies vbn into
the PMOS diode Npbias (72 fins), whose voltage reaches the PMOS starvers (vbpf) through 1 kOhm with 250 fF to the
supply. ibias feeds idac's reference line with 120 uA.

Nshift (512 fins) runs from vbd down to itune and carries about a twentieth of itune, which Ncopy takes from a
quarter of Npbias's current. At about 70 times Nbias's current density it sits deep in weak inversion, so itune
sits 0.17-0.22 V below vbd. The DAC's output is then no longer at the starvers' gate voltage, and its sources and
steering switches keep their headroom at ss, where the 6 GHz range carries more than a milliamp. The drop is an NMOS
gate voltage, so it follows Nbias's threshold over the corners. It is largest at ff, where Nbias still keeps
0.13 V across it. From a start at zero vbd is at 0 V and Nshift is off, so Nstart (16 fins, gated by itune) lifts
vbd while the DAC charges itune above it. It is off once itune sits below vbd. A 100 kOhm resistor beside it
gives Newton a DC path between the two nets, without which an operating point of the bias alone failed at ff.
The levels below come from a
DAC-only deck (ibias, idac, the ring's bias and the gates of five starver pairs) at each corner's 6 GHz range.

| DAC-only deck | tt, range 1 | ss, range 3 | ff, range 0 |
|---|---|---|---|
| itune over the codes | 490-651 uA | 748-1291 uA | 341-426 uA |
| vbd less itune | 0.20-0.21 V | 0.17-0.18 V | 0.21-0.22 V |
| vdd less itune | 0.52-0.50 V | 0.39-0.32 V | 0.60 V |
| upper half of the DAC against its lower half | 0.985 | 0.964 | 0.985 |
| itune 10 ns after a step from 32 to 96 | -0.004% | -0.005% | +0.003% |

With Nbias's drain on its gate, vdd less itune fell to about 0.12 V at the top codes of ss range 3, the upper half
of the DAC added only 0.75 of the lower half's current, and the ring bench at ss gave a band overlap of -1.2% and a
DAC span of 0.98 band steps (Design failures, "Four times the DAC current leaves too little DAC span at ss").

With its drain lower, Nbias needs a little more gate voltage for the same current, and at the 112 fins it had
before, the ring ran faster at every code. At ss that moved the 6 GHz setting to range 2, whose DAC share is only
0.45, and the DAC span fell to 0.88 band steps. At ss the ring runs near its unstarved speed at 6 GHz, where its
frequency rises only about as the 0.2 power of its current, so it needs the share of range 3. At 160 fins the
middle band of range 3 runs 5.97 GHz at ss (Design failures, "A level shift under the bias diode moved ss to
range 2"). At tt the 6 GHz range is now range 1 instead of range 0.

The gates used to sit behind 80 kOhm (8 MHz). Once the ring swung, the starvers' gate leakage and the ripple that
the diodes rectify moved them by about a millivolt, and the ring sped up for over 100 ns (0.7% at ff, 5% at ss from
zero) against an injection that holds about 0.1%. Behind about 2 kOhm the same currents move the gates by
microvolts, and the bench prints the drop across each resistor at the operating point (vbn_drop_uv, vbpf_drop_uv)
and the level shift (itune_below_vbd_mv).
The RC still sits near 600 MHz, which keeps the 6 GHz ripple off the gates.

A DAC step must also settle the two nodes that the DAC loads with its own large sources. The gate line iref
carries the gates of every source (about 5 pF at range 2) and is held by the reference diode's 1/gm. The step kicks
it by 1-2 mV through the gate-drain capacitance of the switched sources, whose drains move between the dump and
itune, and of every source that stays on, whose drain moves with itune. The itune node carries the drains of the
sources that are on and is held by Nbias's 1/gm. With a 30 uA reference the two recovered with time constants near
5.6 ns and 2-3.6 ns, so the ring took about 20 ns to settle after a step. Both nodes sit in weak inversion, where gm
follows the current and not the fins, so we run the reference line at four times the current on the same fins and
widened Nbias by four (it has since grown to 160 fins, above). Both nodes then have about four times the gm.
In the DAC-only deck itune was then within 0.07% of its final value 8 ns after a 32 to 96 step at range 0 and
0.01% at range 2 (it was 2.1% and 3.6%). The steering switches have twice their old fins for the larger current,
and with them the same step read +0.01% at range 0.

The three switched base segments used to be only steered. At range 3, where all three are off, they then dumped
1.5 mA at ss and their gates doubled the load on iref, whose recovery set the DAC step there (itune was 0.055% low
10 ns after the step in the first version of the level shift). They are now also off at their gates, through 16-fin
transmission gates to iref, and the same step reads -0.005%. Gates of 1 fin, as the diode segments have, left a
10 ns tail at range 0, where every segment is on. A range change now swings a segment's gate between the supply
and iref. The controller waits 36 reference cycles after one, and that transient has not been simulated yet.

The DAC, its reference and the ring's bias draw 0.66 mW at the 6 GHz setting at tt (range 1, code 58), against
0.46 mW in the DAC at four times the current with the old diode at range 0, and 1.15 mW at ss against 1.75 mW,
which the gated base segments save (DAC-only deck, supply less the converter's bias). At ff it is 0.49 mW
against 0.48 mW. The tt figure rose because range 1 carries more itune for the same ring current.

The higher current density also suits noise and matching, since the sources' gm/I falls. Cascoded sources would
isolate both nodes, but they needed about 0.24 V, which did not fit at ss before the level shift, and a dump held
at itune's level removes only about half of the kick (Design failures, "A dump at itune's level leaves half the
kick, and cascodes do not fit at ss").

The bias noise above the injection-locked bandwidth (13-20 MHz, from the ring bench's secant beta, which reads below
the slope at the null) reaches the ring, and no filter pole can be put below
about 100 MHz if a DAC step is to settle to 0.05% in 10 ns. Every bias device stays at l = 80 nm for flicker, and
the four times larger Nbias and reference carry four times the current, which lowers the relative noise of both.
Nshift's noise moves itune and not vbd, because Nbias's current is set by itune and Ncopy. Ncopy's current noise
adds to itune's in Nbias, at about a twentieth of the current, which we estimate at 5% more noise power at most.
The jitter this adds is left to the budget bench.

A chain that mirrored itune up four and eight times into larger diodes settled alike in scratch decks, but it drew
0.9-1.9 mW more and adds the noise of two more mirror stages, so the gates stay on the diodes.

### Starver bias settling

The ring bench measures how long the ring takes to come within 0.05% of its final frequency, with injection off,
at the 6 GHz setting of its own tuning. The frequency is read over groups of 4 periods, and the final value is
the mean over the last 36 periods of the window. Each window is a fixed number of ring periods, so every run has
a fixed number of time steps.

| run | start | window |
|---|---|---|
| settle_op | from the operating point, ring kicked | 96 periods (16 ns) |
| settle_step | DAC 32 codes down at the end of the op run | 144 periods of the lower code (25 ns) |
| settle_zero | from zero (uic), with the supplies and the nodes of the bias generator and the DAC preset | 360 periods (60 ns) |

A figure is the time after the start from which the ring stays inside the tolerance. A run counts as settled
(settle_op_within, settle_step_within, settle_zero_within = 1) only if the ring is inside the tolerance at the
window's end and its tail moves by less than 0.05% in 100 ns. Otherwise the figure is the window's length, which
is then a lower bound, and the flag is 0. settle_ns is the worst of the three and settle_within the worst flag.
With uic only the nodes with a linear capacitor keep their preset, so the bias generator's filter holds its level
while the ring's own starver gates start at 0 V. Rows of the project's own hold settle_op_ns and settle_step_ns to
10 ns and settle_zero_ns to 20 ns.

| ring bench, settling | tt | ss | ff |
|---|---|---|---|
| from the operating point, inside 0.05% after | 3.22 ns | 2.54 ns | 2.55 ns |
| its tail's drift | +0.146% in 100 ns | +0.136% in 100 ns | +0.166% in 100 ns |
| settle_op_ns | 16.0 ns, not settled | 16.0 ns, not settled | 16.0 ns, not settled |
| settle_step_ns (32 codes down) | 4.56 ns | 5.17 ns | 2.54 ns |
| settle_zero_ns | 60.0 ns, not settled | 60.0 ns, not settled | 60.0 ns, not settled |
| its tail's drift | -0.57% in 100 ns | -0.12% in 100 ns | -1.66% in 100 ns |
| leakage drop on vbn, vbpf at tt | 0.48 uV, 0.50 uV | | |
| ring bench time | 23.3 minutes | 16.5 minutes | 23.4 minutes |

Runs: `signoff sim signoff/ilcm.toml ring --corner tt`, and the same at ss and ff
(ring_ss, ring_ff), on 78e45b9 (tt on a835952, whose ring bench is the same).

A DAC step settles well inside its 10 ns at every corner. From the operating point the ring is inside the tolerance
after about 3 ns, but its tail still moves 0.14-0.17% in 100 ns, so the run does not count as settled. The DAC
step that follows in the same run shows a tail drift of 0.013% in 100 ns or less, so the slow part dies out within
the 16 ns window. Its cause is not found yet. The bank's off plates, which reach ground through 1 MOhm, are the
first suspect. From zero the bias generator restarts around a preset iref, and the ring is still drifting when
the 60 ns window ends (Design failures, "The start from zero is held by the bias generator and the DAC").

On the 80 kOhm gates that this bias replaced no run settled inside its window. From the operating point the tail
moved +0.75% to +1.79% in 100 ns, and from zero the ring ran at 3.5-4.5 GHz when the window ended (ring bench on
9119936, scratch runs). The loop bench then needed a 150 ns settling run before its runs on transistors. On
this bias it starts every run from the core's operating point, and at a corner where the core finds none (ss) from
the end state of one 32 ns free run from zero.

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
- sync_lor and sync_lor_parity carry the loss-of-reference flag and its parity bit, and sync_lor_ack carries the
  acknowledgement, which returns the parity of the flag it answers.

Both Gray counts are registered straight from their own flops, so a sample taken mid-change reads one neighbour
or the other and never a third value. A single toggle would not do, because a divider edge that keeps landing in
the synchroniser's aperture resolves at random. Such an edge can still fall on either side of a window's ends, so
a 64-cycle window with the ring on N reads 63 to 65. The 10-bit window count holds the fastest ring the search can
reach (3.6 divider periods a reference cycle) over a 256-cycle window with 10% to spare.

### Start-up

Reset leaves range code 2 (the base current), band 8, DAC 64 and injection off. RESET lasts one cycle and goes to
BAND, or to TRACK when strapped.

Every window that follows a code change waits for the ring to settle first. The model bench measures the ring's
frequency after a DAC step settling with a time constant of 48 ns at tt and 38 ns at ff (the starver RC behind the
bias mirrors), 10 to 12 reference cycles, and the parameter SETTLE_TAU = 12 covers both. The wait depends on the
window that follows:

| change | next window | wait (reference cycles) |
|---|---|---|
| range (reset, a restart, the range decision) | count | 3 tau = 36 |
| band, or a DAC jump before a count | count | 2 tau = 24 |
| DAC move of S codes | rotation | tau x (ln(S) + 1), S rounded up to a power of two: 12, 20, 28, 36, 45, 53, 61 and 70 for S up to 1, 2, 4, ... 128 |
| none | any | 0 |

A count window of 128 or 256 cycles averages the tail of the change, so a short wait does. Halving the current
leaves 50% x e^-3 at the start of the next count, which is 0.2% averaged over its 128 cycles, below one count. A
32-cycle rotation window averages far less. A wait of tau x (ln(S) + 1) leaves 0.37 code at the window's start and
a mean error near 1/8 code over the window, whatever the step, which the last two decisions need. A decision that
did not move the DAC gets no wait. The settling at ss is not measured on the present ring yet, because the model
bench stops there. With its resistors and capacitors both 20% high it may reach 60 ns, where the same waits leave
about a fifth of a code of mean error.

BAND first picks the current range from one 64-cycle count of divider periods at band 8 and DAC 64. A ring on N
gives 64. Range codes 0 to 3 give 0.5, 0.75, 1.0 and 1.25 times the base current, and the count is split at their
geometric means, so more than 104 selects code 0, more than 73 code 1, 58 or more code 2 and less than 58 code 3.
One count of 64 is 1.6%, well inside the 25 to 50% between range steps. Four binary decisions on the band follow at
DAC 96, each a 128-cycle count. Higher band codes are slower, so a count above 128 keeps the trial bit. The search
ends on the slowest band that is still fast at DAC 96, which puts the target at most one band step (about 69 codes
at tt) below 96, near the middle of the DAC.

FINE counts 256 cycles at DAC 32 and again at DAC 96. The two counts give the divider periods per 64 codes, and a
16-cycle serial divide interpolates the code that would give 256. For example, counts of 250 and 264 (14 periods per
64 codes, about 0.085% a code) give 32 + 6 x 64 / 14, rounded down to code 59. The rotation search then runs from
that code, still with injection off. As the ring's phase at the sample advances, the pair (bb, rot) steps through
00, 10, 11 and 01, so over a 32-cycle window a fast ring's rotation counts up and a slow one's counts down. Each
decision moves the DAC against the rotation by 8, 4, 2 and 1 code, which reaches 15 codes either side of the
start. A ring more than 1/(2N) off the target turns the rotation backwards, so every step is kept within 1/(4N) of
the frequency, which leaves a factor of two to the alias. The first step is cut to 4, 2 or 1 whenever step x slope x
N would pass 64 x 256 / 4, with the slope in divider periods per 64 codes from the two counts. The slope is kept
through a band step, so the second search obeys the same bound. The start is within one count of 256 cycles, so
the first step is also cut to the smallest whose reach of 2 x step - 1 codes covers two such counts (128 / slope
codes), the rule the recount after a band step uses. At 0.09% a code and N = 24 the first step is 8, and at 0.13% a
code (ff) it is 4. At N = 28 and 0.12% a code a step of 8 would move the ring 0.96%, past 1/(4N) = 0.89%, so the
search starts at 4.

After the step of one code, one more 32-cycle decision tells on which side of the code the target lies. A ring that
shows no rotation there is within about a third of an LSB and stays. Otherwise the DAC alternates every cycle
between the code and its neighbour on that side, the ring's settling averages the two into a half code, and a
128-cycle decision there picks the nearer code. The window is long because 32 cycles see no rotation within a third
of an LSB at ff. A code at a DAC end skips the half-code decision and goes to the next band. This matters because
the injection on the present ring holds little more than half an LSB: the model bench's ff fit corrects at most 2.7
ps a cycle early and 3.0 ps late, against 4.7 ps of drift for an LSB of 0.117%. Over 81 cold starts each on the tt
and ff fits with the ring scaled 0.8 to 1.2, the result lay -0.57 to +0.47 LSB from the target.

An interpolated start within 12 codes of either DAC end counts as an end at once, before any rotation search,
because the search would only walk to the same end (in one listed start-up case it ran 290 cycles to get there). So
does a result of the search's last decision within 12 codes of an end. The band then steps once toward the target
(up at the low end, down at the high end) and the DAC moves by 69 codes (one band step at tt) to the same
frequency in the new band. We keep a 128-cycle recount there, with the same interpolation and the slope already
measured, because a band step is 55 to 110 codes across the graded bank and the fixed 69 alone can miss by more than
a search reaches. The recount puts the start within one count, which is 128 / slope codes (9 at tt), so the second
search starts with the smallest step whose reach of 2 x step - 1 codes covers that, 8 at tt and 4 at the ff low
bands. If the second result is also at an end, whichever result has more room on the DAC is kept, except that an
interpolated start is never taken back, since it was not searched.

One band step is allowed per calibration, in either direction, where the architecture (How the loop works) allows
one in each direction. The band search leaves the target below DAC 96 in the chosen band and above it in the next slower band, so after one step
the target cannot lie at the same end again. A step the other way would only return to the band already searched,
whose result is kept anyway, and it would add another 1.4 us to the start.

INJECT (in FLL-only mode FINE goes to FLL instead) first waits with injection off for the right moment to turn it
on. The measured phase transfer has a second stable point about a third of a period early of the lower crossing
(-0.33 of a period at tt, -0.35 at ff), where rot = 0, and a ring that FINE left within a fraction of a code of the
target drifts too slowly to leave it once captured there. Injection therefore starts only when the pair shows the
ring in the sixth of a period just early of the null (rot = 1, bb = 0) or crossing the null with rot = 1 on both
decisions. Both lie inside the lower crossing's pull-in range, -0.24 to +0.24 of a period on the ff fit. A ring that
shows neither within 32 cycles is moved one code further from FINE's code (one code slower at FINE's code itself) so
that it drifts into view, and gets its code back as injection starts. A second window of 128 cycles at the nudged
code ends the wait in any case. The nudge goes away from FINE's code because a retry (below) already sits one code
off it, and a nudge back would leave the ring near the target, where it drifts slowest.

After a 16-cycle capture wait INJECT needs a 64-cycle window with rot = 1 on every cycle and 63 to 65 divider
periods. Tracking runs from the moment injection comes on, as it does in TRACK, so that a code a few tenths of an
LSB off has been taken up by the time the window counts its decisions. The window therefore also serves as the first
lock window. When it also has 16 to 48 late decisions and the accumulator off the rails, lock rises as TRACK is
entered, which saves 64 cycles. Otherwise TRACK's own windows decide.

A cycle of the window with rot = 0 means the ring slipped or was captured away from the lower crossing, so
injection goes off and the alignment wait starts again. The slip shows which way the ring ran: rot falls with
bb = 1 past the late edge of the rot window and with bb = 0 past the early one. FINE's code is the nearer one, but
the phase transfer can hold less than half an LSB on one side (1.95 ps late against 3.9 ps an LSB on the tt fit),
so each retry starts one code from FINE's toward the target. The alignment only looks at the pair once the retry's
settling wait of one time constant is over, because until then the ring still runs at the code that slipped and
could slip again at once. Three such retries are free. A fourth such capture, or a window off N, is a failed
attempt. The first failed attempt restarts BAND, and the second sets cal_fail and parks the controller in FAIL with
injection off until a restart.

#### Reset-to-lock budget

The budget below follows from the RTL's constants (FRACTION_BITS = 8, SETTLE_TAU = 12) at tt, where the first
rotation step is 8, with the longest wait wherever a wait depends on the codes. One reference cycle is 4 ns.

| state | what takes the time | cycles | us | worst case, cycles |
|---|---|---|---|---|
| RESET | reset synchroniser and one cycle | 3 | 0.01 | 3 |
| BAND | range count 36 + 64, band search (36 + 128) + 3 x (24 + 128) | 720 | 2.88 | 720 |
| FINE | counts 2 x (24 + 256), divide 17, rotation search 70 + 5 x 32 + 36 + 28 + 20 + 12 + 12 + 128, last move 12 | 1,055 | 4.22 | 1,224 with a band step from the interpolated start, 1,690 with an end that only the search finds |
| INJECT | alignment 0 to 32 + 128, capture 16, check window 64 | 80 to 240 | 0.32 to 0.96 | 996 with three retries of up to 64 + 12 + 160 + 16 |
| TRACK | first lock window, none when INJECT's window was balanced | 0 to 64 | 0 to 0.26 | 64 |
| total | | 1,858 to 2,082 | 7.43 to 8.33 | 3,473 (13.89 us) |

The worst-case column adds every extra at once: an end that only the search finds (a band step, 24 cycles of
settling, a 128-cycle recount, the divide and a second search, 635 cycles), and three retries that each lose the
whole check window and wait out both alignment windows. The sum is over the specification's 10 us, so the budget
is not closed by arithmetic, and it stays on the pending list. The whole alignment is rare, because after a retry
the ring sits one code off FINE's and the nudge moves it a second code away, so it drifts through a period in 20 to
60 cycles. An interpolated start inside the end margin costs only 169 cycles, since no search runs in the first
band.

The measured starts are well inside the limit. On the model (tb/tb_logic.sv's cold starts at the tt, ss and ff fits
and N = 20, 24 and 28) reset to lock takes 6.52 to 7.61 us, and over the 162 scaled cold starts of tb/tb_scale.sv
the longest takes 7.73 us at tt and 7.77 us at ff (two starts needed a retry, none a band step). On the behavioural
ring of tb/tb_start.sv the nominal start takes 1,700 cycles (6.80 us), a band step with three captures forced on the
last cycle of the check window 2,246 cycles (8.98 us), and the longest of the bench's 17 sweep points 2,384 cycles
(9.54 us, at 0.900 of N f_ref). With +sweep (201 points from 0.750 to 1.150) the longest is 2,400 cycles (9.60 us,
at 1.124, a band step and three forced captures) and the shortest 2,022. Runs: `bash tb/run_logic.sh`,
`bash tb/run_scale.sh`, `bash tb/run_start.sh` and `vvp -N tb_start.vvp +sweep` on 6cbac31 (a scratch run, not kept).

Against the earlier controller (1,866 cycles nominal, 10.86 us for the band step with three forced captures and
11.77 us for the sweep's longest on the same bench), the band step from the interpolated start saves the first
search, the 64-cycle range count 64 cycles, the 32-cycle first alignment window up to 96, and the balance check in
INJECT's window 64. Each retry also finds the null sooner with the nudge away from FINE's code.

### Tracking and lock

The accumulator (7 + F bits, F = FRACTION_BITS = 8) is loaded with the DAC code when INJECT turns injection on,
and tracking runs from then on through INJECT's check window into TRACK. Every late
decision (bb = 1) adds the gain and every early one subtracts it. The accumulator saturates at 0 and at 127.0
rather than 127 + 255/256, so the dither never carries past the top code. The gain register resets to 2^F / 128
(2/256 LSB a decision) and clips writes at floor(0.079 x 2^F), which is 20 at F = 8. A first-order sigma-delta
adds the fraction bits into a residue every cycle and puts the carry on the DAC, so the DAC alternates between two
neighbouring codes and its mean equals the accumulator. An accumulator held at 64.355, for example, drives code 65
on about 36% of cycles.

Lock is judged on 64-cycle windows. A window is good when it has 16 to 48 late decisions, rot = 1 on every cycle,
63 to 65 divider periods, and the accumulator off the rails for at least one cycle. The balance bounds are wide
because a 2-LSB frequency step reads 45 to 48 late decisions while tracking catches up. lock rises at the end of a
good window, falls at the second bad window in a row, and falls at once on a slip (rot = 0) or a lost reference. A
ring on a neighbouring harmonic reads 61 to 62 or 66 to 67 periods at N = 28, and further out at smaller N, so it
never shows lock.

A frequency step larger than the injection holds makes the ring slip, and that is a relock, not a restart. A 2-LSB
step drifts 5.4 to 9.4 ps a cycle on the present fits, against an early-side peak of 3.4 ps at tt and 2.7 ps at ff,
and at 2/256 the accumulator needs 256 cycles to follow it, so the ring leaves the rot window within a few cycles.
On the first cycle of a slip lock drops and the accumulator moves one LSB toward the slip, down when bb = 0 (the
ring ran out early, so it is fast) and up when bb = 1. Injection then stays off and the accumulator holds until the
pair shows the ring near the null again, by the same test that INJECT's alignment uses, and tracking goes on from
there. We hold injection off because a slipping ring can be captured at the phase transfer's second stable point
(below), where rot = 0 and bb keeps one sign. In a first version that kept injection on, the ff fit's +2-LSB step
was held there for about 57 cycles, the early decisions walked the accumulator almost one more LSB down, and the
ring then slipped the other way.

The wait with injection off is bounded like INJECT's alignment. Injection returns when the pair shows the ring
crossing the null (rot = 1 with bb changing). Unlike INJECT, the wait does not accept the early sixth of the period
on entry, because a slow ring enters it at its early edge, where the pulse can push it on to the second stable point
and slip it early, and the kick of that slip then goes the wrong way. The wait runs in 32-cycle windows, and after
each window in which the pair has not shown the null the accumulator moves half an LSB. A window that saw the ring
rotate moves it against the rotation (down for a fast ring, whose pair counts up), and that nudge is kept, because
it corrects the frequency that the kick left. A window with no rotation means the ring is within a few hundredths of
an LSB of N f_ref, so it would take hundreds of cycles to drift into view. Its nudge goes the shorter way round to
the null as bb shows (down while the ring sits early, up while late), every later window of the same wait does the
same, and the accumulator returns to the kept value when injection comes back. After four nudges the fifth window
turns injection on anyway, so the wait lasts at most 160 cycles. With injection off a fall of rot is rotation rather
than a slip, so neither it nor a window with rot low counts toward the slip limit. In an earlier version every wait
window with rot low counted as a slip, and a kick that left a few hundredths of an LSB made three of them and
restarted BAND. A 2-LSB step typically takes one or two slips, each worth one LSB, and the window that follows the
last one brings lock back. On the present fits the relock sweep (1.0 to 2.5 LSB up and down at N = 20, 24 and 28)
relocks in 97 to 361 cycles.

An unstrapped TRACK restarts BAND on three slips within 256 cycles, on a window off N, and on a window with the
accumulator at a rail throughout. A slip counts on its first cycle with injection on, and a window with injection on
and rot = 0 on every cycle counts as one more, so that a ring held away from the lower crossing restarts within four
windows of the end of the relock wait rather than sitting there with lock low. Sixteen unbalanced windows in a row
count as a failed attempt, as in INJECT, and so does a sixth slip without eight good windows in a row since INJECT.
A pulse that does not pull the ring leaves the tracking loop alone to hold it, and it does, for one to five good
windows between slips, so only lock held for eight windows clears that count. A restart is not a failed attempt, but
the controller counts them, and the third restart without eight good windows in a row since the last one sets
cal_fail and parks in FAIL with injection off. Without that bound a ring with a dead DAC that still falls inside the
lock range would go round INJECT, TRACK, a rail and BAND for ever with lock and cal_fail both low. Eight good
windows in a row clear both counts, and INJECT's check window no longer clears them. While injection is off for a
lost reference the accumulator holds.

FLL-only mode (MODE = 1) runs BAND and FINE as above, then counts 256-cycle windows with injection off. A count of
257 moves the DAC down one code, 255 moves it up and 256 leaves it. Any other count restarts BAND, and so does a
window with the DAC at either rail, because a count resolves only 1/256. A ring that has drifted to code 0 while
still 0.30% fast reads 256 or 257 and would otherwise sit there off frequency with no flag. Both kinds of restart
are counted as in TRACK, and a window of exactly 256 off the rails clears the count, so the third restart without
one sets cal_fail. A dead divider, which reads no period, and a ring that no code brings within 2% of N f_ref
(261 or 251 a window) therefore end in FAIL after three passes through BAND, 24 us on the tt fit. In an earlier
version a count off N restarted BAND without counting, and such a ring went round BAND and FINE with no flag.
lock stays low in this mode.

### Loss of reference

lor_div is set in the divider domain after eight divider periods with no change in the reference count. Eight
leaves room for the fastest ring, whose divider gives up to 3.6 periods a reference cycle. The flag stays set
until the reference is moving again and the reference domain has acknowledged it. When the reference returns, the
reference domain sees the synchronised flag (lor_ref), clears its injection and lock flops, holds every code and
window, and only then sends the acknowledgement back. With the divider near the reference rate the handshake
takes about nine reference cycles from the first returning edge.

Each new flag flips a parity bit that crosses beside it, and the acknowledgement is the parity of the last flag
that the reference domain has seen. The divider domain clears the flag only on an acknowledgement of its own
parity. Before this, the acknowledgement was the level of lor_ref, and a second dropout that stopped the reference
within a cycle or two of the first flag clearing froze that level high, so the second flag cleared at once on the
return on the first flag's acknowledgement. A silence that starts again before the flag has cleared keeps the flag
and its parity, since the reference domain has held injection and lock low since it saw it.

inj_en and lock are the reference-domain flops gated by lor_div. The gate ends injection and lock without a
reference edge, which matters because there may be none, but it can never start them, since both flops are
already low when lor_div clears. When lor_ref falls the controller restarts BAND from every state except RESET,
FAIL and a strapped TRACK, and clears the failure and restart counts. FAIL stays where it is, with cal_fail set.
Its cause was found with the reference running, so a dropout does not cure it, and a host that polls STATUS must
still see the flag after a short dropout. cal_fail clears only on a write of RESTART, N, MODE or STRENGTH.

Any write of N, MODE or STRENGTH, or a 1 written to RESTART, returns to RESET from every state. A value of N
outside 20 to 28 is refused and sets err.

### Straps

strap_track, strap_range, strap_band, strap_dac and strap_fraction let the transistor loop deck start in TRACK
with given codes, the accumulator's fraction bits and injection on, because that deck is far shorter than a
calibration. They are tied off in the product
(strap_track = 0). They are read without a synchroniser in RESET, and strap_track also in TRACK, so they must be
static. A strapped TRACK never leaves on its own. Slips, windows off N and the reference's return only affect
lock. A slip there moves no LSB and leaves injection on, so the transistor deck and the model's strapped step runs
see the tracking loop alone.

Before strap entry rst_n, the five strap inputs and bus_we must be held at known levels (and bus_addr and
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
| 0x3 | GAIN | [4:0] at F = 8 | 2 | Tracking gain in 1/256 LSB a decision. Writes above 20 read back as 20. |
| 0x4 | PRESET | [3:0] band, [10:4] DAC, [12:11] range, [15] override | 8, 64, 2, 0 | With override set, the preset codes replace the codes and the accumulator on every cycle in every state. |
| 0x5 | RESTART | [0] | 0 | Writing 1 restarts and clears err. Reads 0. |
| 0x6 | STATUS | [3:0] state, [4] lock, [5] lor, [6] cal_fail, [7] err, [9:8] range, [15:12] band | 0x8200 | Read only. lock reads the lock pin, after the lor gate, and lor is lor_ref. |
| 0x7 | DAC | [6:0] | 64 | DAC code, read only. |
| 0x8 | ACC_LOW | [15:0] | 0x4000 | Accumulator bits 15 to 0, with the integer part at [14:8]. |
| 0x9 | ACC_HIGH | [15:0] | 0 | Accumulator bits above 15, zero at F = 8. |
| 0xA | COUNT | [9:0] | 0 | Divider periods in the last complete window. |

GAIN and the accumulator words scale with FRACTION_BITS, which elaboration accepts from 6 to 16. At ten fraction
bits, for example, the gain resets to 8/1024 and clips at 80.

### States

| code | state | injection | what it does | leaves for |
|---|---|---|---|---|
| 0 | RESET | off | loads the reset codes or the straps, one cycle | BAND, or TRACK when strapped |
| 1 | BAND | off | range count, four band decisions | FINE |
| 2 | FINE | off | two counts, interpolation, rotation search, one band step at a DAC end | INJECT, or FLL in FLL-only mode |
| 3 | INJECT | off, then on | alignment wait, capture wait and check window with tracking, up to three retries | TRACK (locked when the window balanced), or BAND or FAIL on a failed attempt |
| 4 | TRACK | on, off after a slip until the null or for at most 160 cycles | accumulator, sigma-delta, lock windows, one LSB toward a slip, half-LSB nudges while waiting | BAND on three slips within 256 cycles, a count off N or a rail (FAIL on the third without eight good windows in a row between), and BAND or FAIL after 16 unbalanced windows or six slips without eight good windows in a row |
| 5 | FLL | off | counter loop on the DAC | BAND on a count off by more than one or a window at a rail, both counted (FAIL on the third with no window on N between) |
| 6 | FAIL | off | cal_fail set, codes held | RESET on a write of RESTART, N, MODE or STRENGTH |

### Verification

tb/tb_track.sv drives the controller in TRACK and in its unstrapped exits with a behavioural phase model and a
scheduled divider clock. Its slip cases force one cycle of rot = 0 with bb set either way and check that lock and
injection drop, that the accumulator moves exactly one LSB plus one gain step toward the slip, and that lock
returns. Three slips 131 cycles apart stay in TRACK, a fourth 42 cycles later restarts BAND, and rot held low keeps
injection off for the whole 160-cycle relock wait and then restarts BAND within four windows. tb/run_track.sh first
elaborates the controller at 5, 6, 16 and 17 fraction bits through tb/tb_fraction.sv, and 5 and 17 must stop with
the width message. tb/tb_reset.sv runs an unstrapped and a strapped controller through reset, an unstrapped
start-up, a stopped divider, a stopped reference and a reset in mid-run, and counts unknown output bits on every
edge of both clocks.

tb/tb_start.sv runs whole calibrations on a behavioural ring. Its frequency is a base times the range current (0.5
to 1.25), a band factor with steps graded from 5% at band 0 to 9% at band 15, and 1 + 0.085% x (DAC - 64). With
injection off, (bb, rot) follow the ring's phase at the sample through the four quadrants. With injection on and the
ring within 0.4% of N f_ref, the phase follows e[k+1] = (1 - beta) e[k] - d with beta = 0.3 and the divider runs on
N. An upper-crossing capture is forced on the last cycle of the check window, its costliest place. The bench sweeps
the ring from 0.75 to 1.15 of N f_ref with three such captures in every start, runs a target at a DAC end, a ring
whose DAC stops acting once injection is on (at gains 20/256 and 2/256), four upper-crossing captures in each of two
attempts, the reference's return in BAND, FINE, INJECT, TRACK, FLL and FAIL, and compares the STATUS lock bit with
the lock pin on every edge of both clocks. Over all its starts it also checks that injection never comes back on
within a retry's settling wait.

tb/tb_scale.sv closes the controller around the loop model (below) and makes 81 cold starts at N = 24 on each of
the committed tt and ff fits, with the ring's frequency scaled from 0.8 to 1.2 of its fit and the starting phase
stepped by an eighth of a period. Every start must lock within 10 us. The ss fit is left out because it is still
the first ring's, which cannot reach most of that span.

| bench | command | result |
|---|---|---|
| TRACK | `bash tb/run_track.sh` | 83 passed, 0 failed, and fraction widths 4 passed, 0 failed |
| reset | `bash tb/run_reset.sh` | unknown_outputs = 0 over 17,096 sampled edges |
| start-up | `bash tb/run_start.sh` | 16 passed, 0 failed, no listed miss |
| ring scales | `bash tb/run_scale.sh` | 0 failures in 81 starts at tt (longest 7.99 us) and 81 at ff (7.82 us) |
| logic (model) | `bash tb/run_logic.sh` | failures = 0 in 76 cases, no listed miss (Loop model, below) |

These are model and behavioural figures from the runs on c66a360. The INJECT check window off N has no case yet.
Yosys maps the module to 4,268 generic cells, 370 of them flip-flops, with no latch, and `check -assert` passes
(`yosys -p "read_slang rtl/ilcm_ctrl.sv; synth -top ilcm_ctrl; check -assert; stat"`).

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
| F_band, 16 cubics | free-running frequency at every band: codes 0, 64 and 127 at range 2, code 0 at range 0, code 127 at range 3, each read one period after an operating-point start and scaled to the settled ring (below) |
| I(range, code), 4 x 128 | the operating point of the DAC's switched sources at each range |
| PTC(e), strengths 1, 3 and 7 | the phase transfer at the 6.0 GHz setting, nine phases wrapped onto one period |
| settling | period-by-period frequency after a 64-code DAC step |
| sampler offset | zero |
| sample skew | sampler A's zero, searched as the ring bench searches it (on its deck, with the pulse present, at strength 7) at the model's own 6.0 GHz setting, from the null of the phase transfer just measured there, which is the ring bench's null |

Every parameter comes from runs that the model bench makes itself at that corner, and none from a table that an
earlier run left in the project. The bench's log lists these inputs with the decks that made them, and it prints the
null and the zero against it as model_null_ps and model_detector_zero_ps. Its phase transfer is the ring bench's,
against a free run with no sample clock, so the model's null is the ring bench's null and its transfer counts the
sample clock's pull as injection.

The bench starts its decks by source stepping alone, as the ring bench does, and a deck that fails so runs once
more with gmin stepping. At ff one tuning session needs that. The phase transfer at strength 7 and the zero search
from its null run in one worker, while the settling run, the check and the weaker transfers run in the other, and
the Icarus runs after the fit go two at a time. At tt the bench took 11.1 minutes and 17.0 CPU minutes against 18.5
and 27.7 before, with the fit's figures the same to five digits, each run beside a second model bench (`signoff sim
signoff/ilcm.toml model --corner tt` on bad14bd and on 2212824). The fit takes all but half a minute of it.

The tuning points are read one period after an operating-point start, while the starver bias is still settling.
Four long runs at range 2, code 64 (bands 0, 5, 10 and 15) read the ring both that early and after 4 ns, and each
band is scaled by that ratio, interpolated between the four. On the level-shifted bias the settled ring runs
0.18-1.26% slower than the early reading at tt, 0.14-1.85% at ss and 0.18-0.81% at ff (model bench, CI run of
91c1c2c). The
random walk is an estimate until the budget bench measures the ring's phase noise. It linearises the bang-bang
detector, so track_bw_mhz is a small-signal figure.

The parameters are written to a text file, one entry a line, which the model reads through +model_parameters; it
stops on a garbled line or an incomplete table. A strength without its own table scales the nearest measured one
below it. The model leaves out every noise source except a seeded random walk of the ring's phase, which only the tracking-bandwidth runs turn on, and it leaves out the ring's amplitude and supply, any change of the phase
transfer with band, range or frequency (it is measured near 6.0 GHz only), sampler offset and metastability, and
the divider's delay.

| figure | definition |
|---|---|
| lock_time_us | reset to lock at N = 24 in ILCM mode, the worst of eight starting phases over one ring period |
| track_bw_mhz | 1/(2 pi tau), tau the time for the mean accumulator response to make 63% of its move after a 0.1-LSB step of the free-running frequency, over 128 seeded runs (half up, half down) with a random phase walk of 0.75 ps rms a reference period on, at strength 7 |
| track_bw_half_lsb_mhz | the same without noise for a 0.5-LSB step, the wider of both signs, and no figure when the ring slips |
| track_relock_2lsb_us | time until lock is held again after a 2-LSB step without noise, the slower sign |

At the reset gain of 2/256 the model bench reads 1.75 MHz at tt and 1.72 MHz at ss, 1.08 and 0.98 MHz for the
0.5-LSB step, and reset to lock in 7.61 and 7.84 us (model bench at tt on bf4d4b1 and at ss on 2455b11). At half
the estimated noise the small-signal figure rises to 1.94 and 2.07 MHz, because the detector's linearised gain
falls as the noise grows. At 4/256 the small-signal figure was 3.16 MHz at tt, 2.94 at ss and 3.09 at
ff, over the specification's 2.5 MHz, which is why the gain came down. The strapped 2-LSB steps hold lock again
after 4.07 and 10.98 us at tt and 3.04 and 3.81 us at ss. A strapped slip moves no LSB, so these runs only slew, and the down step slips 139
times on the way. The unstrapped controller moves one LSB a slip and relocks the same steps within 345 cycles in the
logic testbench (below). At ff the model bench reads 1.82 MHz, 1.01 MHz for the 0.5-LSB step and reset to lock in
7.60 us, and its strapped down step is still slipping at the end of the run (model bench at ff on a568e76).

With sampler A's zero searched by the bench itself, on the centred sample NAND, it reads as below (model, the
clean-clone CI of de5d290, with the other benches beside it). Before, the zero came from the ring bench's committed
table, +3.28 ps at tt (model bench at tt on 2212824: 1.75 MHz, 7.61 us).

| figure | tt | ss | ff |
|---|---|---|---|
| model_detector_zero_ps (zero minus the ring bench's null) | +0.62 | -1.66 | +2.10 |
| model_null_ps (the ring bench's null) | +0.26 | +0.04 | -0.92 |
| setting (range, band, code) | 2, 9, 14 | 2, 4, 17 | 2, 14, 68 |
| track_bw_mhz | 1.81 | 1.76 | 1.88 |
| track_bw_half_lsb_mhz | 0.98 | 1.01 | 0.95 |
| lock_time_us | 7.36 | 7.84 | 7.59 |
| track_relock_2lsb_us | 6.63 | 5.35 | none, lock not held again |
| bench_minutes (CPU minutes) | 20.0 (18.3) | 20.4 (19.2) | 22.7 (22.2) |

make logic-fits runs the model bench at the three corners on a clean checkout and writes each fit into
tests/cases/model_*.txt under a first line that names the command and the commit. It is run again whenever a block
that the fits describe changes. The committed fits come from `make logic-fits` on bd8ee4c, the centred sample NAND,
and all 76 cases of the logic testbench pass on them with no listed miss (`bash tb/run_logic.sh` on 718b51e).

tools/ilcm/model_step.py repeats the loop bench's step runs on the model. It straps the logic into TRACK at the
transistor runs' preset codes with the model's ring settled there, writes the loop bench's tracking gain, runs 8
cycles from the model's null (the ring bench's kind), applies a +20 ps reference step for 12 cycles and then the step back. Both recoveries are timed with the loop bench's own
step_time_constant, and the loop bench prints model_err_pct from the worse sign.

The logic testbench (tb/tb_logic.sv) closes the real RTL around the model at the committed tt, ss and ff fits
(tests/cases/model_*.txt) and prints each case with its checks, then failures and cases. A strapped case starts the
model's ring settled at the strap codes (settle_codes), as the transistor deck starts from its preset voltages;
otherwise the ring would still be running off the reset codes for several time constants. A case that fails and
cannot be mended at once stays in as a listed miss in tb/logic_misses.txt, with its reason and figure. The script
prints it as a listed miss and leaves it out of failures, and any other FAIL counts. Every case passes on
c66a360, at the reset gain of 2/256, with no listed miss. The relock, FLL-only and loss-of-reference cases are
these:

| case | what it checks | result (model, c66a360) |
|---|---|---|
| step_2lsb_relock_tt, _ss, _ff | after a cold start at N = 24, a +2-LSB step of the free-running frequency and the step back each stay in TRACK and are locked again within 1000 cycles | tt 1 and 1 slips, locked again after 193 and 217 cycles; ss 1 and 0 slips, 129 and 345; ff 2 and 1 slips, 193 and 217 |
| relock_FIT_nN_SIZElsb | the same for steps of 1.0, 1.5, 2.0 and 2.5 LSB up and back, at N = 20, 24 and 28 on each fit (36 cases, 72 steps), each printing its cycles to relock | every step relocks in TRACK, in 161-361 cycles at tt, 169-297 at ss and 97-297 at ff; the longest is tt, N = 20, the 2.5-LSB step down |
| fll_dead_divider | FLL-only with the divider clock held low from before the mode write | cal_fail after 23.83 us and three passes through BAND, injection off |
| fll_ring_2pct_fast, _slow | FLL-only with the ring held 2% above or below N f_ref at every code | windows read 261 and 251, cal_fail after 23.98 us and three passes through BAND |
| start_6lsb_off | a cold start at N = 28 whose ring moves 6 LSB fast as FINE's 128-cycle half-code window begins; the controller's rotation sum must equal the bench's own count | both read +75 (the 7-bit sum read -53), locked after 15.25 us through a failed attempt and a new search |
| lor_two_dropouts | two 200 ns dropouts with 1 to 10 reference cycles between them; lor is set in each, the last flag clears only on an acknowledgement given after it was set, and the loop locks again | lor clears 4-5 edges after the second return with a fresh acknowledgement at every spacing, lock again after 7.47-7.60 us |
| fll_rail_restarts | in FLL-only mode a ring that keeps running 0.30% fast walks the DAC to code 0, the window there restarts BAND, and FLL returns on frequency | from code 82 to 0, then FLL again within 0.02% of N f_ref |
| retry_alignment_waits | a slip forced in INJECT's check window brings injection back only after the 12-cycle settling wait, and the start then locks | 13 cycles, locked 0.58 us later |
| cold_start_n28_largest_lsb | a cold start at N = 28 with the DAC's steps stretched so that the LSB near 7.0 GHz is the largest that any fit shows there inside the end margins (0.246%, ff fit), with every rotation step within 1/(4N) | locks in 6.89 us at an LSB of 0.233%, largest step 0.466% against 0.893% |

At the earlier reset gain of 4/256 the 2-LSB steps relocked in 153 to 217 cycles (6cbac31). The earlier controller
fails all of them (14 failed checks), and its slip restart sent the 2-LSB steps through BAND at every corner. Run:
`bash tb/run_logic.sh` and the same bench on the RTL of 874f0ed. On the RTL of 2212824, whose relock wait counted
its windows as slips, the same bench gives 18 failures: four relock cases at ss restart BAND (1.5 LSB at N = 20
and 24, 2.0 LSB at N = 24 and 28), the FLL-only cases go round BAND eight times in 60 us without cal_fail, the
6-LSB half window wraps, and dropouts 3, 4 and 5 cycles apart clear on a stale acknowledgement.

### Phase transfer and capture

The fitted phase transfer at strength 7 (moves in ps, positive pulls the crossing earlier) reads, on the present
ring's tt and ff fits and on the earlier ff fit taken before the injection segments were shrunk, as below. It is
measured as the ring bench measures it, so its nulls are the ring bench's kind:

| e / T | -0.5 | -0.25 | -0.125 | -0.0625 | 0 | 0.0625 | 0.125 | 0.25 |
|---|---|---|---|---|---|---|---|---|
| tt | -2.74 | -0.78 | -3.38 | -3.11 | -1.18 | +1.10 | +1.95 | -0.37 |
| ff | -3.23 | +0.19 | -2.73 | -2.60 | -0.27 | +2.55 | +2.96 | -0.26 |
| ff, larger segments | -3.26 | +2.33 | -4.69 | -4.28 | -0.41 | +5.02 | +7.19 | +1.67 |

Besides the lower crossing's null near e = 0 and the unstable point beyond +0.125 of a period, the ff transfer
crosses zero twice more between -0.5 and -0.125 of a period: an unstable point near -0.24 and a stable one near
-0.26 (near -0.23 and -0.35 with the larger segments, and near -0.23 and -0.33 on the tt fit of that ring). A pulse
train that starts there holds the ring about a quarter to a third of a period early, with rot = 0 throughout. That is
why INJECT aligns its start to the pair's decisions, and why a ring that FINE left almost exactly on frequency must
be nudged before it can be aligned. The table has only eight phases, so the extra zeros are placed by linear
interpolation, but their signs are measured.

The present injection holds little drift. At tt the null sits 5 ps late (the transfer is -1.18 ps at e = 0), the
early side corrects at most 3.38 ps a cycle and the late side 1.95 ps, against 3.9 ps for an LSB of 0.097%. At ff
the sides give 2.73 and 2.96 ps against 4.7 ps for an LSB of 0.118%. FINE's nearer code and the retry one code toward
the target are what keep every start inside that range.

The peak corrections also set what a frequency step the injection holds while tracking catches up. At the reset gain
of 2/256 the accumulator needs 256 cycles to follow a 2-LSB step, so the drift of 2 LSB, T_ref x 2 x LSB, must stay
near or under the peak on the side the step pushes toward. On the tt fit the model bench's setting is range 2, band
12, code 81 (LSB 0.097%, 7.8 ps for 2 LSB), and both steps slip (18 and 7 times). With the early and late moves
scaled 2.5 times (peaks of 8.4 and 4.9 ps) both steps hold and the bandwidth is 0.46-0.49 MHz. At ff the model
bench's setting is range 2, band 15, code 35, with an LSB of 0.165% (13.2 ps for 2 LSB), and the peaks need about
12.3 ps early and 10.4 ps late. At range 1, band 14, code 84 (0.118%), the setting that the controller's own
calibration picks for 6.0 GHz, 8.2 and 7.4 ps would do. Raising the tracking gain inside its limit (20/256) does not
make the step safe, because the DAC's step reaches the ring only through its 40-50 ns settling: at gain 20 the tt
steps still slip 26 and 32 times. These are model figures from scratch runs of model/tb_model.sv's track_step on the
committed fits with the transfer's moves scaled, made at the earlier reset gain of 4/256. Those runs are strapped, so a slip there moves no LSB. The
unstrapped controller relocks after such a slip, one LSB a slip (Tracking and lock, above).

## Closed loop on transistors

The loop bench runs the whole core (every block on transistors, kit inverters as code drivers) with the logic
co-simulated through d_cosim and Icarus and strapped into TRACK. It first picks the range, band and DAC code nearest
6.0 GHz from free runs of the core with injection held off. Where the whole core has an operating point (tt and ff)
every run starts from it, with the bias nodes and the ring's bias devices preset from a DC operating point of those
alone. At ss ngspice finds none, and the first run starts from zero.

On the level-shifted starver bias the ring is within 0.05% of its frequency about 3 ns after a start from the
operating point (Starver bias settling), so the free runs read the ring from 5 ns after the start, and runs L, B and
C start from the operating point too. At ss every run starts from the end state of one 32 ns free run from zero at
the guess codes, with the bias nodes moved by what the DC operating point moves between codes. On the 80 kOhm gates
before it the ring sped up for over 100 ns after a start, and the bench had to run the core free for 150 ns at the
preset codes first, about half of its time.

The code and fraction come from free runs at two adjacent codes. The fraction is the share of
the LSB that puts the ring's free frequency on N f_ref, in 1/256, and it is strapped into the accumulator's fraction
bits with the code (strap_fraction), so the ring starts within 0.1 LSB of N f_ref (preset_offset_lsb). Every
transistor run tracks at the logic's reset gain of 2/256 and writes no gain. At 16/256 a latency of about 7 cycles
in the starver bias let the bang-bang loop swing about 0.44 LSB, which the injection held some 8 ps past the
detector's zero. The swing scales with the gain, so it is about 0.05 LSB at 2/256.

A 40-cycle run A on transistors takes about half an hour on its own, so the bench makes the split run. Run A, from
a 30 ps late start at the preset codes and fraction, runs on the model, and the transistor runs start where the
loop settles:

| run | on | cycles | gives |
|---|---|---|---|
| A | model fitted at the corner | 40 from +30 ps | model_held_cycles, model_lock_cycle, model_mean_err_ps |
| L | transistors | 10 from sampler A's zero | held_cycles, held_mean_ps, held_from_zero_ps, spur_dbc, power_mw, pulse_correction_ps |
| B | transistors | 3 at the zero, then 8 after a +20 ps step | tau_step_pos_ns, beta_pos |
| C | transistors | 3 at the zero, then 8 after a -20 ps step | tau_step_neg_ns, beta_neg |

A bang-bang loop settles where its detector's decisions balance, which is sampler A's zero z and not the injection
null. A run started at the loop bench's null with the ring on N f_ref is pulled back toward it by every pulse, and in
ten cycles it reads about a quarter of z. The bench therefore finds z itself on the whole core, at the preset codes
with the pulse present. It uses the null runs' deck with one reference edge a run and reads bb once sampler A's latch
has regenerated, with the ring bench's search (ends at the null -T/8 and +T/8, then halving to under 0.1 ps), from
the loop bench's own null. It prints zero_ps (z minus the loop bench's null, as e) and zero_runs.

At z the pulse pulls the ring by PTC(z) every cycle, read on the null runs' own phase transfer. The ring's drift a
cycle is d = T_ref (f_free - N f_ref) / f_free, and e[k+1] = e[k] - PTC(e) - d stays at z when d = -PTC(z). The bench
turns that drift into a free frequency and then, on the settled free runs' Hz per code, into the code and fraction
that it straps (held_pull_ps, held_dac, held_fraction_256). Runs L, B and C start with the ring's error at z and that
fraction, so the steps start from the settled point. Run L prints held_mean_ps, its mean error against the loop
bench's null over ten cycles, and held_from_zero_ps, that mean less z, which the project's own row holds within 0.5
ps (held_from_zero, as the absolute value).

The phase error is |z|, against the loop bench's null, plus the worst |offset| of the zero over 30 fixed mismatch
seeds of the samplers, the pulse path and the ring, on the ring bench's deck at the preset codes (phase_err_ps,
zero_offset_worst_ps, zero_seeds). The sampler-only offset run is no longer part of the loop bench. Until the zero's
mismatch run is in the bench, phase_err_ps is not printed and the phase_error row fails as not measured.

On the level-shifted bias the split run took 17.5, 16.5 and 16.6 minutes at tt, ss and ff, run beside other
benches (loop bench on 7072563). doc/lock_transient.png shows the four runs of an earlier tt run on the 80 kOhm
gates.

With the runs started at the zero, the split run reads as below (schematic, model where named). tt comes from
`signoff sim signoff/ilcm.toml loop --corner tt --out build/loop_tt` on f66ab58, run from a clone under a path with
capitals, and ss and ff from the same command with ss and ff on b2916aa and fe42b6c (the same bench), each with
three ngspice runs at a time beside other benches.

| figure | tt | ss | ff |
|---|---|---|---|
| preset range, band, DAC, fraction | 2, 10, 55, 142/256 | 2, 6, 115, 247/256 | 2, 13, 28, 81/256 |
| null_ps (the loop bench's null) | -0.37 | -1.83 | -0.78 |
| zero_ps against the loop bench's null (zero_runs) | +4.50 (11) | +3.61 (11) | +4.63 (11) |
| held_pull_ps, held DAC and fraction | 1.91, 55 and 42/256 | 1.23, 115 and 108/256 | 1.93, 28 and 12/256 |
| held_cycles | 10 | 10 | 10 |
| held_mean_ps (against the loop bench's null), held_from_zero_ps | 4.66, +0.16 | 3.40, -0.21 | 3.36, -1.27 |
| spur_dbc | -43.2 | -45.9 | -45.2 |
| power_mw | 2.35 | 2.11 | 2.72 |
| tau_step_pos_ns, tau_step_neg_ns | 12.77, 10.53 | 13.10, 10.09 | 11.24, 14.35 |
| beta_pos, beta_neg | 0.35, 0.18 | 0.14, 0.31 | 0.25, 0.18 |
| tau_model_pos_ns, tau_model_neg_ns (model) | 16.78, 13.69 | 18.78, 12.39 | 18.85, 11.04 |
| model_err_pct | 31.4 | 43.4 | 67.7 |
| bench time, minutes | 21.6 (its own log) | 20.9 (35.6 CPU) | 18.6 (35.5 CPU) |

The zero on the whole core sits +4.50, +3.61 and +4.63 ps after the loop bench's null at tt, ss and ff, where the
ring bench's deck put it +3.28 to +3.71, +2.45 to +2.53 and +3.54 to +4.16 ps after the ring bench's null, so the
two sets are not on the same footing. At tt and ff |z| alone is over the 4 ps that the
phase error allows before any offset is added, and at ss it leaves 0.39 ps for the offset. Run L holds all ten
cycles at every corner and its mean lies 0.16 and 0.21 ps from z at tt and ss, but 1.27 ps early at ff.

The first-order dither swings the error from 2.7 to 6.0 ps at tt (codes 55 and 56) and from 1.1 to 7.9 ps at ss
(codes 115 and 116), and ten cycles hold about one period of that swing, so the mean against z depends on where the
window falls in it. At ff the ring walks from +4.69 to +3.55 ps over the first eight cycles at code 28, so the drift
and the pull balance about 1.1 ps before z there, and the one cycle at code 29 in the window then takes the error to
-2.0 ps. One LSB at ff is 10.7 MHz, 7.1 ps a cycle. A read of bb in run L's waveform shows the second cause. At ff
sampler A reads late in each of the first nine cycles, down to +3.55 ps, so in the running loop it balances at least
1.1 ps before the zero of the single-edge search, while at ss it flips between +3.22 and +3.66 ps, around the
searched +3.61 ps. The held_from_zero row is missed at ff. The pulls of the first pulse after
a step (beta_pos, beta_neg) differ by up to two to one, and which of them is the larger changes between corners,
because the cycles before the step still move with the dither.

At the reset gain of 2/256, with the runs started at the loop bench's null, the split run read as below (loop bench
on bf4d4b1 at tt and on 2455b11 at ss and ff). The mean error of those runs is left out, because it was read at that
null.

| figure | tt | ss | ff |
|---|---|---|---|
| held_cycles | 10 | 10 | 10 |
| spur_dbc | -47.4 | -43.7 | -41.6 |
| power_mw | 2.35 | 2.11 | 2.73 |
| tau_step_pos_ns, tau_step_neg_ns | 13.45, 10.16 | 12.34, 12.42 | 25.23, 7.68 |
| tau_model_pos_ns, tau_model_neg_ns | 16.78, 13.69 | 18.78, 12.39 | 18.85, 11.04 |
| model_err_pct | 34.8 | 52.2 | 43.8 |
| bench time, minutes | 27.2 | 22.5 | 20.8 |

Run L shows the count of N ring periods in each reference cycle and the error inside 10 ps, and beta_pos and beta_neg
show that the first pulse after each step corrects with the right sign. The model section prints its own first pulls
beside them as beta_model_pos and beta_model_neg. At tt on f988d15 they read 0.244 and 0.136 against 0.153 and 0.315
on transistors, because the DAC's dither swings a cycle out of phase between the two (Design failures, "The model's
steps against the transistors', second attempt"). The model repeats runs B and C as two runs of its own at the preset
codes and fraction, started at the model's null (the ring bench's kind), and model_err_pct compares the time
constants. The bench locates its own injection null first with a short phase transfer at the preset codes, then the
zero against it, and aligns the reference on the zero. Five fast reference edges before the first regular one take
the logic out of reset and load the straps, and the logic's reset lets go just before them.

The model is fitted in the same bench at that corner, from block runs at the preset range and band only: the band's
tuning at five points, the DAC's current at every range, the ring's settling after a DAC step and the phase transfer
at strength 7, with sampler A's zero searched from that transfer's null (the ring bench's null) as the model bench
searches it. The other
bands are the fitted one moved by the nominal 6% band step, so that the table the model
reads is whole, and the strapped runs never leave their band. The fitted curves are then scaled to the settled
core's own free runs at the preset codes (model_tuning_scale), because the ring bench reads its tuning just after the
operating point. Sampler A's clock and latch nodes are named once in tools/ilcm/bench_loop.py, and the sample instant
and the zero's decisions are read from them.

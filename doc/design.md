# bodkin-ilcm design

bodkin-ilcm multiplies a 250 MHz reference by N = 20 to 28 to a 5.0-7.0 GHz differential clock. A three-stage
current-starved ring is pulled into phase once per reference cycle by a short NMOS between two of its nodes, a
Toh-McNeill resistor interpolator turns the ring into a differential pair, and a slow digital loop keeps the ring's
free-running frequency on N times the reference so that the injection has nothing left to correct. Everything is
ASAP7 LVT at 0.7 V, pre-layout. Figures below are from the schematic at tt unless marked, and name their run.

## Signal path

```
ref_in -> refbuf -> injpulse --g0..g2--> NMOS p1-p3 (1x, 2x, 4x) in the ring
                      | samp ----------> sampler A (p3 vs p1) -> bb  -> ilcm_ctrl
                      |                  sampler B (p2 vs p1) -> rot -> ilcm_ctrl
                      |                  balance sampler (clock held low; loads p2 and p3)
ibias -> RC low-pass -> idac --itune--> ring (3 starved stages, 15-step graded bank) -> p1 p2 p3, vdc
p1 p2 p3 vdc -> s2d: R1..R4 interpolator -> PMOS pair -> CMOS buffers -> outp, outn (20 fF each); div_in
div_in -> divider (four TSPC 2/3 cells, N = 16 + p) -> div -> ilcm_ctrl (second clock domain)
ilcm_ctrl -> band[3:0], dac[6:0], inj_en, str[2:0], p[3:0] -> one kit inverter a bit -> core
```

## Injection and the detector

Stage 1 of the ring takes p3 and drives p1. Once per reference cycle a 25 ps pulse turns on an NMOS between them.
p1 and p3 cross twice per ring period. We lock at the lower crossing (p1 rising, p3 falling, near 0.17 V), where the
NMOS has about 0.5 V of gate drive. At the upper crossing the nodes sit near 0.5 V and the device is almost off, so
the correction there is under 0.06 ps at full strength (ring bench PTC at +-83 ps). The measured phase transfer at
full strength has a stable null at the lower crossing with a slope of 0.27 on the early side and 0.38 on the late
side (beta = 0.325, injection-locked bandwidth 15.6 MHz), and an unstable null about 30 ps early. The early capture
range is therefore about 30 ps, and the late side captures up to about half a period.

The phase error e is the time of the lower p1-p3 crossing minus the sample instant. A late ring has e > 0 and a
fast ring drifts early. Sampler A compares p3 (its + input) with p1 at the pulse centre, so bb = 1 means late and
the DAC steps up. Sampler B compares p2 with p1. At the lower crossing p2 is high, so rot = 1 marks the intended
crossing and rot = 0 the other one. p1 carries the - inputs of both samplers, so a third sampler, held in reset,
puts one more input on p2 and p3 and every ring node sees the same sampler load. The samplers have PMOS input
pairs (64 fins) because an NMOS pair is nearly off at 0.17 V. Their clock, samp, is a 120 ps pulse that starts 17 ps
(the aperture) before the pulse centre. A clock that followed the reference kept the tails on for 2 ns, and the
conducting input pairs then slowed the ring by 1.8% for half of every reference period. With the short pulse the
ring's phase wanders 1.1 ps within a reference period with injection held off, and the balance sampler, whose
clock is tied low, matches the others for 97% of the cycle. The sample instant falls 0.02-0.19 ps before the pulse
centre, and the 30-seed offset sigma is 4.70 mV, worst 12.6 mV (sampler offset run, tt).

Because the samplers decide during the pulse, the loop bench reports the phase error as the ring would show it
without the pulse: the crossing is extrapolated from the four free-running crossings before the pulse.

## Tuning

The ring's starving current comes from idac, a PMOS base current plus a 7-bit binary DAC, fed by ibias. ibias is a
self-biased source whose resistor is an NMOS in triode, so its current is set by devices. A 400 kOhm, 1 pF
low-pass (about 0.4 MHz) sits between its core and the output mirrors. Each ring node has a 26 fF fixed load and a
bank of 15 thermometer elements graded by 1.06 (6.3 fF first), switched at the bottom plate and decoded inside the
ring from band[3:0] by our own devices. Higher band codes add capacitance, and higher DAC codes add current.

| figure (ring bench, tt) | value |
|---|---|
| band 15, code 0 | 3.50 GHz |
| band 0, code 127 | 9.13 GHz |
| band steps | 5.2% to 6.2% |
| DAC span | 1.85 band steps (smallest) |
| smallest band overlap | 47.6% |
| DAC LSB | 0.080-0.089% |
| 6.0 GHz | band 7, code 57, 5.31 MHz a code |

## Logic

ilcm_ctrl runs on the reference clock. In TRACK an accumulator of 7 + 8 bits adds the gain (at most 20/256 LSB) for
each bb = 1 and subtracts it for each bb = 0, saturating at the code ends. A first-order sigma-delta on the eight
fraction bits dithers the DAC by one LSB, so the mean code equals the accumulator. Lock is declared at the end of a
64-cycle window with 20 to 44 late decisions, rot = 1 throughout and 63 to 65 divider periods, so that a ring on
the wrong harmonic (N - 1 or N + 1 reads 61-62 or 66-67) never shows lock. Any rot = 0 clears it. The divider
periods and the reference cross their domains as Gray counts, because a single toggle with its edge in the
synchroniser's aperture resolves at random. While injection is off the accumulator holds. Straps start the
logic in TRACK with given band and DAC codes and injection on. In this build only RESET, strap entry and TRACK
work. BAND, FINE, INJECT and FLL are named and hold the codes. Any write of N, mode or strength restarts from
RESET. Loss of reference counts four divider periods without a reference edge and turns injection off.

## Closed loop on transistors

The loop bench runs the whole core (every block on transistors, kit inverters as code drivers) with the logic
co-simulated through d_cosim and Icarus. It first picks the band and DAC code nearest 6.0 GHz from free runs of the
core with injection held off, then aligns the reference so that the first pulse meets the ring 30 ps late. One
transient then holds run A (40 reference cycles), a +20 ps reference step (12 cycles) and a -20 ps step
(12 cycles). Five fast reference edges at the start take the logic out of reset. The core has no DC operating
point that ngspice finds, so the run starts from zero with the bias low-pass preset to its own DC level.

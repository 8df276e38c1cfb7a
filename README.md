# bodkin-ilcm

bodkin-ilcm is an injection-locked clock multiplier for the core clock of a many-core accelerator. It takes a
250 MHz reference to a 5.0-7.0 GHz differential clock (N = 20 to 28, 6.0 GHz nominal) on ASAP7 LVT FinFETs at
0.7 V, pre-layout. A three-stage current-starved ring is pulled into phase once per reference cycle by a short NMOS
between two of its nodes. A Toh-McNeill interpolating resistor network turns the single-ended ring into a
differential pair with constant common mode, and a slow digital loop keeps the ring's free-running frequency at
N times the reference.

```
ref_in -> refbuf -> injpulse --g0..g2--> NMOS p1-p3 (1x, 2x, 4x) in the ring
                      | sampb ---------> sampler A (p3 vs p1) -> bb  -> ilcm_ctrl
                      |                  sampler B (p2 vs p1) -> rot -> ilcm_ctrl
ibias (PTAT) -> RC low-pass -> idac (range, DAC) --itune--> ring (3 starved stages, graded bank) -> p1 p2 p3, vdc
p1 p2 p3 vdc -> s2d: R1..R4 interpolator -> PMOS pair -> CMOS buffers -> outp, outn (20 fF each)
s2d div_in -> divider (four TSPC 2/3 cells, N = 16 + p) -> div -> ilcm_ctrl
ilcm_ctrl -> range[1:0], band[3:0], dac[6:0], inj_en, str[2:0], p[3:0] -> kit inverters -> core
```

The design is described in doc/design.md, and the review findings with the test that covers each are in
doc/design_review.rst. Design failures met on the way are in doc/failures.md.

## Results

Every figure below comes from one whole `bash .ci/run` on a clean clone, the run recorded in runs/ci-times.md, as the
benches printed it at each corner. The table is generated from that run's logs by tools/results_table.py. "schematic" means ngspice on the
hand-written netlists, with estimated wire loads (0.15 fF a net) and junction areas from fin counts. "void" marks a
run that stopped, whose figures signoff discards. "no bench" marks a row whose bench is not built. No figure here
comes from a layout, and no random jitter has been estimated yet. The model rows come from the model fitted at
that corner.

<!-- RESULTS BEGIN -->
| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low | <= 5 GHz | 3.196 | 2.969 | 3.981 | schematic |
| range_high | >= 7 GHz | 11.2 | 7.808 | 14.34 | schematic |
| band_overlap | >= 20 % | 32.06 | 42.59 | 40.05 | schematic |
| dac_span | >= 1.2 band steps | 1.418 | 1.675 | 1.581 | schematic |
| dac_monotonic | >= -0.5 LSB | 0.1103 | 0.3134 | -0.1439 | schematic |
| duty_low | >= 47 % | void (bench stopped) | void (bench stopped) | void (bench stopped) | schematic |
| duty_high | <= 53 % | void (bench stopped) | void (bench stopped) | void (bench stopped) | schematic |
| divider_counts | <= 0 periods | 0 | 0 | 0 | schematic |
| ilo_bandwidth | <= 25 MHz | 14.92 | 7.829 | 30.85 (missed) | schematic |
| reset_to_lock | <= 10 us | 6.792 | void (bench stopped) | no value | model |
| tracking_bandwidth | <= 2.5 MHz | no value | void (bench stopped) | no value | model |
| lock_typical | >= 10 reference cycles | void (0 printed before the bench stopped) |  |  | schematic |
| lock | >= 10 reference cycles | void (0 printed before the bench stopped) | void (bench stopped) | 0 (missed) | schematic |
| phase_error | <= 4 ps | void (4.496 printed before the bench stopped) | void (bench stopped) | 1.442 | schematic |
| reference_spur | <= -30 dBc | void (bench stopped) | void (bench stopped) | -35.02 | schematic |
| power | <= 12 mW | void (bench stopped) |  |  | schematic |
| model_agreement | <= 20 % | void (bench stopped) | void (bench stopped) | 94.62 (missed) | model and schematic |
| random_jitter | <= 3 ps | no bench |  |  | estimate |
| random_jitter_7g (stretch) | <= 2.5 ps | no bench |  |  | estimate |
| supply_jitter (stretch) | <= 8 ps | no bench | no bench | no bench | schematic |
| logic_failures | <= 0 failures | 13 (missed) |  |  | model |
| logic_cases | >= 6 cases | 30 |  |  | model |
| reset_known | <= 0 outputs | 0 |  |  | RTL |
| flow_routed | <= 0 violations | no bench |  |  | layout |
| flow_setup | >= 0 ps | no bench |  |  | layout |
| flow_hold | >= 0 ps | no bench |  |  | layout |
<!-- RESULTS END -->

The run took 68.8 minutes and ended with faults PASS (the divider slip and the logic slip were both caught) and every
failing row on signoff/pending. The ring now reaches 5.0-7.0 GHz with margin at every corner: its coarse range,
lighter nodes and regraded bank give 3.20-11.20 GHz at tt, 2.97-7.81 at ss and 3.98-14.34 at ff, with at least 32%
band overlap, 1.42 band steps of DAC span and a worst DAC step of -0.14 LSB over 10 mismatch seeds. The divider
counts right to 1.1 times each corner's fastest ring (12.4, 8.6 and 15.9 GHz). The logic passes its reset test and
runs 30 cases around the model, 13 checks of which fail.

The closed loop does not lock on this ring at any corner. At tt the preset search reads the ring before the new
starver low-pass has settled, so the loop starts about 0.25% fast and slips every 12-14 cycles
(doc/lock_transient.png); the loop bench then stops on a spectrum with no carrier, which voids lock_typical and
power at tt, both met on the first ring (37 cycles held, 1.79 mW). The injection is over its bandwidth limit at ff
(30.9 MHz), the converter's 30-seed duty spread is wider than 47-53%, and the model locks at tt (6.79 us) but not
from every starting phase at ff. doc/failures.md has each of these with its cause, and signoff/pending has the next
step for each.

## Using it

| command | what it does |
|---|---|
| `make loop` (CORNER=tt by default) | closed loop on transistors with the logic co-simulated: preset codes, a 150 ns free run that settles the ring's bias at them, then from its end state run A (40 reference cycles from a 30 ps phase error), and beside it a run that starts at the null and takes +20 ps and -20 ps reference steps; the model repeats the steps |
| `make blocks CORNER=ss` | bias, ring, converter and divider benches at one corner |
| `make model CORNER=tt` | the logic testbench around the real-number model, then the model bench: fits the model to block runs at that corner and prints reset to lock and tracking bandwidth |
| `make loop-behavioural` | the loop with a behavioural ring and sampler around the real logic, 2000 cycles |
| `make rtl-test` | the logic's TRACK, start-up and reset testbenches in Icarus and the d_cosim smoke test |
| `make unit-test` | the measurement tests (pytest) |
| `make crossings` | each block's short bench at slow-cold, fast-hot at low supply and passives against transistors; writes runs/crossings.md (outside CI) |
| `make plots` | tuning curves and the lock transient from the last `make test` |
| `make test` | all of CI: unit tests, logic tests, `signoff run signoff/ilcm.toml` whole, then the pending list |

`make budget`, `make wires2x`, `make flow` and `make datasheet` are not built yet and say so.

## Tools

The project needs these on the PATH: `signoff` (the project's sign-off command), ngspice 45 with the ASAP7
BSIM-CMG OSDI model under $PDK_ROOT, Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng for d_cosim), Yosys
with read_slang, and Python 3 with venv. `make venv` installs numpy, matplotlib and pytest at the versions pinned in
requirements.txt. `.ci/run` installs the rest of what it uses and runs `make test`.

signoff judges every row of the specification in signoff/ilcm.limits.toml, a locked copy that is never edited, at
the tt, ss and ff corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block (ring, ibias, idac, refbuf, injpulse, sampler, s2d, tspc23) and the parents divider.sp and core.sp |
| rtl/ | ilcm_ctrl.sv, the controller |
| model/ | the real-number loop model and the testbench that times its figures |
| tools/ | characterise.py (every block bench through signoff), the measurement module, plot and report scripts |
| benches/ | the behavioural loop deck and the d_cosim wrapper |
| tb/ | the logic testbenches: TRACK, start-up, reset and the testbench around the model |
| tests/ | pytest tests, with the inputs they write and the model's committed fits in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design description, review table, failures, plots |
| runs/ | CI times and the crossings |

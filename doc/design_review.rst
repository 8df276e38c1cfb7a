Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked
concrete cases through it and reported only faults they could show. A second set of cases came later from a
reading of the plan and the specification with no simulation. Every finding is listed here with the test or run
that covers it. "Not built" means the covering test comes with a later part and its row stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A pull-down injection corrects only one way. At 6 GHz with a 50 ps pulse a fall up to 33 ps early gets
       no correction, and the mean error reaches 4.2 ps.
     - high
     - The NMOS shorts p1 to p3, the input and output of one stage, so the correction acts both ways and its null
       is the pulse centre.
     - Ring bench PTC over +-T/2 with a slope printed for each side; loop runs B and C (steps of both signs).
   * - O2
     - Counting divider edges over M cycles resolves 1/M. Landing within half a lock range of +-0.3% needs
       M >= 345 a decision, and the sequence takes 10.2 us.
     - high
     - Sampler B (p2 against p1). With injection off the rotation of the two decisions gives the sign of the
       frequency error at 0.04% in 32 cycles.
     - Sampler B is built and loaded in the core. The rotation search is not built (start-up states); the
       model's lock-time run and the logic bench's start-up cases come with the model.
   * - O3
     - A DAC span of 1.25 band steps leaves no overlap margin. At ss the bank grows with cscale and the overlap
       falls to about 4%.
     - medium
     - DAC span of at least 1.5 steps at tt, a graded bank, spurs summed in amplitude.
     - band_overlap and dac_span in the ring bench (tt now, every corner later).
   * - O4
     - The loop run could not start in tracking. The path from reset is longer than a 40-cycle run.
     - high
     - Strap inputs start the logic in TRACK with given codes, picked from the ring's transistor tuning near
       N f_ref at that corner. Phase steps are separate runs.
     - Loop run A (lock_typical, lock) and runs B and C.
   * - O5
     - The drift term had the wrong sign. A ring 0.1% fast at N = 24 brings the edge 4 ps early each cycle.
     - medium
     - e[k+1] = e[k] - PTC(e[k]) - d.
     - The tracking direction cases in tb/tb_track.sv (a fast ring reads early and the DAC goes down). The
       model test with a known fast ring comes with the model.
   * - L1
     - Start-up counters are too coarse for 10 us. A target near a band edge lands in a band that cannot reach
       it.
     - high
     - As O2, with 128-cycle BAND windows, a band step and a second FINE when FINE ends at a DAC end.
     - Not built: reset_to_lock at every corner and the logic bench's band-edge case.
   * - L2
     - A bang-bang accumulator balances decisions, not the mean error. A limit cycle holds the mean at
       0.9-1.6 ps.
     - high
     - A first-order sigma-delta from the accumulator's fraction bits dithers the DAC LSB. The mean is taken over
       at least 25 settled cycles.
     - The sigma-delta mean case in tb/tb_track.sv; phase_error in loop run A. The 10,000-cycle model run is
       not built.
   * - L3
     - Seven bits cannot give both span and LSB over a binary bank.
     - medium
     - A graded bank with equal-ratio steps, and the sigma-delta of L2.
     - dac_span, dac_monotonic and the LSB of every band in the ring bench.
   * - L4
     - Nothing left TRACK or FLL after a change. Writing N = 25 while tracking at 24 left lock low forever.
     - high
     - Any write of N, mode or strength restarts from RESET. A slip or lost lock restarts BAND. Two failed INJECT
       attempts set cal_fail.
     - The restart on a write is in the logic now. The logic bench cases (change of N, mode both ways, FLL
       saturation, near-miss calibration) are not built.
   * - L5
     - The range allocation assumed transistor-speed scaling. At ff the gate capacitance rises and band 0 tops
       out at 6.86 GHz.
     - medium
     - Cover 3.7-9.0 GHz at tt and measure the ring at every corner and crossing before sizing the bank.
     - range_low and range_high (tt now). The corners and crossings are not closed yet.
   * - B1
     - Bank, DAC span and LSB contradict each other over a binary bank.
     - high
     - As O3 and L3.
     - As O3 and L3.
   * - B2
     - The jitter budget left out noise on the tuning current, which alone reaches 2.7-3.6 ps.
     - high
     - An RC low-pass on the tuning bias with its corner at 1 MHz or below, light starving, and a budget line of
       its own.
     - The low-pass is in ibias. random_jitter with noise by source is not built.
   * - B3
     - Phase-error and spur budgets did not add up. The two spur terms are one tone.
     - high
     - As L2, with spurs in amplitude and the new allocation.
     - phase_error and reference_spur in loop run A.
   * - B4
     - The counter search cannot land inside the lock range.
     - high
     - As O2.
     - As O2.
   * - B5
     - CI overran 120 minutes.
     - high
     - Separate short benches, DAC steps from one .dc, PTC at 3 x 9 points, 30 seeds in CI.
     - The CI time of each bench in runs/ci-times.md.

Second review
-------------

These cases came from a reading of the plan and the specification, with no simulation. Each was checked against
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
   * - S1
     - The short has two nulls per ring cycle, at the upper and the lower p1-p3 crossing. If the ring settles at
       the other one, sampler A reads a late ring as early and tracking drives it away.
     - high
     - We lock at the lower crossing, where the NMOS conducts, and sampler A takes p3 on its + input so that
       bb = 1 means late. The measured phase transfer shows no stable null at the upper crossing (under 0.06 ps
       of correction there at full strength). Lock needs rot = 1 on every cycle of its window. INJECT's check of
       rot and the model's sweep of the starting phase are not built.
     - Ring bench PTC (ptc_* figures); loop run A. Pending: the INJECT check and the phase sweep.
   * - S2
     - One count in 256 is 6 DAC LSB, and the counters fix the DAC's top bits for good. A code one count off
       leaves the ring 5 LSB slow, outside the injection's reach, and INJECT sets cal_fail on a good part.
     - high
     - Rule for FINE: the rotation search starts at the middle of the chosen quarter and its five decisions
       add or subtract 16, 8, 4, 2 and 1 LSB, so they can cross the quarter's edges.
     - Not built (FINE). Pending.
   * - S3
     - The binary DAC may not be monotonic under threshold mismatch, and dac_monotonic came from one nominal
       .dc.
     - medium
     - dac_monotonic is now the worst of the nominal .dc and a 30-seed mismatch run.
     - Ring bench (dac_dnl_min_lsb).
   * - S4
     - FINE accepts a code next to a DAC end. A 5 mV supply rise then moves the ring 11 LSB and it slips.
     - medium
     - Rule for FINE: the outer 12 codes at each end count as the end, so BAND steps to the neighbour. The loop
       bench picks its preset codes with the same 12-code margin.
     - Not built (FINE). Pending.
   * - S5
     - The phase error is measured from sampler A's own instant, which tracking balances. A skew between that
       instant and the injection null never enters the figure.
     - medium
     - The case holds. The loop bench now reports the standing correction of each pulse and, from beta measured on
       the first cycle of each step response, the ring's mean distance from the injection null. At tt each pulse
       moves the ring by -1.0 to -1.4 ps on average, which puts it 3.2 to 6.1 ps from the null (beta 0.32 and
       0.24 in two runs, so the single-cycle beta is a rough figure), while its error at the sample instant
       averages 0.06 to 1.1 ps. The reference spur is still -40.0 to -42.3 dBc. Trimming the sample instant onto
       the null is open.
     - Loop bench (pulse_correction_ps, null_err_ps, beta_loop): `signoff sim signoff/ilcm.toml loop --corner tt`
       and the clean-clone CI run. Pending: review_S5_null_skew.
   * - S6
     - Sampler A decides at the pulse centre, when the short has been on for 12.5 ps, so part of the error is
       already gone when it is sampled.
     - medium
     - The loop bench measures the error before injection: the crossing is extrapolated from the free-running
       crossings before each pulse. The circuit change (sample p2 against p3 a sixth of a period early) is not
       built; with tracking the mean error at the sampler goes to zero either way.
     - Loop bench: mean_err_ps (before the pulse, 0.06 ps at tt in the CI run) against mean_err_pulled_ps (the
       crossing as pulled, -1.39 ps). Pending: review_S6_early_sample.

Review of the changed plan
--------------------------

The plan as built (the lower crossing, the sampler senses, the balance sampler, the graded bank, TRACK only) was
reviewed again by a reviewer who had only the specification and the design description. The cases were worked by
hand and in a small behavioural model of the plan's own figures. No circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - R1
     - Only RESET, strap entry and TRACK work. Nothing starts from reset without straps, so reset_to_lock cannot
       run, and a write of N from 24 to 25 leaves the codes at 57 in a state that only holds them.
     - high
     - Not built: the start-up states come with the model.
     - Pending: reset_to_lock and the logic bench.
   * - R2
     - Lock never looks at the divider, and the sampled ring looks the same at N - 1, N and N + 1. Strapped to
       N = 25 with the 6.0 GHz codes, the ring locks to the 24th harmonic and lock is declared.
     - high
     - Lock also needs exactly 64 divider periods in its 64-cycle window, counted through a synchroniser.
     - tb/tb_track.sv cases with the divider at 24/25 and 26/25 of the reference.
   * - R3
     - One DAC code is 3.54 ps of drift a cycle. Near an integer the first-order dither swings the code over 2
       LSB and, in the reviewer's model, the error over 6.8 ps peak to peak, with a -28.4 dBc tone at a quarter of
       the reference that a spur figure taken only at k x 250 MHz does not see.
     - high
     - Open. The DAC span (1.85 band steps) could come down towards 1.25, or a finer DAC added. The loop bench
       measures spurs at k x 250 MHz only.
     - Pending: a long model run across one code step and a spur search below 125 MHz.
   * - R4
     - A gain of 20/256 LSB a decision gives a linearised tracking bandwidth of 4.5-13.5 MHz for 3-1 ps of
       detector noise, against 2.5 MHz.
     - medium
     - Open. tracking_bandwidth is measured on the model, which is not built. The gain register's limit will be
       set from that run.
     - Pending: tracking_bandwidth.
   * - R5
     - The 12-cycle windows after each 20 ps step are too short to settle (11.7 cycles to 0.5 ps on the early
       slope alone), so a point-by-point comparison with the model would be taken on an unfinished transient.
     - medium
     - The recovery is compared as the 1/e time, which falls well inside the window. Longer windows cost loop
       run time, and the comparison itself waits for the model.
     - Pending: model_agreement.
   * - R6
     - After a loss of reference, TRACK without injection is two integrators and a relay in one loop, and the
       error grows past half a period within 1.4 us.
     - medium
     - The accumulator now holds while injection is off. Re-entry through the start-up states is not built.
     - tb/tb_track.sv hold case. Pending: the logic bench's loss-of-reference case.
   * - R7
     - A self-biased source has a zero-current state, and power-up from zero is never simulated at ss, -40 C.
     - medium
     - ibias has a start-up leg (Nsu0 to Nsu3) that turns off once current flows. The power-up ramp at the
       crossings is not run.
     - Pending: the crossings run.
   * - R8
     - The accumulator could reach 127 + 255/256, and its carry would wrap the DAC to 0.
     - medium
     - Already handled: the accumulator saturates at 127.0.
     - tb/tb_track.sv saturation case.
   * - R9
     - ilo_bw was quoted from the mean of the two slopes (15.6 MHz). The steeper late slope gives 19.0 MHz.
     - low
     - ilo_bw_mhz is now taken from the steeper one-sided slope at full strength.
     - Ring bench (ilo_bw_mhz).

Review of the built design
--------------------------

Three independent passes read what was built (the netlists and benches with short single-block simulations, the
controller RTL with small scratch benches, and the measurement code with held-out synthetic signals), and one fresh
pass read the revised plan against the specification. No requirement was eased. Ids are C for circuits and
benches, F for the logic, M for measurements and P for the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - F1
     - Strapped in TRACK with the reference stopped, lock and lor were both high for 178 of 200 ns. lock was still
       high after the reference came back, because it came from a reference-clock flop that stops with its clock.
     - high
     - lock is the reference-domain flop gated by lor_div, the divider-domain flag, so it falls without a
       reference edge. The reference domain clears the flop as soon as it sees the synchronised flag, so lock
       returns only after a new good window.
     - tb/tb_track.sv: "lost reference clears lock and injection" and "no lock after the reference returns, BAND
       restarted".
   * - F2
     - Leaving TRACK needed lock first, so a TRACK that never locked never left. With the DAC pinned at 127, or a
       ring on the 24/25 harmonic with balanced decisions, the state stayed in TRACK with lock low for 20 windows.
     - high
     - An unstrapped TRACK restarts BAND at the end of a window with a count outside 63 to 65 or with the
       accumulator at a rail throughout. Sixteen unbalanced windows in a row are a failed attempt, which restarts
       BAND the first time and sets cal_fail the second.
     - tb/tb_track.sv: "a window off N restarts BAND at its end", "pinned DAC restarts BAND, not counted as a
       failure", "15 unbalanced windows stay in TRACK" and "16 unbalanced windows are a failed attempt".
   * - F3
     - A 2-LSB frequency step, the stimulus of tracking_bandwidth, reads 45 to 48 late decisions of 64 at every
       gain. One such window dropped lock and restarted BAND, which left injection off for about 5 us.
     - high
     - A window counts as balanced at 16 to 48 late decisions. lock falls after two bad windows in a row, and at
       once on a slip. An unstrapped TRACK restarts BAND only on a slip, a count off N or a whole window at a
       rail.
     - tb/tb_track.sv: "2-LSB step stays in TRACK and is locked after 20 windows" (at the reset gain of 4/256),
       "step to 24/25 of f_ref drops lock" and "unstrapped slip restarts BAND".
   * - F4
     - lor_div, decoded in the divider domain, was combined with the reference-domain state to make inj_en. When
       the reference returned, injection could restart at an arbitrary phase, a truncated pulse about once in 160
       returns.
     - medium
     - lor_div is a sticky flag set after eight silent divider periods. The reference domain sees it through
       sync_lor, clears its injection and lock flops, and then acknowledges through sync_lor_ack. lor_div clears
       only on the acknowledgement with the reference moving, so the gate on inj_en can end injection without a
       reference edge but never start it.
     - tb/tb_track.sv: "inj_en and lock rise only on reference edges (0 other rises)", "lost reference sets lor,
       stops injection, holds codes" and "reference return clears lor". The reset test (tb/tb_reset.sv) stops
       and restarts the reference in mid-run with no unknown output.
   * - F5
     - One unknown bb or rot left the accumulator, and the DAC 100 cycles later, unknown for good. Silicon never
       sees this, but the co-simulated deck's adc_bridge reports unknown between its thresholds.
     - low
     - The rule is stated in the controller's header and in the design description (Logic, Straps). bb and rot
       must be known from the first reference edge after reset release, and rst_n, the straps and bus_we before
       strap entry.
     - The reset test (tb/tb_reset.sv), which holds bb and rot unknown through reset, drives them from release
       and counts unknown output bits on every edge of both clocks. tb/tb_track.sv: "no unknown output after reset
       (0 samples)".
   * - F6
     - The gain limit was the count 20 and the accumulator read was 16 bits, so a wider fraction silently cut
       both.
     - medium
     - The limit is floor(0.079 x 2^F) and the reset gain 2^F / 64, the gain field is sized from the limit, and
       the accumulator reads as two 16-bit words. Elaboration refuses fewer than 6 or more than 16 fraction bits.
     - tb/tb_track.sv, with a second controller at ten fraction bits: "reset gain is 16/1024 at ten fraction
       bits", "gain 81 clipped to 80 at ten fraction bits" and "17-bit accumulator reads as two words". At eight
       bits, "gain 21 clipped to 20". tb/run_track.sh with tb/tb_fraction.sv: "fraction width 5 is refused",
       "fraction width 17 is refused", and 6 and 16 elaborate.
   * - F7
     - The reference's return restarted BAND only from TRACK, and cal_fail was tied to 0.
     - medium
     - The return restarts BAND from every state except RESET, FAIL and a strapped TRACK, and clears the failure
       and restart counts. cal_fail is set on the second failed attempt (an INJECT window off N, a fourth
       upper-crossing capture, or sixteen unbalanced TRACK windows) or on the third TRACK restart with no good
       window between (F9), and the controller then waits in FAIL with injection off. FAIL and cal_fail hold
       through the return (F10).
     - tb/tb_track.sv: "reference return restarts BAND" and "no lock after the reference returns, BAND
       restarted", both from TRACK. tb/tb_start.sv: "reference return from state 1 (2, 3) restarts BAND and
       locks" for BAND, FINE and INJECT, "reference return from TRACK restarts BAND and locks again", "reference
       return from FLL restarts BAND and reaches FLL again", "reference return from FAIL keeps cal_fail and
       FAIL", "dead DAC at the reset gain sets cal_fail after two failed attempts" and "a fourth upper-crossing
       capture twice sets cal_fail". An INJECT window off N has no case yet.
   * - F8
     - Reset to lock could pass 10 us. After a band step at a DAC end, FINE recounted and ran a whole second
       search of five decisions, with a 30-cycle wait after every code change (13 waits, 390 cycles): 485 cycles
       (1.94 us) against the 0.7 us allowed. A FINE end with three late upper-crossing captures reached 2,640
       cycles (10.56 us) from the constants.
     - high
     - The waits come from SETTLE_TAU = 8 cycles, the starver RC's slow end: 3 tau after a range change, 2 tau
       before a count, tau x ln(codes moved) before a rotation window, and none where nothing moved. The second
       search starts from the recount with the smallest step that covers one count (8 at tt). From the
       constants the same case is 2,344 cycles (9.38 us), and a FINE end with one retry 2,152 cycles (8.61 us),
       still above the 8.2 us the architecture allows for it.
     - tb/tb_start.sv: "DAC end and three retries lock within 10 us" (2,382 cycles, 9.53 us) and the +sweep run,
       longest 2,392 cycles (9.57 us). The controller before the fix took 2,705 cycles (10.82 us) on the same
       bench.
   * - F9
     - Restarts from TRACK on a slip, a count off N or a rail were not failed attempts, so a ring with a dead DAC
       inside the lock range went round INJECT, TRACK, a rail and BAND for ever with lock and cal_fail low.
     - high
     - Such restarts are counted, a good window clears the count, and the third with no good window between
       sets cal_fail and parks in FAIL with injection off.
     - tb/tb_start.sv: "dead DAC at a rail sets cal_fail" (gain 20/256). The controller before the fix had no
       cal_fail after 100,000 cycles.
   * - F10
     - The reference's return moved FAIL to BAND and cleared cal_fail, so a short dropout after a failed
       calibration erased the flag before a host could read it.
     - medium
     - FAIL ignores the return, and cal_fail clears only on a write of RESTART, N, MODE or STRENGTH.
     - tb/tb_start.sv: "reference return from FAIL keeps cal_fail and FAIL", "restart clears cal_fail" and
       "write of N clears cal_fail".
   * - F11
     - The architecture allows one band step at a DAC end in each direction, and the RTL allowed one in total.
     - low
     - Kept at one in total. The band search leaves the target below DAC 96 in the chosen band and above it in
       the next slower band, so a second step could only return to the band already searched. The reason is
       given in the design description (Logic, Start-up).
     - tb/tb_start.sv: "DAC end and three retries lock within 10 us".
   * - F12
     - The STATUS lock bit read the flop before the loss-of-reference gate, so with the reference slow or stopped
       it could read 1 while the lock pin was 0.
     - low
     - STATUS reads the gated lock, the same signal as the pin.
     - tb/tb_start.sv: "status lock bit equals the lock pin" over every edge of both clocks. The controller before
       the fix differed on 16 to 20 samples of the same bench.
   * - M1
     - A waveform file without its names line had its first row of numbers taken as vector names. That row was
       lost and the read ended in a KeyError instead of a SimulationError, so the bench stopped with a traceback.
       It was the one miss among 93 synthetic measurement cases.
     - low
     - read_wrdata refuses a first line with any field that reads as a number, with a SimulationError.
     - tests/test_spice_io.py: test_read_wrdata_fails_on_a_bad_file[wrdata_no_names.txt], on
       tests/cases/wrdata_no_names.txt.

F8 to F12 were found by a later reading of the rebuilt controller. At this revision `bash tb/run_track.sh` prints
75 passed, 0 failed and fraction widths 4 passed, 0 failed, `bash tb/run_start.sh` prints 15 passed, 0 failed,
`bash tb/run_reset.sh` prints unknown_outputs = 0 over 17,077 sampled edges, and the M1 case passes under pytest.
   * - C1
     - ibias followed device strength: its resistor was an NMOS in triode with the gate at vdd, so itune at code
       0 was x0.66 of tt at ss and x1.55 at ff, on one- and two-fin devices, and it solved only with gmin stepping.
     - high
     - A PTAT source, a weak-inversion pair at 8:1 over a resistor, devices of 96 fins and more at l >= 80 nm.
       iref is x1.11 of tt at ss and x0.98 at ff, and the operating point is found by plain Newton.
     - Bias bench (iref_ua, iconv_ua and bias_op_iterations at every corner, 30-seed mismatch at tt), run by
       make blocks; signoff run leaves it out because no row reads it.
   * - C2
     - The top band was limited by inverter drive, not by the starving current: at ss band 0 the current's
       authority was 0.13, so doubling the current moved 6.03 GHz only to 6.56 GHz.
     - high
     - Fixed load from 26 to 12 fF, a coarse current range r[1:0] in idac and a regraded bank.
     - range_low, range_high, band_overlap and dac_span at every corner (ring bench).
   * - C3
     - Five copies of ibias and s2d in one converter deck found no operating point at ff.
     - high
     - One case a deck, each starting from an operating point with the ring nodes held.
     - duty_low and duty_high at ff (converter bench).
   * - C4
     - The ring bench stopped at a corner where no band reached 6.0 GHz, voiding every ring figure there.
     - medium
     - The phase transfer runs at the nearest band and only the range rows fail; reached_6g is printed.
     - Ring bench at every corner; tests/test_bench_ring.py.
   * - C5
     - The converter bench clamped the DAC code, so the 7 GHz point at ss ran at 6.23 GHz and passed.
     - high
     - The code search walks range, band and code and never clamps. A target it can't reach prints no duty,
       so the row fails, and the nominal run must land within 1% of its target.
     - tests/test_bench_conv.py (unreachable target); duty at 7.0 GHz at ss.
   * - C6
     - Bench loads were stubs: 4 kOhm where s2d has 5 kOhm, an 8-fin gate where the pair has 96, no balance
       sampler.
     - medium
     - The ring and converter benches place s2d, the three samplers and the divider's first cell as core.sp does.
     - Ring and converter benches; the converter's free run matched a core free run to 0.05% at tt and ss.
   * - C7
     - The starver bias had 4- and 8-fin diodes mirrored 36x and 96x, with 8-9 mV of ripple at the ring rate.
     - medium
     - Diodes about a tenth of the starvers at l = 80 nm and an 80 kOhm, 250 fF low-pass (8 MHz) on both
       starver gates.
     - Not covered yet: the noise budget by source comes with the budget bench.
   * - C8
     - Smaller breaches: s2d's tail has 68-90 mV of headroom, core.sp's own nets carried no wire load, the bank's
       off plates had no DC path, ibias and the starvers had no size reasons.
     - low
     - core.sp loads its code nets with {cwire}; every bottom plate has 1 MOhm to ground; sizes carry reasons.
       The tail keeps about 80-100 mV, because the pair's gates sit at the ring's mid-rail; a replica-biased
       tail raised the ss tail current until the outputs stopped crossing mid-rail, so it is not used.
     - Pending: the supply-ripple run (psij) for the tail; wires2x for the nets.
   * - P1
     - At the ss top the DAC spanned under 1.2 band steps, so FINE could bounce between two bands.
     - high
     - The DAC's share of the current grows with the range; top steps about 3.2%.
     - dac_span and band_overlap at ss (ring bench); the logic bench's band-edge cases.
   * - P2
     - At ff FINE's rotation search started outside its capture range, so cal_fail followed on a reachable target.
     - high
     - The search starts from the code interpolated from FINE's two counts, and its first step is limited from
       the measured edges per code and N.
     - tb/tb_start.sv; the logic bench's cold starts at N = 20, 24 and 28 on the ff fit.
   * - P3
     - At ff a 2-LSB step slipped: 12-14 ps of drift a cycle against 7.2 ps that an early slope of 0.27 corrects.
     - high
     - The early and late slopes now match at every corner. The LSB still reaches 0.11% at ff.
     - tracking_bandwidth at ff (model bench); the ring bench's ptc_peak_early_ps and ptc_peak_late_ps.
   * - P4
     - Phase error exceeded 4 ps at ss and ff with no trim: the dither mean and a fixed tap that scaled with
       corner while the null did not.
     - high
     - The samplers are clocked by sampb from a copy of the pulse NAND; the error is measured from the null.
     - phase_error at every corner (loop bench, null_skew_ps).
   * - P5
     - The reset-to-lock budget left out the range decision and the settling waits.
     - high
     - Range from one count; settling waits sized from the starver RC and skipped where nothing moved; a worst
       case of 9.38 us from the constants.
     - reset_to_lock at every corner (model bench); tb/tb_start.sv's 10 us checks.
   * - P6
     - The divider and loss of reference were sized for the first ring's top.
     - medium
     - Loss of reference after 8 silent divider periods; the divider bench drives each corner's fastest ring
       +10%, which it measures itself, and finds the highest frequency that still counts.
     - divider_counts at every corner (f_top_ghz, fmax_count_ghz).
   * - R3-1
     - The duty loop's correction pair always sinks its whole tail current (about 35 uA) from the converter's
       drains, and nothing holds the drains' common level. At ss, -40 C and 0.665 V, with three-phase sines of
       0.30 V around 0.30 V through 300 Ohm, the drains swing 0.10 to 0.34 V around 0.21 V and never reach the
       first inverter's threshold. outp and outn both sit at 0.665 V. Both means are then at the supply, which is
       the loop's own null, so the loop holds the dead state and reports nothing. The same deck with only the
       correction pair's tail removed toggles, with a duty of 50.3 to 51.1%.
     - high
     - open: the converter bench at the slow and cold crossing, on the ring, with a row that fails when either
       output stops toggling or its swing falls short. A start from both means at the supply belongs in the same
       bench.
     - Scratch decks in this review only (duty loop at ss and -40 C, with and without the correction tail). No
       bench covers it.
   * - R3-2
     - The duty loop settles more slowly than the converter bench's mismatch window assumes at ss. After a
       15 mV input step its duty comes within 10% of the final value in 1.1 ns at tt, 0.9 ns at ff and 2.3 ns at
       ss (125 C, 0.665 V). A mismatch seed at 7.0 GHz is measured from its 16th period, 2.3 ns after a start
       from the nominal sample's state, so a seed with a few percent of its own offset can still be settling
       inside the measured window. From the means preset at mid-rail the duty overshoots to 55.1% at tt and
       needs about 2.6 ns, so the .ic also hides how long a real start takes.
     - medium
     - open: the converter bench checks that each seed's duty has settled, for example that the first and
       second halves of its window agree within 0.1%, and lengthens the run where they do not.
     - Not covered. Loop gain from the same decks is 6.7 at tt, 11 at ss and 5.3 at ff, with little ringing.
   * - R3-3
     - The limiter's diode tracks process but not temperature or supply. At about 6.0 GHz and strength 7 the
       early-side slope falls from 0.40 at tt and -40 C to 0.36 at 25 C and 0.26 at 125 C. At ff it is 0.43
       at -40 C and 0.735 V but 0.22 at 125 C and 0.665 V, where the late side stays at 0.35. The early and late
       slopes no longer match at the crossings, and the early side, which already slips on a 2-LSB step at
       nominal, corrects about half as much when hot. The null stays put (the move with the pulse on the
       crossing is -0.49 to +0.43 ps everywhere) and the bandwidth stays under the specification's 25 MHz.
     - medium
     - open: the ring bench's phase transfer at the crossings (fast and hot at low supply, slow and cold) and
       at the 5.0 and 7.0 GHz settings, where the starvers leave saturation and the 1/72 copy no longer equals
       the ring's current. The model then needs a fit at those points.
     - Scratch injection decks in this review only. The ring bench covers tt, ss and ff at the paired
       temperatures.
   * - R3-4
     - The balance devices switch two inverter delays after the samplers' tails, and their buffer drives two
       45-fin channels, so their charge is released inside the aperture rather than at the tail's edge. p1
       carries two switching balance devices (samplers A and B) and p3 one (A), because those of the held
       sampler do not switch. Sampler A therefore sees one device's release as a differential kick while it
       decides, and the size and timing of that kick follow the buffer's delay over corners. The plan's own
       estimate moves the sample about 1.4 ps later against the null at ff, inside the specification's 4 ps
       phase error budget, but unmeasured.
     - medium
     - open: null_skew_ps and phase_error from the loop bench at tt, ss and ff and at both crossings, on the
       present samplers.
     - Not run in this review. The CI run of c5fdf12 printed null_skew_ps of +3.11, +2.87 and +3.30 ps at tt,
       ss and ff on these samplers, over the 1.0 ps allowance (review_S5_null_skew on the pending list). The
       crossings were not run.

Third review: the corners on transistors
----------------------------------------

The loop held lock at tt but not at ss or ff. This review read what was built, with short runs of the whole core at
tt and ss and with the logic's own benches, and then read the revised plan against the specification. D marks the
detector and circuits, T the tracking logic and the model, and P the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - sampb and the pulse start on the same reference edge, so sampler A integrates and resolves while the switch
       shorts p1 to p3. On the whole core the zero of bb moved 1.9 ps later at ss and 1.7 ps at tt than with the
       pulse held off, and the shift follows the strength code.
     - high
     - open: sample T/3 before the pulse on p2 against p1, with the pulse fired through replica ring stages. A
       first attempt (a gated three-stage replica) put the zero 13.5 ps from the null at 6.0 GHz and found no null
       at 5.0 GHz, so it was not merged (doc/failures.md).
     - The ring bench prints detector_zero_ps, the zero of bb minus the located null with the pulse present, at
       5.0, 6.0 and 7.0 GHz at every corner. On the present detector it reads +5.00, +2.53 and +3.69 ps at tt, ss
       and ff (ring bench on 83c6276), against 1 ps. Its rows come with the rebuilt detector
       (detector_before_pulse on the pending list).
   * - D2
     - The skew figure is read on ideal ramps and leaves the pulse out, so the zero sits about 4 ps after the ss
       null against 1.0 ps allowed.
     - high
     - open: as D1.
     - phase_error from the located null (loop bench, run L); detector_before_pulse on the pending list.
   * - D3
     - Run A tracked at 16/256, four times the product's gain. With about 7 cycles of bias latency the loop swung
       0.44 LSB, which the injection held about 8 ps past the detector's zero.
     - high
     - Every transistor run tracks at the reset gain of 2/256 (4/256 when this row was written) and writes no
       gain. The preset code and the
       accumulator's fraction (strap_fraction) put the ring within 0.1 LSB of N f_ref.
     - preset_offset_lsb, held_cycles and phase_err_ps of the loop bench at every corner; tb_track's check of the
       strapped fraction.
   * - D4
     - The starver gates sit behind 80 kOhm. Gate leakage and the diodes' rectified ripple move them by about a
       millivolt once the ring swings, and the ring speeds up by 0.7% at ff and 5% at ss over more than 100 ns.
     - medium
     - partly mended: Nbias's drain sits below its gate through a level shift, the gates hang on it through 1 kOhm
       and the DAC's reference runs at four times the current (third attempt, built). A DAC step settles in 2.5-5.2 ns
       at every corner, and the loop bench starts every run from the operating point without its 150 ns settling
       run. From the operating point the tail still drifts 0.14-0.17% in 100 ns, and a start from zero does not
       settle inside 60 ns.
     - Rows settle_op, settle_step and settle_zero of the project's own on the ring bench's settle_op_ns,
       settle_step_ns and settle_zero_ns at every corner (CI run of 91c1c2c); settle_op and settle_zero are on the
       pending list with their figures.
   * - D5
     - The three ring nodes carry unequal loads. p1 carries two clocked sampler pairs, p3 the limiters' channels and
       p2 only unclocked dummies, and the sample clock alone moved the crossing 0.16 to 0.45 ps.
     - medium
     - open: equal loads in both clock phases, which the T/3 detector needs. The first detector attempt clocked the
       balance sampler and mirrored the switch and limiter junctions on every node (stage delays within 1 ps at tt).
     - Not covered: comes with the rebuilt detector (ring_node_loads on the pending list).
   * - T1
     - In TRACK a single rot = 0 restarts BAND. On the tt fit 2 LSB is 7.0 ps of drift a cycle against an early-side
       peak of 2.7 ps, so the ring slips within about four cycles and the restart sends the output to the reset
       codes (7.25 GHz at tt, 8.93 GHz at ff). The logic bench's 2-LSB case failed three checks.
     - high
     - A slip drops lock and moves the accumulator one LSB toward it. Injection and the accumulator then wait
       until the pair shows the null, so that the ring is not held at the second stable point, where the early
       decisions walked the ff case one LSB too far. BAND restarts only on three slips within 256 cycles, a window
       off N or a rail, and a window with rot low throughout counts as a slip.
     - Logic bench step_2lsb_relock_tt, _ss and _ff: both steps stay in TRACK and lock again within 153 to 217
       cycles, after at most two slips (model, 6cbac31). TRACK bench slip cases (one slip either way, three slips
       over 262 cycles, a third within 256, rot held low).
   * - T2
     - A DAC end is found only after a whole rotation search. In the 10.86 us start the interpolated code is 10,
       inside the 12-code end margin, and the search runs 290 cycles before stepping the band (326 in the 11.77 us
       case).
     - high
     - An interpolated start inside the margin steps the band at once. The range count is 64 cycles, the first
       alignment window 32 cycles, and INJECT's check window tracks and doubles as the first lock window.
     - Start-up bench (behavioural ring): the band step with three forced captures takes 8.98 us and the sweep's
       longest 9.54 us (9.60 us over the 201-point sweep), and both cases left the listed misses. The model's
       cold starts take 6.52 to 7.61 us and the 162 scaled starts at most 7.77 us (6cbac31). The budget by
       arithmetic is 13.89 us when every extra falls in one start (reset_to_lock_budget on the pending list), and
       reset_to_lock comes from the model bench at every corner.
   * - T3
     - FLL-only can sit at a rail off frequency with no flag. A ring that drifts until code 0 and runs 0.30% fast
       reads 257 a window and stays there for 20,000 cycles.
     - medium
     - A FLL window with the DAC at a rail restarts BAND, counted as TRACK's restarts are.
     - Logic bench fll_rail_restarts: a ring kept 0.30% fast walks the DAC from 82 to 0, the window at 0 restarts
       BAND, and FLL returns within 0.02% of N f_ref (model, 6cbac31).
   * - T4
     - A retry's alignment wait ignores its settling wait. In the scale-0.800 start the retry moves to code 63 with
       a 12-cycle wait at cycle 1802 and injection comes on at cycle 1803, with the ring still at the code that
       slipped.
     - medium
     - The alignment only looks at the pair once the settling wait is over.
     - Logic bench retry_alignment_waits (injection back after 13 cycles), and the start-up bench's check over
       all 60 forced retries (shortest 13 cycles, against 1 on the earlier controller).
   * - T5
     - The model's tuning table is read just after the operating point, 0.1 to 0.22% slower than the settled ring,
       so the model ring drifts 4 to 6 ps late a cycle at the loop's preset codes and slips before the first phase
       step. Every fit also carries a sample skew of zero.
     - high
     - Each band's tuning points are scaled by the settled-to-early ratio of long runs at four bands, the sample
       skew is the fitted transfer's null plus the ring bench's detector zero at 6.0 GHz (model/detector_zero.txt),
       and the loop bench prints model_err_pct at every corner.
     - model_agreement at every corner (loop bench, model_err_pct). At the reset gain of 2/256 it reads 34.8% at tt
       (transistor steps 13.45 and 10.16 ns against the model's 16.78 and 13.69 ns), 52.2% at ss (12.34 and 12.42
       ns against 18.78 and 12.39 ns) and 43.8% at ff (25.23 and 7.68 ns against 18.85 and 11.04 ns), loop bench on
       bf4d4b1 at tt and 2455b11 at ss and ff, so the row stays on the pending list. At tt and ss the model's worse
       step takes as long at 4/256 (scratch step runs of the same fits), so the model side does not follow the gain.
   * - T6
     - A 2-LSB step drifts 5.4 to 12 ps a cycle against an early side of 2.5 to 4.2 ps, and the accumulator slews at
       gain/256 LSB a cycle, so the figure it gives is a slew (0.49 MHz at 4/256) and not a bandwidth.
     - medium
     - tracking_bandwidth is read from a step that the injection holds (P10), with the 0.5-LSB step's figure
       printed beside it, and the 2-LSB step stays as the relock case of T1. The limit is unchanged.
     - tracking_bandwidth at every corner (model bench: track_bw_mhz, track_bw_half_lsb_mhz,
       track_relock_2lsb_us) and the logic bench's step_2lsb_relock cases. At 2/256 the logic bench relocks both
       steps at every committed fit within 129 to 345 cycles after at most two slips, and the model bench's
       strapped runs, where a slip moves no LSB, hold lock again 10.98 us after the slower 2-LSB step at tt
       (bf4d4b1).
   * - P7
     - Random mismatch in the ring and the replica breaks the T/3 symmetry, about 0.5 ps a millivolt at 5 GHz. A
       16-fin starver gives 2.5 ps sigma.
     - high
     - open: size the ring's and the replica's starvers and inverters from this relation and put every one of them
       in the detector's mismatch run.
     - Not covered: comes with the rebuilt detector.
   * - P8
     - The pulse centre trails the sample by the NAND, half the pulse width and the driver more than two replica
       stages, at least 12.5 ps, and the first replica stage sees the reference's sharp edge.
     - high
     - open: one shaping replica stage starts both paths, and the sample clock goes through copies of the NAND and
       driver. The first attempt found that the aperture and the pulse logic scale differently over corners (zero
       +2.9 ps at tt and -4.0 ps at ss from the null in scratch runs).
     - Not covered: comes with the rebuilt detector.
   * - P9
     - The rotation search aliases at N = 28. At 7.0 GHz with a 0.12% LSB the first step of 16 puts the ring 1.92%
       off, past 1/(2N) = 1.79%, the decision reverses and the search walks to about 31 LSB and cal_fail.
     - high
     - The search starts at 8 codes or less, and every step stays within 1/(4N) of the frequency from the
       measured slope, which is kept through a band step. Starts without a measured slope begin at 8.
     - Logic bench cold_start_ss_n28 and cold_start_n28_largest_lsb. The latter stretches the DAC to the largest
       LSB that any fit shows near 7.0 GHz (0.246%, ff fit) and locks in 6.89 us with its largest step 0.466%,
       against 0.893% allowed. The earlier controller stepped 0.948% there (model, 6cbac31).
   * - P10
     - A bang-bang loop's bandwidth depends on the step. The loop slews at gain/256 LSB a cycle, so its 1/e time
       is about 7 + 0.63 step/gain cycles, 1.5 MHz for a 0.5-LSB step and 2.6 MHz for 0.2 LSB, and a 0.5-LSB step
       drifts 2.4 ps a cycle at a 0.12% LSB, 96% of a 2.5 ps early peak.
     - medium
     - tracking_bandwidth is the small-signal figure with the ring's estimated random phase noise on, at strength 7,
       the weakest in use. At the reset gain of 4/256 it read 3.16, 2.94 and 3.09 MHz at tt, ss and ff, so the
       reset gain is now 2/256.
     - tracking_bandwidth at every corner (model bench). At 2/256 it reads 1.75 MHz at tt and 1.72 MHz at ss, with
       1.08 and 0.98 MHz for the 0.5-LSB step and reset to lock in 7.61 and 7.84 us (model bench on bf4d4b1 at tt
       and 2455b11 at ss). ff is not yet run on the model at 2/256 (tracking_bandwidth on the pending list).
   * - P11
     - A 40-cycle run A on transistors takes about half an hour a corner, and the loop bench with its settling runs
       and a whole model fit took 45 to 51 minutes a corner.
     - medium
     - The loop bench makes the specification's split run: run A on the model fitted in the same bench at that
       corner, and ten cycles on transistors from the null (run L) with the +20 ps and -20 ps steps in runs of their
       own. The model is fitted at the band in use only. The ring bench tunes about 40 points in CI with each
       operating point found by source stepping, and `make ring-table` runs the whole table. The converter's seed
       runs are shorter at the same seeds and targets.
     - runs/ci-times.md from the clean-clone CI run of f393ede: 45.1 minutes on 8 cores, no bench over 24.8 minutes a
       corner.

Fourth review: what the settled loop shows
------------------------------------------

The loop held ten cycles on transistors at every corner and tracking_bandwidth was met at 2/256 when three passes
read what was built (the loop bench's code and figures, the logic with its own and scratch Icarus benches, and the
revised plan against the specification). E marks benches and figures, L the logic and Q the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - phase_err_ps was read from run L, which started at the injection null and lasted ten cycles, plus the
       sampler-only offset. A bang-bang loop settles at sampler A's zero, +3.71, +2.45 and +4.16 ps after the null
       at 6.0 GHz at tt, ss and ff, so the settled error was about 4.3, 3.1 and 4.8 ps against the 1.59, 2.13 and
       2.61 ps printed.
     - high
     - The loop bench finds the zero z on the whole core at its preset codes with the pulse present, and
       phase_err_ps is |z| plus the worst zero offset over 30 mismatch seeds. Run L starts at z with the fraction
       that holds it there.
     - phase_error at every corner, with zero_ps, zero_offset_worst_ps and held_from_zero_ps beside it. In the
       clean-clone CI of de5d290 it reads 3.14, 2.34 and 3.49 ps at tt, ss and ff (schematic).
   * - E2
     - The model read its detector zero from a table that a ring bench run of an older commit had committed, so
       a change to the detector left the model on a circuit that no longer existed.
     - high
     - The model bench and the loop bench's local fit search the zero themselves on the ring bench's deck at the
       corner. The committed table is gone.
     - model_detector_zero_ps in the model bench's log; no bench reads a committed result.
   * - E3
     - The fits that the logic bench closes around carried a 48.8 ns bias settling from before the starver bias
       was rebuilt.
     - medium
     - `make logic-fits` regenerates tests/cases/model_tt.txt, model_ss.txt and model_ff.txt from the model
       bench's fit, and each file's first line names the command and commit.
     - The logic bench on the fits regenerated on bd8ee4c: 76 cases, no failure and no listed miss.
   * - E4
     - The model recovered from the 20 ps steps slower than the transistors (34.8%, 52.2% and 43.8%), and its worse
       step took as long at 4/256 as at 2/256.
     - medium
     - Second recorded attempt: the model fitted from block benches at the loop's preset setting, with its
       first-cycle pull printed beside the transistors' (beta_model_pos and beta_model_neg beside beta_pos and
       beta_neg).
     - model_agreement at every corner: 12.4%, 25.8% and 69.5% at tt, ss and ff (clean-clone CI of de5d290), so it
       stays pending.
   * - E5
     - Figures in the pending list and the documents named scratch folders outside the project.
     - low
     - A figure names the command and the commit that made it.
     - Reading the records.
   * - E6
     - ngspice lower-cases the d_cosim model's path to the logic's vvp file, so a clone under a path with capitals
       failed at the loop bench.
     - medium
     - The vvp is reached by a path relative to the run folder, and the unit tests' stand-in corner has a run
       folder.
     - The clean-clone CI of de5d290, run from a clone under a path with capital letters.
   * - E7
     - The DAC's first-order dither makes a tone inside the random-jitter band (-34.8 dBc at ff in the loop bench),
       which nothing reported.
     - medium
     - open: the budget bench prints the dither's deterministic jitter beside the random estimate, and the
       datasheet states it. A finer dither step or a modulator that moves the tone toward f_ref/2 is the next step.
     - inband_tone_dbc of the loop bench; the budget bench comes with the jitter budget (review_R3_dither_spur on
       the pending list).
   * - L1
     - After a slip the wait with injection off counted its own quiet windows as slips, so steps of +1.2 to +3.0 LSB
       restarted BAND.
     - high
     - The wait nudges the accumulator half an LSB toward the null after each quiet window, by the sign the pair
       shows, is bounded at four nudges, and its windows never count as slips.
     - The logic bench's relock sweep (1.0, 1.5, 2.0 and 2.5 LSB, both signs, N = 20, 24 and 28, on each fit).
   * - L2
     - In FLL-only a period count off N restarted BAND without counting, so a dead divider cycled through BAND with
       no flag.
     - high
     - A window off N restarts BAND and counts toward cal_fail, as a rail does.
     - Logic bench cases fll_dead_divider, fll_ring_2pct_fast and fll_ring_2pct_slow.
   * - L3
     - The 7-bit rotation sum could wrap over a 128-cycle window for a ring about 5 LSB off.
     - low
     - The sum is 10 bits, wide enough for the 256-cycle window.
     - Logic bench case start_6lsb_off.
   * - L4
     - A second loss of reference within about four cycles of the first could meet a stale acknowledge.
     - low
     - Each new flag flips a parity bit that the acknowledge returns through its own synchroniser.
     - Logic bench case lor_two_dropouts, spacings of 1 to 10 cycles.
   * - Q1
     - A run started at the null reads about a quarter of the zero in ten cycles.
     - high
     - As E1.
     - phase_error and held_from_zero at every corner.
   * - Q2
     - One sample delay can't centre the zero over 5.0-7.0 GHz, because the zeros spread 5.3 ps over the range.
     - high
     - The phase errors at 5.0 and 7.0 GHz are rows of the project's own (phase_error_5g, phase_error_7g), printed
       at every corner and pending where they miss.
     - phase_error_5g and phase_error_7g of the ring bench. 5.0 GHz is met at every corner (3.45, 3.66 and 2.19 ps)
       and 7.0 GHz misses at ss (6.78 ps), clean-clone CI of de5d290.
   * - Q3
     - The centred zero still moves with corner and strength, because the sample delay scales about x1.35 at ss and
       x0.82 at ff.
     - medium
     - The sample NAND is sized once so that the zero at 6.0 GHz and strength 7 is centred over tt, ss and ff, and
       the design document says that the detector samples at the injection.
     - The ring bench's detector_zero_ps_6g at every corner: +0.46, -1.72 and +1.89 ps at tt, ss and ff, where it
       was +3.71, +2.45 and +4.16 ps (clean-clone CI of de5d290).
   * - Q4
     - A phase transfer read from the closed core at the loop's own codes makes the model agree with the
       transistors by construction.
     - medium
     - The comparison uses the model fitted from block benches at the loop's preset setting.
     - model_agreement at every corner.
   * - Q5
     - A half-LSB nudge in the slip's direction can overshoot the null.
     - low
     - The nudge follows the sign the pair shows.
     - The logic bench's relock sweep.

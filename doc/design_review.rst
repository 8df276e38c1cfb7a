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

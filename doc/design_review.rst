.. ------------------------------------------------------------------------------
.. design_review.rst   review findings on the ZINSD plan
.. ------------------------------------------------------------------------------

=========================
ZINSD Design Review Table
=========================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who took no part in it
and worked concrete cases through it. Each finding below is stated with its
failing case, its severity, the fix taken into the plan and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Replica gates sat 2.7 mV (SD low) and 3.5 mV (SD high) above the
       signal gates. Through the tail output resistance this moved the
       measured hysteresis to 4.6 dB at tt.
     - serious
     - The signal squarer is biased from MID, the centre of a matched rppd
       pair across THP and THN, so both squarers share one gate common mode.
     - hysteresis row at every corner, threshold bench (common-mode
       difference in both SD states, at most 0.1 mV)
   * - 2
     - With the output taken on the large devices' drains (1.6 I_T of DC),
       S fell below the likely comparator offset and close to the noise at
       100 C.
     - serious
     - Y is taken on the small devices' drains (0.4 I_T) with 50 uA tails.
     - squarer bench prints S at each corner
   * - 3
     - Transient runs carry no device noise, so a thin margin against false
       assertion and chatter would pass every row.
     - serious
     - A .noise estimate of YS-YR is kept, with margins in sigma for the
       10 mVppd input and for the hysteresis step.
     - noise bench at every corner
   * - 4
     - A single-ended push-pull output with unmatched mirror drains gave
       140 to 280 uV of systematic offset, more than S at ff_hot.
     - serious
     - A second differential stage precedes the single-ended conversion,
       whose mirror drains are matched.
     - comparator bench prints offset_uv at every corner
   * - 5
     - Coupling capacitors of ten gate capacitances lost 0.83 dB, which
       disagreed with the centring of RT.
     - moderate
     - Cc is at least 28 gate capacitances and RT is centred by simulation
       at tt.
     - assert_level row at tt
   * - 6
     - The 1 GHz squaring loss from the common-source node varies from
       0.31 dB cold to 0.76 dB hot, which a flat 0.5 dB entry hid.
     - moderate
     - The common-source node is kept small and the loss is carried per
       corner.
     - squarer bench prints the 1 GHz gain against DC at each corner
   * - 7
     - Filter and comparator lag on the 16 mV/us ramp add 0.6 to 0.85 dB
       to the measured hysteresis, so 3.1 dB by design read 3.7 to 4.0 dB.
     - serious
     - The hysteresis output is 2 by 8 units (25 nA), a design value of
       2.5 dB.
     - hysteresis row at every corner
   * - 8
     - A unit sigma of 5.6% gave a divider copy error of 0.79%, and a
       40-seed estimate then exceeds 0.8% in 43% of runs.
     - serious
     - Divider units of at least 2 um2 hold the unit sigma at 4.6%.
     - copy_error row, 40 seeds
   * - 9
     - Path mismatch is of the order of S, so the assert-level 3-sigma
       stretch row cannot be met untrimmed, and samples stuck high at the
       ramp start gave no figure.
     - serious, stretch row
     - The row stays printed. The ramp starts at 0 mVppd and a stuck sample
       is reported as such.
     - assert_mc bench, 20 seeds
   * - 10
     - A burst far above 40 mVppd drives the filter to about 140 threshold
       powers, so the deassert takes 193 ns at 1 Vppd at ss_cold.
     - serious
     - The deassert time of a 1 Vppd burst is measured at every corner
       (see finding 13).
     - burst_timing prints deassert_large_ns
   * - 11
     - The CPU table summed to 130 core-minutes against about 210 for the
       real device count, near the CI limit on two cores.
     - moderate
     - Benches save only the nodes their figures need and CI prints its wall
       time.
     - CI log of each landing

2. Findings of the second review
================================

A second reading of the plan found three more cases. Each was first shown on
the first cut with the burst, burst_timing and assert_mc benches of the
sign-off run inside CI on a clean clone of commit db7cbfe, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - An offset between the two paths near S leaves many parts stuck high
       or deaf, and a threshold trim cannot reach a negative offset. The
       first cut had 8 of 20 samples high with no input and 12 that never
       asserted by 40 mVppd.
     - serious
     - The auto-zero at the threshold (finding 15).
     - assert_mc, 20 seeds at tt (``make mismatch`` at ss_cold and
       ff_hot), with its stuck, deaf and unreleased counts
   * - 13
     - A 1 Vppd burst decays from far above the threshold and misses the
       120 ns deassert limit (157, 210 and 109 ns at tt, ss_cold and
       ff_hot).
     - serious
     - An active clamp (sd_clamp) supplies YS whenever it falls more than
       about 12 mV below YR, and stays off below 8 mV.
     - deassert_large row at every corner (burst_timing); the clamp bench
       prints the clamp level and the off current
   * - 14
     - After SD rises, the hysteresis step reaches the comparator only
       through the replica's filter, and noise can toggle SD back within
       about one tau.
     - serious
     - A kick capacitor in sd_clamp, driven from SDB and filtered to about
       10 ns, lifts YR at each SD edge. It is sized at ss_cold, where 0.85 of
       the step is present 10 ns after the edge and all of it from 15 ns on.
     - the clamp bench prints the kick against the step; ``make
       noise-ramp`` (SD edges on the ramp with injected noise, three seeds
       per corner)

3. Findings on the auto-zero, clamp and kick
============================================

The auto-zero, the clamp and the kick were reviewed twice before they were
built, each time against the first cut's figures. Every finding below holds
for the first cut and is covered by the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The replica sees a DC input, so the threshold difference inside its
       pairs adds a term proportional to the threshold voltage. A null taken
       at zero threshold misses it, and it returns in full with ITH: 0.77 S
       (sigma) on the first cut's squarer at tt, so about one part in ten
       would keep a negative threshold. A replica of 16 times the area cut
       it to 0.19 S but broke the gain match of the two paths by 1.21 to
       1.72 times over the corners.
     - serious
     - Calibrate at the threshold itself: the signal squarer is biased at
       +Vth and at -Vth from THP and THN in two halves, each nulled on a
       hold pair, and the two nulls are averaged, so both linear terms and
       every path offset cancel and the replica keeps its size.
     - autozero bench at every corner; assert_mc
   * - 16
     - A loop that senses only the comparator's output pair leaves the
       second stage, the single-ended conversion and the drivers outside.
       Their offset, referred to YS-YR, is 0.68 S (sigma) at tt and 1.2 S
       at ff_hot.
     - serious
     - Each half ends with a fine phase whose charge pump is steered by the
       decision at the input of the SD drivers, so the whole chain lies
       inside the loop.
     - assert_mc, whose samples each run their own window (the autozero
       bench's mismatch seeds are pending)
   * - 17
     - A trim current set by a fixed transconductance reaches YS-YR through
       RL, which moves by 2.3 times over the corners, so the loop's time
       constant moved from 210 to 480 ns and a short window left about 1 S.
     - serious
     - The trim current is the hold voltage over rhigh matched to RL, and
       the integrator is degenerated with rhigh, so the loop bandwidth times
       the filter tau stays nearly constant.
     - autozero bench (residual and window length at every corner);
       autozero_loop bench (coarse-loop phase margin at every corner)
   * - 18
     - Plus or minus 1 dB of assert amplitude was turned into a path offset
       of -0.37 S to +0.58 S, which is 2 dB. The assert level is read as
       20 log10 of the amplitude, so the offset must stay within -0.21 S
       and +0.26 S at 3 sigma.
     - serious
     - The residual is budgeted at 0.055 S (sigma).
     - residual row of the autozero bench; assert_3sigma
   * - 19
     - When a window closes, the path leaves its trip point through two
       poles, and at ff_hot a 30 to 40 ns SD pulse could follow the window.
     - moderate
     - SD and the steering stay held low for about 175 ns after the bias
       returns to MID.
     - power_up (start-up outside the window) and autozero (SD edges
       after each window)
   * - 20
     - A kick sized at tt gives half the step at ss_cold and 2.2 times the
       step at ff_hot.
     - moderate
     - The kick is sized at ss_cold, and the over-kick at ff_hot is checked
       on back-to-back bursts.
     - burst_timing, second 40 mVppd burst 200 ns after the first;
       ``make noise-ramp``
   * - 21
     - A fast reset of about 26 ns cannot refresh an auto-zero whose loop
       needs hundreds of ns.
     - moderate, later mode
     - The later fast reset clears only the filter nodes, and the auto-zero
       is refreshed in gaps at least as long as the window.
     - not built: the fast reset is a later mode
   * - 22
     - Windows at a fixed 100 ps step would cost about 52 processor-minutes
       and bring CI near 225.
     - moderate
     - Benches drop the fixed step (finding 27), and faults aim at block
       benches.
     - wall and processor time printed by ``.ci/run``
   * - 23
     - With a single coarse phase at the start, the fine loop had to travel
       the second stage's offset and twice the squarer's linear term, and a
       part at 1 sigma ended its second half 0.6 S short.
     - serious
     - Every half starts with its own coarse phase, so the fine phase only
       travels the offset of the single-ended conversion and the drivers.
     - autozero bench at every corner; assert_mc
   * - 24
     - The hysteresis step passes the replica, whose linear term spreads the
       deassert level by about 1.5 dB (sigma): parts above 4.5 dB, parts
       that chatter and a few that never deassert.
     - serious
     - The window also calibrates the deassert threshold (IHYS in THN, both
       orientations) on a second hold pair, and SD selects the pair that
       drives the trim.
     - assert_mc (deassert level and hysteresis of every sample)
   * - 25
     - ngspice passes time zero to code models while it finds an operating
       point, so a window planned inside the pseudo-transient never runs.
     - serious
     - Every window runs in the main transient from a supply ramp, and each
       bench starts its stimulus after the release.
     - benches/cosim_op.sp, run once; every whole-circuit bench checks that
       its stimulus follows the window
   * - 26
     - A clock tied to rhigh times cap_cmim made the window 1.14 to 3.18 us
       over the corners, so a quiet gap sized at tt was too short at
       ss_cold.
     - serious
     - The oscillator charges cap_cmim from a copy of IREF, and the phases
       are counted for ss_cold's tau.
     - oscillator bench and window length of the autozero bench at every
       corner
   * - 27
     - Windows at the first cut's 100 ps step would bring CI near 290
       processor-minutes.
     - moderate
     - Benches let ngspice's step control work, and the burst ramp's
       assert level was checked once against a 50 ps step.
     - wall and processor time printed by ``.ci/run``; the 50 ps check in
       the README

4. Findings of the project's own mismatch runs
==============================================

The plan sized the trim range, the clamp level and the averaging against the
first cut's idle offsets and against S. The mismatch samples of assert_mc,
read node by node, showed three faults that the plan did not list. Each is
given with the run that covers it; Design Failures, entries 26 to 29, gives
the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The squarers' minimum-length pairs leave YS-YR at idle with a sigma
       of about 28 mV (2.4 uA into RL) at tt, while a 3 uA trim tail reached
       about +-2.3 uA, so every part past about 1.3 sigma was stuck high or
       deaf.
     - serious
     - 8 uA trim tails reach +-7 uA, about 2.9 sigma; hold capacitors of
       4 pF and more integrator degeneration keep the loop's margin.
     - assert_mc at tt in CI, ``make mismatch`` at ss_cold and ff_hot
       (counts of stuck, deaf and unreleased samples)
   * - P2
     - The two halves are averaged by charge sharing through two switches
       in one clock, which ended 11% (2 pF) to 27% (4 pF) short, so up to a
       quarter of the difference between the halves, several S under
       mismatch, stayed in the threshold.
     - serious
     - Three clocks of averaging through 8u switches.
     - assert_mc spread of the assert level; the sequencer testbench checks
       the three averaging clocks
   * - P3
     - The comparator's offset (3.44 mV sigma at tt) sets where YS-YR sits
       at the trip, while the clamp and its detector are set against YR, so
       at two to three sigma the clamp's quiet margin reaches the trip point
       and a detector left engaged by a window kicked SD high at the window's
       end.
     - serious
     - In part: comparator loads of twice the size (2.29 mV sigma) and the
       detector's hysteresis cut during a window. A clamp set against the
       trip point is open.
     - assert_mc (stuck-high count); signoff/pending names the open part

5. Findings on the conditions of use
====================================

Runs outside the project showed the condition below, for which the plan
sets no limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - sd_por has no supply detector, so a ramp slower than 1 us can leave
       the part uncalibrated, and held trims leak.
     - serious
     - The README requires CAL after such a ramp and every 10 ms.
     - power_up, hold (10 ms)

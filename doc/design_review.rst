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

A second reading of the plan found three more cases. Each was checked
against the first cut with the burst, burst_timing and assert_mc benches of
the sign-off run inside CI on a clean clone of commit db7cbfe, on the
schematic. All three held for the plan.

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
       or deaf, and a threshold trim cannot reach a negative offset.
     - serious
     - A signed offset correction between YS and YR (such as an auto-zero
       of the squarer inputs) is needed. Not built.
     - assert_mc stretch row; offset correction listed as pending
   * - 13
     - A 1 Vppd burst decays from far above the threshold and misses the
       120 ns deassert limit.
     - serious
     - An excursion clamp or the fast reset. Not built. The deassert limit
       is held at 1 Vppd by a row of the project's own.
     - deassert_large row, listed as pending
   * - 14
     - After SD rises, the hysteresis step reaches the comparator through
       Rb·Cc and RL·CF while noise can toggle SD back.
     - serious
     - The replica's coupling capacitors bridge its own bias resistors, so
       the step reaches its gates within a few ns and then passes RL·CF
       only. The steering switch and its charge-cancelling dummy are timed
       from SDB alone, and THP and THN carry 0.2 pF each, so the switch
       charge at the SD edge does not move the threshold against the
       decision. Fast hysteresis at the comparator and a ramp with injected
       noise are not built.
     - burst rows at every corner; the rest listed as pending

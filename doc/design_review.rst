=============================================
Quadrature ring VCO: design review record
=============================================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each case below was worked by hand at the worst
corner and is kept with its severity, the fix taken and the test or run that
covers it. Cases C1 and C2 came from a second reading of the plan and the
specification.

1 Findings
==========

The table lists every finding. A test or bench named here exists in the
repository and runs in CI, unless the table says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Current-source loads leave the low level undefined, so the swing
       collapses and f(20 uA) at ff_cold reaches 0.48 to 0.64 GHz.
     - Blocker
     - Symmetric loads (diode beside each Vbp device) in
       ``qvco_delay_cell``. The low level is Vbp.
     - Rows freq_20u and freq_200u (bench vco) at every corner.
       ``fall_residual_pct`` printed by the vco bench at every corner. Run
       R1/R4 in Section 2.
   * - R2
     - An NMOS-input OTA cannot bring Vbn low enough at ff_hot.
     - Blocker
     - PMOS-input OTA in its own n-well comparing vrep with Vbp. The pair
       runs at minimum length and one fifteenth of the load's density,
       because a longer pair has a higher threshold and starved its tail.
     - Row loop_stability (bench replica_loop) at both tuning ends and every
       corner. Bench bias_op prints the saturation margin of each OTA and
       tail device. Run R2/R3 in Section 2.
   * - R3
     - Too little gain at the enable state at 20 uA.
     - Blocker
     - Symmetric loads: the Vbp device is saturated at balance.
     - Row startup at 20 uA at every corner. Own row balanced_gain (bench
       bias_op, at least 2 at 20 uA) at every corner.
   * - R4
     - f(200 uA) at ss_cold of 0.96 GHz from the wrong swing and current.
     - Serious
     - Budget redone for the symmetric load. The tail copies two tuning
       currents through the replica.
     - Row freq_200u at ss_cold and ss_hot. Run R1/R4 in Section 2.
   * - R5
     - A counter clocked only by ckdiv aliases the 10 MHz reference at
       minimum tuning.
     - Serious
     - Two clock domains as planned. The counter is not built yet.
     - counter_tb (rows counter_bench, counter_count) and counter_reset, not
       built yet and listed in ``signoff/pending``.
   * - R6
     - pass accepts a count of zero and an unmeasured minimum.
     - Serious
     - A valid bit per stored count, tune_max sampled at start. Not built
       yet.
     - counter_tb sequences and counter_reset, not built yet and listed.
   * - R7
     - A ring stopped while en is high is never restarted.
     - Serious
     - A missing-edge detector that re-fires the kick. Not built yet.
     - Start-up runs with en high through a supply ramp and itune steps, not
       built yet and listed (key ``restart_detector``).
   * - C1
     - Re-fired kicks on a die that only rings in damped bursts give about
       32 counts at minimum tuning, which is nonzero and below thr_min, so a
       faulty die passes once the restart detector exists.
     - Serious
     - The pass rule must require a floor of about 200 counts at minimum
       tuning (the slowest legal ring, 0.15 GHz, gives 240) instead of a
       nonzero count. Counter and detector are not built yet.
     - Listed in ``signoff/pending`` under ``counter`` with this rule, and a
       re-kicked dead ring is to be added to counter_tb.
   * - C2
     - ``startup_ns`` sees only the differential CMOS outputs, so a ringing
       or odd/even-shifted ring common mode would pass.
     - Serious
     - ``startup_ns`` now also needs a settled common mode. Each cell's
       cycle-average common mode must lie within 15 mV of its final value
       in every cycle from the start-up cycle on, and the four cells' final
       values must agree within 50 mV. Otherwise no figure is printed and
       the startup row fails.
     - ``tests/test_measure.py`` (ringing common mode, shifted odd/even
       common mode, settling common mode). The vco bench prints
       ``cm_band_mv`` and ``cm_spread_mv`` at every corner.

2 Runs for R1 to R4
===================

R1 and R4 are covered by the vco bench at 20 and 200 uA, and R2 and R3 by the
bias_op and replica_loop benches. All three run at every corner in the
sign-off run, so the slow cold and fast hot corners that these cases name are
among them. The figures of that run are in the README (Section 2) and in the
design notes (Section 3), which also keep the bias_op figures at 200 uA.

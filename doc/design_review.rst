=============================================
Quadrature ring VCO: design review record
=============================================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each case below was worked by hand at the worst
corner and is kept with its severity, the fix taken and the test or run that
covers it. Cases C1 and C2 came from a second reading of the plan and the
specification. Cases D1 to D5 came from a review of the first cut's
netlists, benches and sign-off waveforms, and E1 to E6 from a reading of the
specification, the plan and the work that followed the first cut. F1 to F6
came from a review of the drawn core, the model and the counter, run bench
by bench, P1 from a reading of the plan for the next work, G1 from a
run of 24 fixed seeds, H1 from a whole-VCO run held in an alternating
common-mode state, and I1 from a run of 30 fixed seeds. Each was shown
there with a run or a recomputed number. The rows marked M are minor
findings of the same review.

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
     - Rows freq_20u and freq_200u (bench vco) at every corner. Own row
       low_level: one stage delay after its mid-swing crossing a falling
       node lies within 10 % of the swing of Vbp, at both tuning ends and
       every corner (-7.7 to 8.6 % in the sign-off run, after the tail
       capacitors of D4 and three recorded attempts). Run R1/R4 in
       Section 2.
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
     - Two clock domains as planned. ref_clk runs the sequence and the
       stored counts, and only the window synchroniser and the 12-bit count
       run on ckdiv. The count is cleared from the reference side, and done
       waits five periods after the window closes. The flow times the clocks
       as asynchronous.
     - counter_tb (rows counter_bench and counter_count): a dead ring, rings
       at 0.1, 1.0 and 2.56 GHz and minimum then maximum at the typical set.
       counter_reset (row counter_reset). counter_flow (rows counter_setup,
       counter_hold, counter_route).
   * - R6
     - pass accepts a count of zero and an unmeasured minimum.
     - Serious
     - A valid bit per stored count, cleared by reset, tune_max sampled at
       start. pass needs both bits, a nonzero count at minimum tuning no
       greater than thr_min and a count at maximum tuning of at least
       thr_max.
     - counter_tb cases maximum only, minimum only, dead ring, minimum then
       maximum, maximum then minimum and start during a measurement, and
       counter_reset.
   * - R7
     - A ring stopped while en is high is never restarted.
     - Serious
     - A missing-edge detector in the enable block restarts the ring as
       enable does after 35 to 93 ns without a ck0 edge and raises
       restarted. Vbp and Vbn keep
       their decoupling, because after the 200 to 20 uA step Vbn settles
       within about 3 ns of Vbp and the ring never stopped at any corner.
     - Own rows restart_ramp, restart_step and restart_absent with their
       divide-ratio rows (bench ``benches/restart.sp``) at every corner, and
       restarts_vco and restarts_reenable (no restart in a normal run).
   * - C1
     - Re-fired kicks on a die that only rings in damped bursts give about
       32 counts at minimum tuning, which is nonzero and below thr_min, so a
       faulty die passes once the restart detector exists.
     - Serious
     - A floor of about 200 counts at minimum tuning was proposed here. E4
       shows that no floor separates such a burst from the slowest good
       ring, so E4's fix replaces it.
     - counter_tb cases burst_1, burst_10 and burst_20 (E4).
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
   * - D1
     - With en low the phases were not held low and the IP drew 1.07 to
       2.72 mA at 20 uA, more than running. Each converter's hold device
       fought its PMOS mirror, and the duty locks chose which phases sat
       high.
     - Serious
     - One converter per delay cell, whose first-stage outputs are pulled to
       vdd by PMOS gated by en while its tail is off, so nothing fights.
       Three inversions bring every phase to vss. No duty locks. The
       prescaler runs from a rail switched off by enb, with ckdiv held low,
       because its TSPC nodes floated and leaked to mid-rail at 110 C.
     - Own rows disabled_phase (each phase at most 50 mV), disabled_current
       (at most six tuning currents plus 20 uA) and disabled_ckdiv (no edge),
       bench disabled (a 1.5 us transient from power-up with en low, which
       prints the converter and bias currents apart), at both tuning ends
       and every corner. Own row reenable at every corner.
   * - D2
     - The divide-ratio window opened at a ckdiv edge 1.2 ns after time
       zero, with en still low, as the prescaler settled from its operating
       point. 104 ck0 rises over 7 ckdiv periods read 14.86 on a sound ring,
       so function failed.
     - Serious
     - ``waveform.divide_ratio`` counts ck0 rises over the last two whole
       ckdiv periods, which must both begin after enable plus the measured
       start-up. A run too short for them raises an error, so its figure is
       missing and the row fails.
     - ``tests/test_measure.py`` (a stray ckdiv edge at 1.2 ns before
       enable reads 16.00 where the old window read 13.67; a run too short
       for two periods fails). Rows function_tt and function.
   * - D3
     - Ten samples at 1 GHz, tt read 4.2 to 14.0 deg. Each converter took
       about 200 ps, set by the slew of its mirror output at one tuning
       current of tail, and the four delays spread by about 23 ps.
     - Serious
     - New converter (regenerative first stage with its own 12/0.2 um tail,
       2.4/0.2 um pair, skewed output inverters), 5.6 fF on each ring node
       at tt instead of 10.9 fF. A split run put about 1.4 deg of spacing
       sigma in the ring loads and 1.5 to 2 deg in the converter's input
       pair. The row is still missed and stays in ``signoff/pending`` with
       the recorded attempts (design notes, entries 1.12 and 1.13).
     - Row quadrature (bench vco_1ghz, ten samples, tt) in the sign-off run.
       ``make mismatch`` (200 samples, outside CI).
   * - D4
     - A 100 mV supply step at 800 MHz moved the frequency by 3.02 % at
       ff_cold and 2.85 % at ss_cold.
     - Serious
     - An isolation run (live, bias frozen, ideal tails, no converters) put
       the cause in the tail: drain-induced barrier lowering at
       L = 0.15 um at ff_cold, and the ring tail's triode dip at each input
       crossing at ss_cold, which the replica never sees. Tails are
       8/0.25 um, and MIM capacitors join the antiphase tails of cells 0
       and 2 and of cells 1 and 3.
     - Row supply (bench supply_step) at every corner on the extracted core.
   * - D5
     - ``make vco`` at 200 uA printed a missed freq_20u row and make
       reported an ignored error, and the duty lines carried no phase name.
     - Minor
     - ``measure.main_job`` prints one block (corner, tuning current,
       frequency, the duty of ck0, ck90, ck180 and ck270 by name,
       quadrature, divide ratio, start-up, power). The target exits
       non-zero only when the run or a measure fails.
     - ``tests/test_measure.py`` (one block, a failed simulation, a missing
       run).
   * - E1
     - straight_link patched only the ring's schematic. With the core drawn
       the extracted netlist runs, the ring stays crossed, the divide ratio
       reads 16.00 and the fault is not caught.
     - Serious
     - The patch changes ``cells/qvco_ring.spice`` and the link in
       ``layout/qvco_core.py`` together, and its build
       (``$PYTHON_EXE layout/qvco_core.py``) redraws the GDS in the copy.
     - Fault straight_link in ``signoff/qvco.toml`` (row function_tt).
   * - E2
     - replica_loop broke the loop between vrep and the OTA's sense input,
       which qvco_core tied together, so a flat extracted core could not be
       broken.
     - Serious
     - vrep and sense are separate ports of qvco_core and are tied in
       ``qvco.spice``. bias_op reads device probes, which only the
       schematic keeps, so it includes the core's cell schematics itself and
       prints that it runs on them.
     - Row loop_stability (bench replica_loop on the extracted core) at both
       tuning ends and every corner.
   * - E3
     - A start that clears both valid bits leaves one count invalid after
       the minimum-then-maximum sequence, so no die passes.
     - Serious
     - A start clears only the valid bit of the count that tune_max selects.
     - counter_tb cases minimum then maximum, maximum then minimum and a
       second minimum.
   * - E4
     - No count floor separates a ring that rings in bursts after each
       re-fired kick (205 counts for 10 cycles a kick at ff_hot, 20 uA) from
       the slowest good ring (262 counts at ss_cold). C1's floor cannot
       work.
     - Serious
     - The restart path raises restarted each time it fires. The counter
       catches the pulse in a flag clocked by restarted, and a window in
       which it fired leaves its count invalid. C1's floor is dropped.
     - counter_tb cases burst_1, burst_10 and burst_20 (the model rings 1,
       10 and 20 cycles after each kick), rows restarts_vco and
       restarts_reenable, and the planted logic fault
       restart_flag_polarity, which counter_tb catches.
   * - E5
     - The counter's bench runs with no corner and cannot read the results
       of another bench, so it has no fitted parameter set.
     - Serious
     - ``make model-params`` writes the typical set from the model's block
       benches to ``model/qvco_model_tt.svh``, committed with its generator
       named in its first line. model_fit at tt fits afresh and prints the
       largest difference.
     - Own row model_params (at most 1 %, tt) in the sign-off run.
   * - E6
     - A planted replica tail unlike the ring's moves a transistor figure
       but no figure of the model, because the loop forces the replica back
       to its swing and current.
     - Serious
     - The model's circuit fault is the tuning diode drawn at half width in
       its schematic and in the layout script, which moves the fitted tail
       current per tuning current.
     - Fault half_width_diode (own row model_tail_gain, 1.7 to 2.3, on the
       bias bench model_blocks at every corner).

   * - F1
     - The converter decided at unity gain: its first stage followed the
       ring node at about 7 mV/ps against the node's 6.6 mV/ps, so its
       20 mV of input-referred offset became about 3 ps an edge. About
       1.7 deg rms of each spacing lay in the converter and 1.7 deg in the
       ring's 10/0.15 um PMOS loads. One of ten sign-off samples read
       9.13 deg, and 200 samples 2.7 to 2.9 deg of sigma a spacing.
     - Serious
     - A converter that amplifies before it decides: a first stage with
       cross-coupled loads at 0.85 of its diodes (gain about 2, no
       hysteresis), then current-mirror comparators sized for matching, each
       phase rising on its comparator's direct edge (design notes, entry
       1.34, four attempts). A gain of 4 was not reached within the stage's
       headroom. The ring loads were not changed: the sizes tried stopped
       the ring, and wider loads at L = 0.15 um did not lower the ring's
       share beyond the spread of ten samples (entry 1.35). The plan's
       target of 1.2 deg of spacing sigma is not met (design notes,
       Section 8).
     - Row quadrature (bench vco_1ghz, ten fixed-seed samples at tt) and
       row duty at every corner; ``make mismatch`` (200 samples) with its
       split into ring and converter parts, design notes Section 8, outside
       CI.
   * - F2
     - The model's delay constants were fitted to the oscillation of the
       ring that model_fit compares with, so the row tested interpolation
       along the ring's own curve. The ring deck had an ideal kick and no
       enable switch, and T_RESTART was a fixed 50 ns against 35 to 93 ns.
     - Serious
     - Every delay parameter comes from a bench that does not oscillate: a
       driven chain of delay cells with the ring's loads and its antiphase
       tails joined, at a drive period equal to eight stage delays. T_START
       comes from a start-path bench, T_RESTART and T_PULSE from the enable
       block alone, each at every corner (design notes, entry 1.33).
     - Row model (bench model_fit, every corner) and own row model_params.
   * - F3
     - Runs with ``--schematic`` carry none of the core's wiring (7.4 fF a
       ring node, 30 fF on vbp, 23 fF on vbn), so they run 17 to 21 % fast,
       and bias_op drives its cell from an ideal VCVS.
     - Minor
     - Every such figure in the records says that it comes from the
       schematic core, and bias_op's deck names the VCVS a bench instrument
       and balanced_gain a schematic figure.
     - Design notes, Section 6.2. Reading of ``benches/bias_op.sp``.
   * - F4
     - No run showed the restart kick starting a stopped ring. With cell 0
       or every cell shorted and released the ring started on its own, and
       with the tuning current absent a static differential held it.
     - Minor
     - No circuit change. The datasheet and the design notes state that no
       transistor run needed the kick, with those runs (entry 1.30).
     - Own rows restart_ramp, restart_step, restart_absent (the ring runs
       after each event), restarts_vco and restarts_reenable (no wrong
       firing).
   * - F5
     - After a reset with ckdiv stopped, a start, and the ring starting in
       the window, the count read two short (878 against 880), because the
       ckdiv side's reset release took the first two edges.
     - Minor
     - The ckdiv side takes rst_n directly. It is released while the window
       is closed and its flops hold zero, so no release can change a flop
       (entry 1.31).
     - counter_tb case reset_ring_stopped (count error 2.21 before the fix,
       0.81 after, 0.62 with the typical set of the present converter),
       rows counter_bench and counter_count, and the flow's slack rows.
   * - F6
     - The vco bench stopped 55 ns after enable above 99 uA, which at a
       mid-range current at a slow corner held two ckdiv periods after
       start-up, so the divide ratio failed on a sound ring.
     - Minor
     - The run length follows the tuning current: 52 ring cycles at
       5.5 GHz/mA after 10 to 15 ns of start-up (entry 1.32).
     - Own row function_mid (110 uA, every corner).
   * - P1
     - Ring loads of larger area (diodes 14/0.2 um, Vbp devices 20/0.3 um)
       add about 13 fF to a ring node of about 42 fF, so f(200 uA) at
       ss_cold falls to about 0.91 GHz at the present tail gain, below the
       1.0 GHz row, and 1.10 GHz would need a tail gain outside the own row.
     - Serious
     - The load change was not taken (design notes, entry 1.35): with the
       Vbp devices at 0.3 um the ring stopped, since such a device carries
       1.6 to 7 % of a 0.15 um one's current at equal Vsg. The core, its
       drawing and the tail gain are unchanged, and f(200 uA) at ss_cold
       keeps its margin.
     - Rows freq_200u (bench vco, every corner), core_freq_200u
       (signoff/core.toml) and own row model_tail_gain.
   * - G1
     - Quadrature over 24 fixed seeds missed at samples 13, 16 and 23
       (worst 6.75 deg).
     - Serious
     - Converter resized for speed and matching (design notes, entry
       1.36). All 24 hold, the worst at 4.87 deg.
     - Own row quadrature_24.
   * - H1
     - Released from an alternating common-mode state at ss_cold, 200 uA,
       the ring stayed stopped with cells 1 and 3 high.
     - Serious
     - Restart pulses turn the ring off as en low does (entry 1.37).
     - Own rows latch_release, met, and cm_loop_gain, pending.
   * - I1
     - Quadrature over 30 fixed seeds misses at sample 28 (8.46 deg); 6 of
       100 seeds exceed 5 deg.
     - Serious
     - None: spacing sigma about 2 deg against 1.2 needed; three attempts
       in entry 1.36.
     - Own row quadrature_30, pending.
   * - M1
     - prescaler_load drove the prescaler and its dummy from ideal pulse
       sources.
     - Minor
     - Each is driven by its own sky130_fd_sc_hd__clkbuf_4, and its charge
       is read behind the buffer over windows placed at the buffered edge.
     - Own row prescaler_dummy (bench prescaler_load, every corner).
   * - M2
     - ``make vco ITUNE=1.5e-4`` simulated and then failed to find its run
       folder, a wrong corner printed only "no run", and the log reported a
       missed 20 uA row for a 200 uA run.
     - Minor
     - The main job runs through ``benches/main_job.toml``, which holds the
       vco bench and the corners but no rows, finds the run folder by its
       corner, and prints signoff's own error when the run cannot be made.
     - ``tests/test_measure.py`` (a run named in signoff's number form, no
       run of the corner, two runs of the corner), ``make vco
       CORNER=nokit``.
   * - M3
     - The README and datasheet quoted an earlier commit's CI run for the
       tree.
     - Minor
     - Each figure names the run that made it. Where a run of an earlier
       commit stands for the tree, its circuits, benches and configurations
       were compared with the tree's and its figures with the final CI run.
     - README Section 2, datasheet Section 7.

2 Runs for R1 to R4
===================

R1 and R4 are covered by the vco bench at 20 and 200 uA, and R2 and R3 by the
bias_op and replica_loop benches. All three run at every corner in the
sign-off run, so the slow cold and fast hot corners that these cases name are
among them. The figures of that run are in the README (Section 2) and in the
design notes (Section 3), which also keep the bias_op figures at 20 uA.

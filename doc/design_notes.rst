=============================================
Quadrature ring VCO: design notes
=============================================

These notes keep each design failure met while the VCO was designed, with its
cause and the fix taken, and the runs that a figure in the datasheet rests on.
Entries 1.1 to 1.10 come from the first cut, which was simulated as a
schematic with estimated wire loads. From entry 1.11 on, the ring and replica
bias are drawn (``layout/qvco_core.py``) and every run of
``signoff/qvco.toml`` simulates the extracted core, with the converters,
enable block and prescaler as schematics, unless it says ``--schematic``.
Runs named ``signoff sim`` were made on one bench at one corner.

1 Design failures
=================

Each entry gives what was seen, the cause and the fix.

1.1 Replica OTA tail starved
----------------------------

Seen: vrep sat 30 mV from Vbp while the ring ran at 20 uA, and the OTA tail
carried 0.25 uA with 7 mV across it (tt).

Cause: the input pair was drawn at L = 0.5 um. Its threshold is higher than
that of the minimum-length load, so at its low current density it still needed
the full Vsw of the load and left nothing for the tail.

Fix: the pair is 80/0.15 um, fifteen times below the load's current density,
so its Vsg sits about 0.1 V under Vbp. The tail is 30/0.15 um with its gate at
Vbp and runs in triode with 0.1 to 0.3 V across it.

1.2 Transient time step changed the frequency by 10 %
-----------------------------------------------------

Seen: the whole VCO at 200 uA, tt, ran at 1.90 GHz with a 2 ps step limit and
1.70 GHz with 10 or 20 ps, and duty moved from 51 % to 46 or 56 %.

Cause: ngspice's default truncation-error tolerance let the integrator take
steps too long for the ring's edges.

Fix: ``.option trtol=1`` with a 10 ps step limit gives 1.894 GHz against
1.897 GHz at 2 ps, at about a quarter of the run time.

1.3 Enable switch too weak at ss_cold
-------------------------------------

Seen: at ss_cold and 200 uA the ring gate line took over 40 ns to reach Vbn,
and the ring started 45 ns after enable.

Cause: Vbn is 1.0 V there. The NMOS of the transmission gate stops near
0.8 V, and the PMOS, with its n-well at vdd, has a body-raised threshold and
only 1 V of gate drive.

Fix: the PMOS has its own n-well tied to vbn (the line only ever charges from
vbn, so its junctions stay reverse biased). The line now settles in about
4 ns.

1.4 First converter designs
---------------------------

Five first-stage topologies were tried before the first cut's converter:

- A Bazes self-biased stage directly on the ring nodes starved its tail and
  gave no output at ss_cold, ff_cold or ff_hot once widened.
- An NMOS pair with diode loads in front of a Bazes stage gave no output at
  ss_cold, because a diode Vsg of 1.0 V and a tail Vgs of 0.75 V exceed
  1.62 V.
- A delay cell with current-source loads at half its tail latched both
  outputs high at 20 uA, because nothing set its common mode.
- PMOS devices with their sources at vdd, gated by the ring nodes, into an
  NMOS mirror worked at every corner, but the nodes cross where both PMOS are
  near threshold (the crossing lies Vsw/2 below vdd and Vsw is one threshold
  plus a small overdrive). Mismatch then gave 15 to 37 degrees of
  quadrature error at 1 GHz.
- The instance port order of the converter once put out and enb in the wrong
  places, so the outputs drove the enable net and the operating point was
  singular. The port list was reordered.

The first cut's converter was an NMOS pair with a PMOS mirror and its tail on
the switched ring gate line. It was replaced (entry 1.12).

1.5 Duty cycle from the mirror delay
------------------------------------

Seen: 55 to 63 % duty at 200 uA, ss_cold, and 41 to 46 % at 20 uA, ff_cold.

Cause: one edge of the converter passes through the mirror and the other does
not, and the output inverters add their own difference.

Fix in the first cut: ``qvco_phase_lock`` tied the first-inverter outputs of
each complementary pair (0 and 180, 90 and 270, and the dummy pairs) with
cross-coupled inverters at three quarters of the first inverter's strength. At half strength ff_hot
still read 55.6 % at 1 GHz. Two equal keep-alive sinks in the converter keep
its mirror from cutting off between edges, which moved the mirror output's
duty at ff_hot from 60.6 to 59.0 %. At 1 GHz, ff_hot, the outputs read
53.6 %. The lock was removed with that converter (entries 1.11 and 1.12).

1.6 Slow start-up at 20 uA
--------------------------

Seen: at 20 uA the outputs were valid 5 to 12 ns after enable, but the ring
common mode kept drifting for 60 to 110 ns, so ``startup_ns`` read 61 ns at tt
and 113 ns at ff_cold.

Cause: the ring gate line takes its charge from Vbn at enable. At 20 uA the
tails run near weak inversion, so a Vbn dip of 20 to 36 mV cut the ring current
by up to 40 %, and the replica loop (5 MHz unity gain at 20 uA, tt) restored
it slowly.

Fix: the ring and replica tails are 6/0.15 um instead of 10/0.3 um (a third
of the gate area), the OTA carries three times the current (unity gain
26 MHz at 20 uA, tt), and the Vbn decoupling is 1.6 pF, small enough for the
loop to restore the dip within a few ns. Start-up at 20 uA is now 11 ns at tt
and 20 ns at ff_cold.

1.7 Quadrature error under mismatch (first cut)
-----------------------------------------------

Seen: with ten fixed-seed mismatch samples at 1 GHz, tt, the worst adjacent
phase error is 4.2 to 14.0 degrees against the 5 degree limit (sign-off run). The ring's own
differential crossings stay within 1 degree of quadrature.

Cause: each converter takes about 200 ps from the ring crossing to its
output, mostly the slew of its mirror output at the converter tail current.
The tail device is small and near weak inversion, so its mismatch moves that
slew, and the four delays spread over about 23 ps.

Later work on this row is in entry 1.13 and Section 4.

1.8 Supply sensitivity above the target (first cut)
---------------------------------------------------

Seen: a 100 mV static supply step at 800 MHz moves the frequency by 1.3 to
1.5 % at tt and 2.85 and 3.02 % at ss_cold and ff_cold (sign-off run; the
limit is 2 %, the design target 1 %). Widening the tails to 12 um took ss_cold
only from 2.9 to 2.6 %, so that change was not kept.

Cause: Vsw and the replica tail current hold within 0.5 % (ss_cold, 1.62 and
1.72 V), and the ring nodes keep their levels against vdd. The ring nodes move
up with vdd, so what they see against the substrate (NMOS drain junctions and
the gate capacitance of the off input devices) falls. This is the likely
cause and has not been isolated by a run.

A later run isolated a different cause, which entry 1.14 and Section 5
keep. The junction explanation above did not survive it.

1.9 OTA mirror out of headroom at ss_hot, 200 uA
------------------------------------------------

Seen: at ss_hot and 200 uA the ring did not start and the replica loop's DC
gain was -1.4 dB. vrep sat 93 mV under Vbp and the replica tail was in
triode.

Cause: the OTA carries up to twice the tuning current there (184 uA a side).
Its 4/1 um NMOS mirror diode then needed 1.33 V, which left the mirror-side
input device 61 mV across it, so the OTA had no gain.

Fix: the mirror is 8/0.5 um. The loop now has 21 dB of DC gain and 91 degrees
of phase margin at ss_hot, 200 uA.

1.10 Prescaler
-------------

- At 0.1 GHz input, ff_hot, the second stage lost counts (ratio 12). A
  0.15 um pfet_01v8 leaks about 90 nA there and raised a held low node to
  0.5 V in the 20 ns hold. The two PMOS facing floating nodes are now
  0.20 um long, which cuts the leakage to under 1 nA.
- A weak keeper tried first also discharged a correct high sample and stuck
  the divider at every corner. It was removed.
- The dummy load read 6 to 12 % above the prescaler's clock input until its
  copies of the long PMOS got the same length and the same terminal states.
  It now matches within 2.3 %.

1.11 Disabled state drew more than the running ring
---------------------------------------------------

Seen: with en low the vco bench drew 1.07 mA (ss_cold), 1.75 mA (tt) and
2.72 mA (ff_cold) at 20 uA, against 0.43 to 0.78 mA running, and ck0 or ck90
sat high.

Cause: both ring nodes sit at vdd while the tails are off, so each
converter's PMOS mirror reached sw through the input pair, and the hold
device XNH fought it (97 to 211 uA in each of eight converters, sw left at
0.44 to 0.89 V). The cross-coupled duty locks added 0.2 to 0.5 mA and chose
which phases sat high.

Fix: each converter now holds its first-stage outputs at vdd through two
0.42 um PMOS gated by en. The converter tail is off then, so they fight
nothing, and three inversions bring every phase to vss. The duty locks are
gone (entry 1.12). The prescaler runs from a rail switched by enb (entry
1.17). The disabled bench reads every phase below 0.1 mV, no ckdiv edge, and
converter current below 0.1 uA at every corner and both tuning ends (runs of
the disabled bench at each corner); the sign-off figures are in Section 3.

1.12 Converter redesign
-----------------------

The converter had to take less delay and less input load than the first
cut's (about 200 ps and 10.9 fF on each ring node), match better, and stay
off while disabled. Each attempt below was run on the whole VCO with the
extracted core, and its converter alone in a scratch harness (two
converters on ideal quadrature sines of the tt ring swing, 1 GHz, 20 fixed
seeds, not kept in the project).

- One converter per delay cell, so each ring node drives exactly one gate:
  an NMOS pair (2.4/0.2 um) with PMOS diode loads and half-size
  cross-coupled loads, then two complementary self-biased stages. All
  phases stuck low at ss_cold, 200 uA, because a PMOS-diode-loaded stage
  sits about 1 V below vdd there, too low for the self-biased stage's NMOS
  half. That stage was dropped.
- Cross-coupled loads at twice the diode width, so the first stage
  regenerates and its outputs swing nearly rail to rail, then plain
  inverters. Ten samples at 1 GHz, tt, read 1.45 to 6.05 deg and duty up to
  56.5 %.
- A duty lock gated by en between the first inverters. It slowed each edge
  by about 180 ps and let each phase's slow edge pull the other's fast one,
  and ten samples read 1.9 to 11.8 deg. It was dropped.
- A 16/0.3 um tail for matching put 164 fF on the ring gate line, vbn
  dipped 10 % at enable and start-up at ff_cold, 20 uA read 32.45 ns. The
  tail is 12/0.2 um (about 80 fF for four converters).
- The output inverters are skewed (second 1.5/8 um, third 6/6 um) to slow
  the rising output by the extra high time of the slow first-stage rise.
  Nominal duty at 1 GHz reads 49.0 to 50.8 % over the corners.

The input load is 4.8 to 6.1 fF per ring node over the corners (5.6 fF at
tt, against 12.5 fF for the first cut's pair of converters on each cell).
The delay from the input crossing to the phase's mid-rail rise is still
202 ps at tt and 286 ps at ss_cold.

1.13 Quadrature error (open)
----------------------------

Seen: with the new converter, ten fixed-seed samples at 1 GHz, tt, read
1.52 to 5.84 deg in one run and 2.33 to 7.44 deg in another with the supply
fix of entry 1.14 in the core cells, two of ten above 5 deg in each. The
sign-off figure is in Section 3, and the 200-sample run in Section 8.

Cause: the split run of Section 4 puts about 1.4 deg of spacing sigma in
the ring (the PMOS loads) and 1.5 to 2.05 deg in the converters, where the
input pair dominates. The first stage balances one PMOS Vsg below vdd
(0.39 V at ss_cold, 1.07 V at ff_hot) while the first inverter's threshold
moves only from 0.74 to 1.02 V, so the inverter fires away from the balance
point on a slower part of the edge, and pair offset becomes time. Four
times the pair area, the loads at L = 0.3 um, four times the inverters and
twice the tail each left the converter above 1.65 deg. A larger pair adds
ring-node capacitance at about 2.4 % of frequency per fF.

Fix: none that meets the row yet. The attempts above are the recorded
attempts, and the row stays in ``signoff/pending`` with its figure. A
larger, separate Vbp device in the ring loads (its gate is on Vbp, not on
the node) has not been tried.

1.14 Supply sensitivity from the tail
-------------------------------------

Seen: 3.02 % at ff_cold and 2.85 % at ss_cold for 100 mV at 800 MHz. With
the new converter the figures were 3.53 % and 1.95 %.

Cause: the isolation run of Section 5 showed that the tail current's
dependence on vdd dominates. At ff_cold the tail's drain-induced barrier
lowering at L = 0.15 um gives a gds/Id of 0.6 to 0.8 /V, which the replica
corrects only in part. At ss_cold the ring's tail node dips to 0.1 to 0.4 V
at each input crossing and enters triode, while the replica's never does.

Failed fixes: an 8/0.25 um tail halved ff_cold but took ss_cold to 5.0 %,
because a sharper knee makes the triode dip matter more. 6/0.18, 12/0.15 and
16/0.25 um tails, a 2 or 8 um replica input device and an 8 um pair all
left one cold corner above 2 %. A replica whose pair is driven from the ring
(so its tail sees the ring tail's waveform) gave 9.9 and 4.4 %. A 150 fF
capacitor from each tail to vss held the dip, but at ff_cold, 100 uA it let
the common mode oscillate (ck0 stuck, the cells' common mode from 1.06 to
1.82 V) because it lowered the common-mode tail impedance as well.

Fix: tails of 8/0.25 um in the ring and the replica, and two 5 by 5 um MIM
capacitors (45 to 61 fF) between the tails of cells 0 and 2 and of cells 1
and 3. Those tails dip in antiphase at twice the ring frequency, so the
capacitors hold the dips, while a common-mode excursion moves both plates
together and sees none of them. The schematic then read at most 1.16 % at
ff_cold and at most 0.65 % elsewhere, and ``signoff sim`` of supply_step at
ff_cold on the extracted core read 0.866 %.

1.15 Start-up at 20 uA after the tail change
--------------------------------------------

Seen: with the 8/0.25 um tails, start-up at 20 uA read 32 ns at ss_cold and
ff_cold.

Cause: the larger tail gates take about 9 % of vbn at enable, and with
1.6 pF on vbn the loop took 25 ns to restore it while the ring common mode
drifted.

Fix: the vbn decoupling is two 14 by 14 um MIMs (0.8 pF). The dip is deeper,
but the loop's time constant scales with the capacitor and it recovers
sooner. ``signoff sim`` of the vco bench at ff_cold, 20 uA reads 20.64 ns on
the extracted core.

1.16 Prescaler nodes float while disabled
-----------------------------------------

Seen: at ff_hot, 20 uA the disabled IP drew 116 uA more than its bound and
ckdiv made one edge.

Cause: with ck0 held low the TSPC output nodes float. At 110 C they leak to
1.0 to 1.34 V within 1.5 us, and the static inverters behind them conduct
about 150 uA.

Fix: the prescaler runs from a rail that an 8/0.15 um PMOS switches off
while enb is high, and a 0.42 um NMOS holds ckdiv low meanwhile. Every state
lies in the divider's cycle, so it needs no reset when the rail returns. The
prescaler alone still divides by 16 at 0.1, 1 and 2.5 GHz at ss_cold and
ff_hot.

1.17 Layout
-----------

- LVS failed while the schematic tail was 8/0.25 um and the drawing 6/0.15.
  The drawing now takes every device size from one table at the top of the
  script, which matches the schematics.
- With the 8/0.25 um tail the kick devices lay 0.17 um from it (266
  difftap.3 errors). They move to a band above the tail where they do not
  fit beside it.
- Magic extracted 77 fF from vbn to vss, counting met4 over the MIMs' met3
  bottom plates although capm lies between them at vbn. The top plates are
  now contacted by one 1 um met4 strap, and vbn to vss fell to 14.4 fF.
- The tail nodes carry unequal wiring (tail0 4.94, tail1 4.32, tail2 7.19,
  tail3 6.24 fF), because the bottom plates of the tail capacitors add their
  own met3 capacitance to tail2 and tail3. This is open and has not been
  measured against the quadrature.
- Two trials broke LVS (a via pad of a riser touching the vss row, and the
  dummies' grounded inputs losing their path to vss without shield row 0).
  Neither reached the script.

1.18 Low level one stage delay after the crossing
-------------------------------------------------

R1 asks that a falling ring node lie within 10 % of the swing above Vbp one
stage delay after its mid-swing crossing. The first cut read 6.5 to 24 %
(24 % at ff_cold, 20 uA). Three attempts were recorded:

1. Tails 8/0.25 um alone: 22.8 % at ff_cold, 20 uA. The tail's output
   resistance is not what leaves the node high.
2. An ideal 80 fF from each tail to vss: 1.8 to 5.5 % at the ff corners.
   The tail no longer dips at the crossing, and the charge it lent returns
   through the on-side device just after, so the falling node gets more
   than the tail current for part of a stage delay.
3. The tail capacitors of entry 1.14: -8.2 to +5.6 % at every corner and
   both tuning ends on the schematic. ``signoff sim`` of the vco bench at
   ff_cold, 20 uA reads 8.64 % on the extracted core.

The figure of the sign-off run at every corner is in Section 3.

1.19 Core wiring above its budget (open)
----------------------------------------

Seen: each ring node carries 7.43 to 7.46 fF of the core's own wiring,
against a budget of 5 fF (Section 6).

Cause: about 3.3 fF per node is set by the device layout (the load drains'
li beside the vdd source li, about 1.6 fF, the input drain against the tail
node, the kick and the next cell's gate poly). With the replica in the
middle of the row the o1 and o3 links span three cell pitches (11.4 um), and
a matched track that long costs about 1 fF on any layer. Wider shield gaps
lengthen every vertical line by as much as they save, and removing the
shields gives 6.1 to 6.7 fF but unlike neighbours for different phases.
The replica at one end of the row gave 6.63 to 6.68 fF, matched, but gives
up the common centroid of the ring cells about the replica, so it was not
taken.

Fix: none. The extracted core still meets the frequency rows (Section 6),
and the budget stays open in ``signoff/pending``.

2 Simulation cost
=================

One whole-VCO run of the vco bench at tt takes about 0.4 CPU seconds per
simulated nanosecond on this machine (60 ns at 200 uA in 25 s, one thread).
The 20 uA runs simulate 480 ns
because the divide ratio needs two whole ckdiv periods at about 0.2 GHz.
The whole of ``.ci/run`` on a clean clone took about 28 minutes on 8 cores
while ``make mismatch`` shared the machine. Of that, the VCO's rows took
20 minutes and its planted fault 2 minutes.

3 Corner runs
=============

The tables below are from the sign-off run that CI made on a clean clone of
the commit that drew the core (``.ci/run``, which runs ``signoff run
signoff/qvco.toml``), on the extracted core with the other blocks as
schematics. signoff's tables label these figures "schematic", because the
converters, enable block and prescaler have no layout yet. The first table
holds the vco bench at both tuning ends. fall_residual_pct is how far a
falling ring node still lies above its low level (Vbp) one stage delay after
its mid-swing crossing, as a share of the swing (row low_level, within
+/- 10 %).

.. list-table::
   :header-rows: 1

   * - Corner
     - f, 20 / 200 uA (GHz)
     - Start-up, 20 / 200 uA (ns)
     - cm_band, 20 / 200 uA (mV)
     - fall_residual, 20 / 200 uA (%)
     - Re-enable, 200 uA (ns)
   * - tt
     - 0.1887 / 1.4298
     - 9.72 / 1.96
     - 3.88 / 5.98
     - -6.15 / -1.23
     - 1.95
   * - ss_cold
     - 0.1457 / 1.1970
     - 24.32 / 6.65
     - 6.92 / 10.50
     - -5.06 / -1.57
     - 6.62
   * - ss_hot
     - 0.2282 / 1.4633
     - 4.91 / 2.29
     - 6.45 / 3.51
     - -7.69 / 4.17
     - 2.28
   * - ff_cold
     - 0.2397 / 1.4433
     - 20.64 / 1.78
     - 10.83 / 3.07
     - 8.64 / 0.12
     - 1.78
   * - ff_hot
     - 0.2976 / 1.8697
     - 7.23 / 1.50
     - 2.89 / 1.71
     - -3.10 / 5.05
     - 1.49

Every divide ratio read 16.00. The second table holds the 1 GHz and
800 MHz benches with no mismatch, and the replica loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - itune for 1 GHz (uA)
     - Duty, four phases (%)
     - Quadrature, nominal (deg)
     - Power at 1 GHz (mW)
     - Supply step shift (%)
     - Phase margin, 20 / 200 uA (deg)
   * - tt
     - 131.7
     - 50.73 to 50.80
     - 0.70
     - 6.13
     - 0.03 (down), 0.01 (up)
     - 85.5 / 85.3
   * - ss_cold
     - 159.7
     - 49.30 to 49.42
     - 0.73
     - 5.07
     - 0.77
     - 87.9 / 85.2
   * - ss_hot
     - 120.8
     - 49.47 to 49.54
     - 0.61
     - 4.87
     - 0.08
     - 83.9 / 87.5
   * - ff_cold
     - 121.3
     - 49.98 to 50.03
     - 0.55
     - 6.91
     - 0.87
     - 88.6 / 87.0
   * - ff_hot
     - 90.8
     - 48.99 to 49.02
     - 0.41
     - 7.30
     - 0.57
     - 86.1 / 86.0

Ten fixed-seed mismatch samples at 1 GHz, tt, read 5.37, 4.45, 6.06, 3.50,
6.12, 2.18, 2.29, 4.17, 2.46 and 3.86 deg of worst adjacent-phase error, so
three of ten miss the 5 deg limit (entry 1.13). The disabled bench read
every phase below 0.1 mV, no ckdiv edge and 30.1 (ff_hot, 20 uA) to
462.0 uA (ff_cold, 200 uA) below six tuning currents plus 20 uA. Bias
settling after the supply ramp took at most 0.022 us, and the balanced-point
gain (bias_op, on the core's cell schematics) was 2.99 at ff_hot to 7.92 at
ss_cold. The phase-noise estimate at tt reads -89.06 dBc/Hz at 1 MHz.

The bias_op bench of the same run gives the saturation margin
(|Vds| - |Vdsat|) of each OTA and tail device and the delay cell's gain at
its balanced point, at 20 uA, on the core's cell schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA tail (mV)
     - OTA pair (mV)
     - OTA mirror (mV)
     - Replica tail (mV)
     - Cell tail at balance (mV)
     - Gain at balance
   * - tt
     - 108
     - 883 / 809
     - 589 / 663
     - 778
     - 332
     - 4.76
   * - ss_cold
     - 68
     - 726 / 645
     - 658 / 739
     - 526
     - 35
     - 7.92
   * - ss_hot
     - 65
     - 680 / 628
     - 555 / 607
     - 590
     - 262
     - 5.47
   * - ff_cold
     - 176
     - 1065 / 963
     - 604 / 706
     - 981
     - 455
     - 3.91
   * - ff_hot
     - 154
     - 988 / 940
     - 522 / 569
     - 1010
     - 743
     - 2.99

The OTA tail is meant to run in triode (entry 1.1). The cell tail at the
balanced point keeps 35 mV of margin at ss_cold, 20 uA.

4 Quadrature split run
======================

Two scratch runs, not kept in the project, split the quadrature error
between the ring and the converters. Mismatch was taken out of one device
group at a time by giving its devices mult = 1e6, which the kit's mismatch
term divides by and nothing else reads.

The first ran the first cut's whole VCO at 1 GHz, tt, with ten fixed seeds.
The ring's own spacings, read from its differential crossings with each
cell's DC differential offset removed, had a standard deviation of 1.42,
1.24, 1.53 and 1.42 deg for the four adjacent spacings (worst 3.04 deg). With
no mismatch in the delay cells the ring read 0.13 to 0.25 deg. Taking the
mismatch out of the PMOS loads alone took the worst sample from 5.56 to
0.67 deg of ring error, while the input pairs made no difference. The first
cut's converters and buffers alone gave 3.7 to 6.4 deg worst.

The second ran two of the present converters on ideal quadrature sines of
the tt ring swing (1.31 +/- 0.42 V at 1 GHz) with 20 fixed seeds. The
spacing sigma was 1.54 to 2.05 deg. Without mismatch in the input pair it
fell to 1.1 to 1.3 deg, without it in the PMOS loads to 1.0 to 2.0 deg,
without it in the tail to 1.3 to 2.0 deg, and without any in the input
stage to 0.6 to 0.75 deg. The budget for the whole IP is 1.2 deg of sigma
for each adjacent spacing (3.3 ps at 1 GHz).

5 Supply isolation run
======================

A scratch deck, not kept in the project, ran the whole VCO at the
supply_step bench's 800 MHz tuning current with a 100 mV step in four
forms: live (A), with Vsw and the ring gate line held at their values
before the step (B), with ideal ring tail currents and Vsw held (C), and as
C with the converters and prescaler removed (D). The ring frequency was read
from o0 between 25 and 50 ns, so A differs a little from the bench's ck0
figure. The table gives the shift for +100 mV at ss_cold and -100 mV at
ff_cold. The middle column has the present converter with the first cut's
core, and the last the present core with 1.6 pF on vbn, before entry 1.15
halved it.

.. list-table::
   :header-rows: 1

   * - Case
     - First cut, ss_cold / ff_cold (%)
     - Present converter, ss_cold / ff_cold (%)
     - Present core, ss_cold / ff_cold (%)
   * - A, live
     - +2.86 / -3.03
     - +1.98 / -3.53
     - +0.56 / -0.95
   * - B, bias frozen
     - +5.63 / -7.81
     - +5.21 / -8.22
     - +0.63 / -2.16
   * - C, ideal tails, Vsw frozen
     - -0.89 / +0.30
     - -0.58 / -0.59
     - -0.81 / -0.02
   * - D, as C, no converters
     - +0.34 / -0.34
     - +0.33 / -0.34
     - -0.23 / -0.14

With ideal tails the shift falls to under 1 %, so the tail current's
dependence on vdd was the cause, and the replica loop corrected only part
of it (A against B). The present core (entry 1.14) cuts the frozen-bias
sensitivity by a factor of four to eight.

6 Drawn core
============

6.1 Wiring on the ring nodes
----------------------------

The table gives the core's own wiring on each ring node, the sum of every
capacitor that extraction adds to the node in ``build/extracted/qvco_core.spice``
(``signoff extract signoff/core.toml qvco_core``), for the first drawing and
for the present one.

.. list-table::
   :header-rows: 1

   * - Drawing
     - o0p
     - o0n
     - o1p
     - o1n
     - o2p
     - o2n
     - o3p
     - o3n
   * - First, tails 6/0.15 um
     - 7.57
     - 7.59
     - 7.58
     - 7.57
     - 7.59
     - 7.55
     - 7.57
     - 7.59
   * - Present
     - 7.44
     - 7.46
     - 7.46
     - 7.44
     - 7.46
     - 7.43
     - 7.44
     - 7.46

The first drawing's split for one node was 2.8 fF in its channel track,
1.28 fF in the output line, 1.96 fF in the load drains, their bar and the
diode gates, 0.39 fF in the input drain, 0.18 fF in the kick device and
1.25 fF in the next cell's gate line and poly. Every node lies within
0.03 fF of the others, so the links add no phase error of their own. The
budget of 5 fF is not met (entry 1.19). At ss_cold and 200 uA the ring
frequency falls by about 2.4 % for each fF added to every node.

6.2 Extracted against schematic frequency
-----------------------------------------

The table gives the vco bench's frequency on the schematic core
(``signoff sim signoff/qvco.toml vco --schematic`` at every corner, on the
same cells) and on the extracted core (the sign-off run of Section 3). The converters, enable block and
prescaler are schematics in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, 20 / 200 uA (GHz)
     - Extracted, 20 / 200 uA (GHz)
     - Extracted against schematic, 20 / 200 uA (%)
   * - tt
     - 0.2279 / 1.7744
     - 0.1887 / 1.4298
     - -17.2 / -19.4
   * - ss_cold
     - 0.1757 / 1.5166
     - 0.1457 / 1.1970
     - -17.1 / -21.1
   * - ss_hot
     - 0.2805 / 1.8309
     - 0.2282 / 1.4633
     - -18.6 / -20.1
   * - ff_cold
     - 0.2819 / 1.7646
     - 0.2397 / 1.4433
     - -15.0 / -18.2
   * - ff_hot
     - 0.3648 / 2.3198
     - 0.2976 / 1.8697
     - -18.4 / -19.4

The core's wiring costs 15 to 21 % of the frequency. The 200 uA row keeps
20 % of margin at ss_cold on the extracted core (1.197 GHz against 1.0 GHz),
and the 20 uA row 40 % at ff_hot (0.298 GHz against 0.5 GHz), so the tail
current per tuning current was left as it is.

7 Crossings
===========

``make crossings`` ran each block's shortest bench once at four corners
outside the specification's five (``benches/crossings.toml``, run folder
``build/crossings``, made before the disabled bench was added to it): ss at -40 C and 1.62 V with typical passives, ff at
110 C and the low supply of 1.62 V, ss at -40 C and 1.62 V with resistors
and capacitors low, and ff at 110 C and 1.98 V with resistors and
capacitors high. It simulated the extracted core with the other blocks as
schematics. Every row held at the specification's limits, so no case was
added to ``signoff/qvco.toml``. Duty is the range over the four phases at
1 GHz, with no mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - f, 20 / 200 uA (GHz)
     - Start-up, 20 / 200 uA (ns)
     - Duty (%)
     - Phase margin, 20 / 200 uA (deg)
     - Bias settling, 20 / 200 uA (us)
     - Prescaler ratio
   * - ss, -40 C, 1.62 V, typical RC
     - 0.153 / 1.201
     - 23.86 / 6.64
     - 49.26 to 49.38
     - 87.4 / 84.1
     - 0.018 / 0.011
     - 16
   * - ff, 110 C, 1.62 V
     - 0.282 / 1.813
     - 4.62 / 1.80
     - 52.68 to 52.73
     - 87.3 / 89.8
     - 0.021 / 0.011
     - 16
   * - ss, -40 C, 1.62 V, RC low
     - 0.161 / 1.204
     - 23.41 / 6.62
     - 49.21 to 49.34
     - 86.6 / 82.8
     - 0.018 / 0.011
     - 16
   * - ff, 110 C, 1.98 V, RC high
     - 0.283 / 1.832
     - 7.32 / 1.52
     - 49.75 to 49.79
     - 87.7 / 87.9
     - 0.022 / 0.011
     - 16

Every divide ratio of the vco bench read 16. The common-mode band of the
start-up measure reached 14.64 mV at ff, 110 C, 1.62 V, 20 uA, against the
15 mV that it allows. The disabled bench ran at the same four corners in a
second run of the same configuration (``build/crossings_disabled``): every
phase below 0.1 mV, no ckdiv edge, and 30.1 to 356.8 uA left below six
tuning currents plus 20 uA. At 110 C its converter_ua reads -3.7 to
-7.7 uA, because the PMOS drain probes then carry the drain junctions'
leakage from the n-well, so that figure is only a guide and the current
bound is read at the supply.

8 Mismatch, 200 samples
=======================

``make mismatch`` ran the vco_1ghz bench on 200 fixed-seed mismatch samples
at tt (``signoff sim signoff/qvco.toml vco_1ghz --corner tt --samples 200
-j 8``, extracted core, converters schematic), then ``python3 -m
measure.mismatch build/mismatch/spec/vco_1ghz``. Each sample searches its own
tuning current for 1 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Standard deviation
     - Worst
     - Within the limit
   * - Quadrature error, worst adjacent spacing (deg)
     - 4.19
     - 1.73
     - 10.29
     - 143 of 200 at most 5 deg
   * - Duty, each phase (%)
     - 50.80
     - 0.91
     - 53.86
     - 200 of 200 within 45 to 55 %
   * - Spacing ck0 to ck90 (deg)
     - 89.30
     - 3.12
     -
     -
   * - Spacing ck90 to ck180 (deg)
     - 90.17
     - 2.80
     -
     -
   * - Spacing ck180 to ck270 (deg)
     - 89.51
     - 2.77
     -
     -
   * - Spacing ck270 to ck0 (deg)
     - 91.02
     - 2.89
     -
     -

Each adjacent spacing has 2.8 to 3.1 deg of standard deviation against the
budget of 1.2 deg, so the quadrature row is far from met (entry 1.13). The
first reading of this run failed five samples, because the measure named the
converged run's folder by rounding the logged tuning current (to 0.001 uA) a
second time. It now takes the nearest folder within 0.01 uA, and a test
holds that case. The figures above are that measure's second reading of the
same run.

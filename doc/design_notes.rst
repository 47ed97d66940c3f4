=============================================
Quadrature ring VCO: design notes
=============================================

These notes keep each design failure met while the first cut was designed,
with its cause and the fix taken. All runs are schematic runs with estimated
wire loads, made with ``signoff sim`` on one bench at one corner.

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

Five first-stage topologies were tried before the present one:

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

The converter is now an NMOS pair with a PMOS mirror and its tail on the
switched ring gate line, so both input devices are well on where the nodes
cross and the converter is off while the ring is disabled.

1.5 Duty cycle from the mirror delay
------------------------------------

Seen: 55 to 63 % duty at 200 uA, ss_cold, and 41 to 46 % at 20 uA, ff_cold.

Cause: one edge of the converter passes through the mirror and the other does
not, and the output inverters add their own difference.

Fix: ``qvco_phase_lock`` ties the first-inverter outputs of each complementary
pair (0 and 180, 90 and 270, and the dummy pairs) with cross-coupled inverters
at three quarters of the first inverter's strength. At half strength ff_hot
still read 55.6 % at 1 GHz. Two equal keep-alive sinks in the converter keep
its mirror from cutting off between edges, which moved the mirror output's
duty at ff_hot from 60.6 to 59.0 %. At 1 GHz, ff_hot, the outputs now read
53.6 %; the rest comes from the mirror, which still turns off more slowly than
it turns on.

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

1.7 Quadrature error under mismatch (open)
------------------------------------------

Seen: with ten fixed-seed mismatch samples at 1 GHz, tt, the worst adjacent
phase error is 4.2 to 14.0 degrees against the 5 degree limit (sign-off run). The ring's own
differential crossings stay within 1 degree of quadrature.

Cause: each converter takes about 200 ps from the ring crossing to its
output, mostly the slew of its mirror output at the converter tail current.
The tail device is small and near weak inversion, so its mismatch moves that
slew, and the four delays spread over about 23 ps.

Fix: not yet made. A shorter converter delay, or a tail current that does not
set the delay, is needed. The row stays in ``signoff/pending`` with its figure.

1.8 Supply sensitivity above the target
---------------------------------------

Seen: a 100 mV static supply step at 800 MHz moves the frequency by 1.3 to
1.5 % at tt and 2.85 and 3.02 % at ss_cold and ff_cold (sign-off run; the
limit is 2 %, the design target 1 %). Widening the tails to 12 um took ss_cold
only from 2.9 to 2.6 %, so that change was not kept.

Cause: Vsw and the replica tail current hold within 0.5 % (ss_cold, 1.62 and
1.72 V), and the ring nodes keep their levels against vdd. The ring nodes move
up with vdd, so what they see against the substrate (NMOS drain junctions and
the gate capacitance of the off input devices) falls. This is the likely
cause and has not been isolated by a run.

Fix: not yet made. Fewer NMOS junctions on the ring nodes would help.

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

2 Simulation cost
=================

One whole-VCO run of the vco bench at tt takes about 0.4 CPU seconds per
simulated nanosecond on this machine (60 ns at 200 uA in 25 s, one thread).
The 20 uA runs simulate 480 ns because the divide ratio needs two whole ckdiv
periods at about 0.25 GHz.

3 Corner runs
=============

The tables below are from the sign-off run (``signoff run signoff/qvco.toml``,
as CI runs it) on the schematic with estimated wire loads. The first table
holds the vco bench at both tuning ends. fall_residual_pct is how far a falling
ring node still lies above its low level (Vbp) one stage delay after its
mid-swing crossing, as a share of the swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - f, 20 uA (GHz)
     - f, 200 uA (GHz)
     - startup, 20 / 200 uA (ns)
     - cm_band, 20 / 200 uA (mV)
     - fall_residual, 20 / 200 uA (%)
   * - tt
     - 0.230
     - 1.526
     - 11.8 / 1.8
     - 9.5 / 4.4
     - 14.4 / 12.3
   * - ss_cold
     - 0.164
     - 1.197
     - 21.5 / 3.1
     - 11.4 / 6.7
     - 12.1 / 6.5
   * - ss_hot
     - 0.245
     - 1.501
     - 7.8 / 1.4
     - 6.9 / 10.2
     - 12.5 / 12.7
   * - ff_cold
     - 0.288
     - 1.714
     - 23.5 / 1.6
     - 10.9 / 9.9
     - 24.0 / 17.2
   * - ff_hot
     - 0.358
     - 2.017
     - 5.6 / 0.9
     - 13.2 / 13.9
     - 15.3 / 16.4

The falling nodes reach Vbp, so the low level is defined, but only ss_cold at
200 uA is within 10 % of it one stage delay after the crossing. That reading of
the R1 test is not met and stays in ``signoff/pending``.

The bias_op bench gives the saturation margin (|Vds| - |Vdsat|) of each OTA
and tail device and the delay cell's differential gain at its balanced point.
The 20 uA figures are from the sign-off run, the 200 uA figures from single
``signoff sim`` runs of the same circuits.

.. list-table::
   :header-rows: 1

   * - Corner, tuning
     - OTA tail (mV)
     - OTA pair (mV)
     - OTA mirror (mV)
     - Replica tail (mV)
     - Cell tail at balance (mV)
     - Gain at balance
   * - ss_cold, 20 uA
     - 67
     - 727 / 632
     - 658 / 753
     - 545
     - 163
     - 8.25
   * - ff_hot, 20 uA
     - 159
     - 982 / 973
     - 522 / 531
     - 1041
     - 795
     - 3.20
   * - ss_cold, 200 uA
     - -31
     - 439 / 296
     - 744 / 885
     - 145
     - -35
     - 7.70
   * - ff_hot, 200 uA
     - 23
     - 623 / 604
     - 602 / 622
     - 609
     - 336
     - 2.60

The OTA tail is meant to run in triode (Section 1.1), and at ss_cold, 200 uA
it does. The cell tail at the balanced point is 35 mV into triode at ss_cold,
200 uA, where the ring still starts in 3.1 ns.

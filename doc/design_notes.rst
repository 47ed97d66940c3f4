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
at half strength. Duty is now 50.4 % at ss_cold, 200 uA, and 52.5 % at
1 GHz, tt.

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
phase error is 1.6 to 13.5 degrees against the 5 degree limit. The ring's own
differential crossings stay within 1 degree of quadrature.

Cause: each converter takes about 200 ps from the ring crossing to its
output, mostly the slew of its mirror output at the converter tail current.
The tail device is small and near weak inversion, so its mismatch moves that
slew, and the four delays spread over about 23 ps.

Fix: not yet made. A shorter converter delay, or a tail current that does not
set the delay, is needed. The row stays in ``signoff/pending`` with its figure.

1.8 Supply sensitivity above the target
---------------------------------------

Seen: a 100 mV static supply step at 800 MHz, tt, moves the frequency by
1.7 to 1.9 % (the limit is 2 %, the plan's target 1 %).

Cause: Vsw and the tail current hold within 0.5 %, but the ring nodes move up
with vdd, so the NMOS drain junctions on them (input pairs, kick devices and
converter inputs) are more reverse biased and lose capacitance.

Fix: not yet made. Fewer NMOS junctions on the ring nodes would help.

1.9 Prescaler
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

The tables below hold the single runs made while designing. CI runs every
bench again at every corner, and its figures are in the README.

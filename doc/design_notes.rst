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
--------------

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

1.13 Quadrature error (first converter)
---------------------------------------

Seen: with the new converter, ten fixed-seed samples at 1 GHz, tt, read
1.52 to 5.84 deg in one run and 2.33 to 7.44 deg in another with the supply
fix of entry 1.14 in the core cells, two of ten above 5 deg in each. The
sign-off run of commit 01eac67 read 1.39 to 9.13 deg, one of ten above
5 deg, and its 200-sample run 140 of 200 within 5 deg (Section 8).

Cause: the split run of Section 4 puts about 1.4 deg of spacing sigma in
the ring (the PMOS loads) and 1.5 to 2.05 deg in the converters, where the
input pair dominates. The first stage balances one PMOS Vsg below vdd
(0.39 V at ss_cold, 1.07 V at ff_hot) while the first inverter's threshold
moves only from 0.74 to 1.02 V, so the inverter fires away from the balance
point on a slower part of the edge, and pair offset becomes time. Four
times the pair area, the loads at L = 0.3 um, four times the inverters and
twice the tail each left the converter above 1.65 deg. A larger pair adds
ring-node capacitance at about 2.4 % of frequency per fF.

Fix: the four sizings above left the converter above 1.65 deg, and a
larger, separate Vbp device in the ring loads could at best have removed the
ring's share: with 2.7 to 2.9 deg of spacing sigma in the 200-sample run of
this converter and 1.4 deg of it in the ring, the rest was about 2.4 deg,
about one sample in seven more than 5 deg off. Entry 1.34 replaced this
converter with one that amplifies before it decides, which meets the row.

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
  own met3 capacitance to tail2 and tail3. Entry 1.29 measures its effect
  on the quadrature.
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

1.19 Core wiring above its budget
---------------------------------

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

Fix: none. The extracted core still meets the frequency rows (Section 6).
The plan's target for a whole ring node is 55 fF with its wiring, and the
model's bias bench reads 39.1 to 42.9 fF at tt on the extracted core
(``model_blocks``, an AC probe of one node with its converter, estimated
top-level wire and the core's extracted wiring, with the converter of
entry 1.34), so only the 5 fF share set
for the core's own wiring is exceeded. That share is a design budget, not a
row of the specification, and is kept here.

1.20 Model stage delay from a driven chain
-------------------------------------------

Seen: the model's first fit took the stage delay from a chain of schematic
delay cells with the ring's loads, driven at a trial period and solved for
T = 8 td. It read 2.5 to 3 % slower than the whole VCO, so the model was
4.6 % low at tt and 7.1 % low at ff_hot (``signoff sim signoff/qvco.toml
model_fit``, extracted core).

Cause: the tail capacitors join each cell's tail to its antiphase partner's.
A partner driven unlike the ring moved the measured delay by 8 %.

Fix: the ring period comes from the extracted core's own ring with its
converter loads and the top cell's estimated wire, started by one kick pulse
on the kick pin (bench ``model_params`` and the ring part of
``model_fit``). At ff_cold it reads the whole VCO within 0.1 % from 20 to
200 uA. The fit currents are 25, 60 and 150 uA, so the compared currents
20, 110 and 200 uA are never fitted.

1.21 Model form at the corners
------------------------------

Seen: with a constant tail gain and a constant delay constant, the model
missed 20 uA at ff_hot by 5.1 % and missed ff_cold by 15 to 22 %.

Cause: the replica loop's offset raises the tail current per tuning current
to 2.0 at 20 uA at ff_hot, where the load's overdrive is lowest. At ff_cold
the delay constant K = T I / (C Vsw) rises from 6.5 to 9.2 between 20 and
200 uA, close to linear in the ring frequency, and the tail current per
tuning current is only 1.71 to 1.82 there. The cause of the rising delay
constant is not isolated.

Fix: the tail current is TAIL_GAIN itune (1 + 2 V_OFFSET / Vov), and
K = K_DELAY + K_SLOPE f, both fitted per corner at 25, 60 and 150 uA. The
model is then within 1.9 to 3.9 % at every corner (Section 3).

1.22 Model fault stopped its own bench
--------------------------------------

Seen: the planted fault half_width_diode gave an error instead of a catch.
At ss_cold the ring bench at 150 uA held three whole periods where four are
needed, so the bench exited before printing the tail gain.

Cause: with the tuning diode at half width every load carries twice the
tuning current and the tail runs near 600 uA at 1.62 V, so the faulty ring
barely oscillates.

Fix: the rows that a fault reruns sit on the bias benches alone
(``model_blocks``: swing, switched tail current and node capacitance), and the
ring benches run only in ``model_fit`` and ``model_params``. The fault now
reads a tail gain of 3.51 to 3.82 at every corner against 1.7 to 2.3.

1.23 Model restart wait went negative
-------------------------------------

Seen: with the fitted enable latency of 2.9 ns the counter bench lost the
counts of its burst rings (two misses, "no count").

Cause: after a restart pulse the model waited T_START less the 5 ns pulse, a
negative delay once T_START came from the ring bench instead of a fixed
20 ns.

Fix: the kick fires as the pulse ends, as in the enable block, and the ring
starts T_START after it. The counter bench reads no miss.

1.24 Counter read short when the ring stopped in the window
-----------------------------------------------------------

Seen: with en taken low 100 reference periods into a window at 110 uA, the
count read 432 against the model's 433.58.

Cause: the two-flop synchroniser of the window loses two ckdiv edges at the
opening and gains them back from the two edges after the closing. A stopped
ring never gives those.

Fix: at done the reference side adds each synchroniser stage that still
holds the open window to the count. The sum does not change as the closing
edges arrive, so a running ring reads as before. The case reads 434.

1.25 Counter setup slack
------------------------

Seen: 0.416 ns of setup slack at the slow corner in one flow run.

Cause: the 12-bit saturation compare went through a 1.7 ns or4_1 at
ss_n40C_1v60 into the count's enable.

Fix: the count register is 13 bits and stops at 4096, so its top bit is the
saturation flag. The slack is 1.379 ns at the slow corner (Section 3).

1.26 Restart time-out spread
----------------------------

Seen: a gate-grounded PMOS source (0.42/20 um) into a capacitor with an
inverter's trip at VDD/2 spread 2.9 to 1 over the corners, slowest at ss_hot.

Cause: the source current falls with hole mobility at 110 C and with the
supply at 1.62 V, and a MIM timing capacitor is high at the slow corners.

Fix: the timer trips just above the NMOS threshold, which falls with
temperature about as fast as the source current, and the timing capacitor is
a PMOS gate. The time-out is 57.3 ns at tt, 35.2 ns at ff_cold and 93.0 ns
at ss_hot (enable block alone, a scratch bench with ck0 stopped). Process
and supply leave the 2.65 to 1 spread. Detectors with a PMOS current load
read 2.7 to 3.1 to 1.

1.27 First restart time-out after enable too long
-------------------------------------------------

Seen: the first time-out after en rose was 60 % long (90 ns at tt, 143 ns
at ss_hot).

Cause: as a source's channel formed at the rising en, the timer took its
drain share of the 70 fF gate charge and fell 0.35 V below vss.

Fix: one small PMOS switches both sources, and the timer clamps let go about
4 ns after en rises (a slow inverter on a MOS capacitor), so the clamp sinks
that charge. The first time-out is 39.7 to 99.5 ns over the corners.

1.28 Restart clear and pulse stages
-----------------------------------

Seen: the timers' clear stage, first with a 4 um channel, was pulled 0.4 V
below vss. A long-channel (8 um) pulse stage coupled the trip edge into its
own output, 0.8 V past both rails.

Cause: the timers' fall couples through the clear gates, and the long gate
couples the trip edge into the pulse stage's output.

Fix: the clear stage is 0.5 um long (its PMOS 0.84 um wide). The pulse is
set by a 1 um driver with a 140 fF MOS capacitor on its output.

1.29 Tail wiring imbalance
--------------------------

Seen: the drawn tail nodes carry unequal wiring from the tail capacitors'
bottom plates (tail0 4.94, tail1 4.32, tail2 7.19, tail3 6.24 fF).

Cause: the bottom plates of the tail capacitors and their links to the
tails are drawn unequally, as the extraction of the core shows.

Fix: none. Its effect was measured. The nominal quadrature error at 1 GHz,
tt, with no mismatch is 0.31 deg on the schematic core (``signoff sim
signoff/qvco.toml vco_1ghz --corner tt --schematic``, run before the restart
path was added) and 0.70 deg on the extracted core in the sign-off run of
that time (0.69 deg in the sign-off run of commit 01eac67, and 0.45 deg
with the converter of entry 1.34 in the run of Section 3). The drawn core's
wiring, the tail imbalance included, so adds about 0.4 deg of systematic
error, against the 5 deg limit and the 2.26 to 2.39 deg of spacing sigma of
Section 8.

1.30 No run needed the start-up kick
------------------------------------

Seen: no transistor run shows the kick or the restart path starting a
stopped ring. From the balanced operating point with en high the extracted
ring started by itself in 3.1 ns (a scratch run of the earlier restart
work). With cell 0, or all four cells, shorted by a transmission gate and
released, the ring started before or without the kick, and with the tuning
current absent vbn held 0.55 V and cell 0 kept a static differential of
-0.45 V (scratch runs of the review of the drawn core, not kept).

Cause: the extracted core's small imbalances (wiring, the kick device on
cell 0 only being driven) and the bench's real edges break the symmetry
that the kick is there to break.

Fix: none is needed in the circuit. The datasheet says plainly that no
transistor run needed the kick, and the restart rows show only that the
path never fires in a normal run and that the ring runs after every event.

1.31 Counter two counts short after a reset with the ring stopped
-----------------------------------------------------------------

Seen: after a reset while ckdiv was stopped, a start, and the ring starting
inside the window, the stored count was two below the ckdiv edges in the
window (878 against 880 at 50 MHz in a randomised bench of the review).
counter_tb's new case reset_ring_stopped (110 uA, en raised 100 periods
into the window) read a count error of 2.21 before the fix.

Cause: the ckdiv side released rst_n through a two-flop synchroniser, which
took the first two ckdiv edges after the reset. A ring that was stopped
through the reset spent them inside the window.

Fix: the ckdiv side takes rst_n directly. rst_n always rises while the
window is closed and while that side's flops hold zero, so no flop can
change on the first edge after the release and no synchroniser is needed.
``make counter`` read 0 failures in 179 checks and a count error of 0.81
(0.62 with the typical set of the converter of entry 1.34), and
``make flow`` reads 1.073 ns of setup and 0.133 ns of hold slack.

1.32 vco bench too short at mid tuning
--------------------------------------

Seen: the vco bench stopped 55 ns after enable above 99 uA. At a mid-range
current at a slow corner (about 0.76 GHz) that held only two ckdiv periods
after start-up, and the divide ratio rightly failed ("the run is too short")
on a sound ring.

Cause: the run length had two fixed values, one for each tuning end.

Fix: the run holds 52 ring cycles at 5.5 GHz/mA (below the slowest corner's
tuning slope) after 10 to 15 ns for start-up, so every current from 20 to
200 uA gives a divide ratio. Own row function_mid runs 110 uA at every
corner.

1.33 Model delay from a driven chain at the ring's own period
-------------------------------------------------------------

Seen: the delay constants were fitted to the oscillation of the extracted
core's own ring at 25, 60 and 150 uA and compared with that ring inside the
VCO, so the model row tested interpolation along the ring's own curve
(worst 3.90 % at ss_cold, 200 uA, the one extrapolated point). The ring
deck had an ideal kick and no enable switch, and T_RESTART was a fixed
50 ns against 35 to 93 ns in the enable block.

Fix: every delay parameter now comes from a bench that does not oscillate.
The chain of entry 1.20 returned with the cause found there removed: each
cell's tail capacitor joins the cell two stages on, which the chain itself
drives as the ring would, and the drive period is iterated until it equals
eight stage delays. T_START comes from a start-path bench (held cells in
negative feedback on the tail line) and T_RESTART and T_PULSE from the
enable block alone. Three failures were met on the way:

- The period iteration T = 8 td had not settled after four runs at ff_cold,
  25 uA, because the stage delay shortens with the drive period (slope 0.3
  to 0.4 at low current) and the first guess was 40 % off (K is 4.4 there,
  against 6.5 assumed). The second pass now assumes a slope of 0.3 and later
  passes step along the line through the last two, accepting a result at
  2.5 % agreement over a span of 10 % or less. Two pass pairs then agree
  within 0.01 to 0.09 %.
- With every group uncrossed the chain's differential outputs drifted to
  -0.56 / +0.83 V at ff_cold, because the p/n imbalance of the extracted
  wiring adds up along an open chain, which the ring's crossed link cancels.
  Each group now takes its input crossed (outputs +/-0.46 V, periods at tt
  moved by 0.05 % or less).
- In the start-path bench the held cells' tail capacitors were tied to nets
  that nothing else used, a naming slip. With them joined T_START at tt moved
  from 5.61 to 5.64 ns.

The chain reads within 1.0 to 1.5 % of the whole VCO at the tuning ends
(0.2932 against 0.2976 GHz at ff_hot, 20 uA; 1.2090 against 1.1970 GHz at
ss_cold, 200 uA, scratch chain runs at the compared currents, not part of
the fit). The rest of the model's error is the straight line K = K_DELAY +
K_SLOPE f extrapolated outside 25 to 150 uA: the chain's K is concave at tt,
ff_hot and ff_cold (4.40 / 5.00 / 5.85 at ff_cold) and convex at ss_cold
(5.99 / 5.86 / 5.82, and 5.96 at 200 uA, where the tail enters triode at the
input crossing, entries 1.14 and 1.18). A node capacitance growing with the
overdrive was tried offline on the same data and made ss_cold worse, so no
term was added. The row's figures are in Section 3.

1.34 Converter that amplifies before it decides
-----------------------------------------------

Seen: the converter of entry 1.12 decided at unity gain. At tt, 1 GHz, on the
extracted core the ring node crosses at 6.6 mV/ps and the first stage's
outputs followed it at about 7 mV/ps, so every offset of the converter
became time at the ring's own slope. From the kit's threshold mismatch it
carried about 20 mV referred to its input (diode loads 0.75/0.15 um about
24.7 mV, cross-coupled loads 1.5/0.15 um 17.5 mV, pair 2.4/0.2 um 6.9 mV),
about 3 ps an edge. Ten sign-off samples at tt read 1.39 to 9.13 deg, and the
split of those samples (the measure's ring and converter lines) put 1.31 to
1.97 deg of spacing sigma in the ring and 2.01 to 2.36 deg in the
converters.

Cause: cross-coupled loads at twice the diode width make the first stage a
latch with hysteresis, which trips late on the ring's slow differential
edge and turns each load's offset, and the ring's level differences, into
time.

Attempts, each on the whole VCO with the extracted core unless it says
otherwise:

- A. A resistor-loaded linear first stage (res_high_po 1.41/28 um, 6.73 kOhm,
  whose noise in .noise was 1.057e-8 V/rtHz, the 4kTR figure) before a
  comparator and a latch, in a scratch harness of two converters on ideal
  quadrature sines (20 fixed seeds): 1.56 to 1.86 deg of spacing sigma
  against 1.76 to 2.35 deg for the converter of entry 1.12 in the same
  harness, the pair alone 0.86 to 1.13 deg. The gain reached 2.3 to 3, not
  the 4 planned, within the stage's headroom, the delay was 293 ps and the
  power 9.65 mW at 200 uA, and one whole-VCO run at 200 uA, tt, took
  114.6 CPU-s against 81.8. Too slow and too near the 10 mW limit; dropped.
- B. The converter of entry 1.12 with every device area-scaled for matching
  (tail 17/0.28 um). It was not run to a figure, because its input load and
  tail line capacitance repeat the cost of entry 1.12's larger tails.
- C. Cross-coupled loads below the diode width, so the stage amplifies
  without hysteresis, then current-mirror comparators of small devices. Five samples read a converter part of
  1.8 to 3.9 deg and a worst of 6.05 deg, the comparators' own offset now
  dominant.
- D. As C with the comparators sized for matching (PMOS inputs 2/0.15 um,
  NMOS mirrors 2/0.3 um) and the tail halved to 6/0.2 um, so the first
  stage's outputs sit above the pair's triode edge with the smaller
  cross-coupled loads. Ten sign-off samples at tt (``signoff sim
  signoff/qvco.toml vco_1ghz --corner tt --samples 10 -j 5`` on the work
  branch, 3 min 43 s, 14.4 CPU-min) read a worst of 4.94 deg, all ten within
  5 deg, mean 3.21 deg; spacing sigma 1.48 to 2.04 deg, of which the ring
  1.32 to 1.92 and the converters 1.13 to 2.09 deg; duty mean 49.44 %,
  worst 48.04 %.

Fix: attempt D is the converter (``cells/qvco_converter.spice``). The
first stage's cross-coupled loads are 0.64/0.15 um beside 0.75/0.15 um
diodes, 0.85 of the diode, which gives a gain of about 2 at the crossing and
no hysteresis, so an and ap cross where the ring cell's outputs cross. Two
current-mirror comparators then decide on the sign of an - ap, one for each
phase, and their PMOS inputs sit one diode drop below vdd as the first
stage's diodes do, so they conduct at every corner without a tail of their
own. Each phase rises on its comparator's direct PMOS edge. The nominal
quadrature error at 1 GHz, tt, reads 0.45 deg and duty 49.59 to 49.62 %
(``signoff sim`` of vco_1ghz in a scratch configuration of one tt corner
without mismatch, not kept). The sign-off figures are in
Section 3 and the 200-sample run in Section 8. The plan's design target, a
spacing sigma of 1.2 deg or less over 200 samples, is not met (Section 8):
the quadrature row is met, with little margin, and the ring's own share
(entry 1.35) is already above that target.

The first sign-off run of this converter failed row model_params by
15.5 %: the committed typical set (``model/qvco_model_tt.svh``) had been
written with the converter of entry 1.12, whose 12/0.2 um tails put more
capacitance on the ring's gate line (T_START 5.64 against 4.77 ns now) and
whose other input stage gave another K_SLOPE. ``make model-params``
rewrote it, and the fresh fit at tt now equals it (0 %).

1.35 Ring loads of larger area
------------------------------

Seen: the split of entry 1.34 puts 1.3 to 2.0 deg of spacing sigma in the
ring, where the 10/0.15 um PMOS loads dominate (Section 4), against a share
of 1.0 to 1.1 deg in the plan's budget.

Attempt: diodes of 13/0.15 um and Vbp devices of 20/0.3 um, in a scratch
run. The ring stopped: at
equal Vsg a 0.3 um pfet_01v8 carried 1.6 to 7 % of the current of a
0.15 um one over the corners (its threshold is about 0.9 V there), so the Vbp half
no longer holds the node at Vbp and the cell's gain falls below one. Wider
devices at L = 0.15 um did not bring the ring's sigma down beyond the spread
of ten samples (their figures were not kept). Over the same samples the
core alone, read at the converters' outputs, gave 2.05 to 2.37 deg, about
1.6 times its own crossings, which led to the converter of entry 1.34
rather than to the loads.

Fix: none taken. The ring loads, the drawn core and the tail gain row are
unchanged, so no redraw was needed. Halving the loads' share needs about
four times their area, which at L = 0.15 um adds far more than the plan's
10 fF a node (design review, P1), and a longer Vbp device needs a new
tuning diode of the same length, which changes the swing at every corner.
That is left for a redraw of the core.

1.36 Quadrature over 24 fixed seeds
-----------------------------------

Seen: own row quadrature_24 holds the quadrature figure over 24 fixed-seed
samples at 1 GHz, tt, each sample against 5 deg. With the converter of entry
1.34 it read 1.41 to 6.75 deg, and samples 13, 16 and 23 missed with 6.75,
5.41 and 6.08 deg (``signoff sim signoff/qvco.toml vco_1ghz --corner tt
--samples 24``, extracted core). The locked row's ten samples all held, the
worst with 0.08 deg to spare. Over the 24 samples the ring's own part of
each spacing had 1.54 to 1.74 deg of sigma and the converters' part 1.91 to
2.11 deg. Samples 13 and 16 carried 4.6 and 5.7 deg in the converters' part
of their worst spacing, sample 23 2.5 deg in the ring and 3.5 deg in the
converters.

Cause: each adjacent spacing spreads by about 2.3 deg, so a 5 deg limit on
every sample of a few dozen needs about two thirds of that. A per-device
sensitivity harness (two converters driven by one period of cell 0's
extracted waveform, a 5 mV offset on each device's gate scaled by the
kit's threshold sigma, checked against 40 mismatch seeds) put 3.8 ps of
spread on each rising edge: the input pair 1.8 to 2.0 ps, the tail 1.5, the
comparators' PMOS 1.5 to 1.8 and NMOS 1.3, the cross-coupled loads 1.2 to
1.3, the output inverters 0.9 and the diodes 0.9 to 1.1 ps. The ring node
crosses at only 6.6 mV/ps (the rising node at 2.1 mV/ps, the falling one at
4.6), and the kit gives the 2.4/0.2 um pair 7.6 mV of threshold sigma, so
the pair alone leaves about 1.8 ps an edge, 0.9 deg of spacing, at its
present 5.6 fF on a ring node.

Attempts, each recorded in its own file:

- A (``doc/attempts/quadrature_a.rst``): other converter structures in a
  harness of two converters. Every variant spread each spacing more, 6.0
  to 23 ps against 4.9 to 5.7 ps. None was taken.
- B (``doc/attempts/quadrature_b.rst``): ring loads of other sizes that
  keep the tail gain at 2, 1.73 to 2.03 deg rms against 1.78 over ten
  seeds. None was taken.
- C (``doc/attempts/quadrature_c.rst``): the present converter resized for
  speed and matching, taken as the fix below.

Fix: attempt C with the 6 um PMOS is the converter
(``cells/qvco_converter.spice``). In the sign-off run that CI made on a
clean clone of commit 5f106ed the row quadrature_24 holds every sample,
0.68 to 5.00 deg, the worst, sample 13, exactly at the limit, and the
locked row's ten samples read at most 4.80 deg. The converters' part of
each spacing is 1.54 to 1.69 deg over the 24 samples (1.91 to 2.11 before)
and the ring's 1.54 to 1.74 deg. The margin is nil: a ``signoff sim`` run
of the same circuit whose 1 GHz search started from the older typical set
converged at other currents within the search's 0.3 % window and read
5.03 deg at sample 13. Power at 1 GHz, tt, is 8.51 mW (7.11 before). The
larger tails load the ring's gate line, so T_START of the typical model set
moved from 4.77 to 5.84 ns (``make model-params``) and the start-up from
enable at ss_cold, 20 uA, from 15.5 to 24.8 ns against the 30 ns row.
A nominal run at tt without mismatch shows a
systematic part of -0.24, +0.35, -0.40 and +0.30 deg on the four
spacings. Cell 2's crossings run about 0.5 ps early against cell 0's
(-0.17 to +0.20 deg of the ring's part), and its converter adds about
0.4 ps.

1.37 Alternating common-mode latch at ss_cold
---------------------------------------------

Seen: own row latch_release holds the whole VCO at ss_cold, 200 uA, for
40 ns after en rises with both nodes of cells 0 and 2 at vdd and both nodes
of cells 1 and 3 at 0.63 V (high = 2), or the reverse (high = 13), through
200 ohm bench switches, and then asks for steady quadrature within 100 ns of
the release (``benches/latch.sp``). With high = 13 the ring stayed in that
state to the end of the run and the restart pulse left it there. With
high = 2 the restart kick freed it, steady 62.16 ns after the release
(``signoff sim signoff/qvco.toml latch --corner ss_cold`` on commit
9b1eac0). A ring of the cell schematics alone (replica bias, 30 fF a node,
held at the same levels for 20 ns from the operating point) kept both states
at ss_cold, 120 and 200 uA, and left them at every other corner and at
20 uA (scratch runs, not kept).

Cause: with both inputs high, each side of a cell carries half the tail.
Each Vbp device equals its diode, and at L = 0.15 um its current falls
steeply as its Vsd falls, so the half tail is carried only with the diode's
help, at an output of 0.643 V at ss_cold, 200 uA (a DC sweep of one cell
with its inputs tied). That level lies below the next pair's turn-on with
the tail's headroom, so the next cell is off, both its outputs
sit at vdd, and the loop of four inverting common-mode stages is a
flip-flop. The argument that a cell's common-mode gain is below one holds
only for a switched cell. bias_op now prints the common-mode gain of a cell
opened at its inputs at the balanced point, and own row cm_loop_gain holds
its fourth power, the ring's loop gain, to 1: 123 at ss_cold, 200 uA, 16.7
at ss_hot, 200 uA and 1.38 at tt, 200 uA, 0.85 at ss_cold, 20 uA (cell
schematics). The restart kick pulls only o0n of cell 0, which is already
low when cells 0 and 2 are low.

Analysis (DC sweeps of one cell of schematics, inputs tied): a wider pair
(8 and 12 um) or tail (16/0.25 and 8/0.5 um) left the cell's gain at its
balanced point at -3.3 to -3.7 at ss_cold, 200 uA, because the balanced
level only moves down. Vbp devices of 0.3 and 0.5 um (20 to 40 um wide) gave
-6 to -10, since at equal Vsg they carry far less. Loads twice as wide with
a tuning diode to match gave -2.4. What raises the level is a Vbp device
wider than its diode with the sum kept at twice the tuning diode, so the
tail gain stays 2: at 12/8 um the level is 0.73 V and the ring still
latched, at 13/7, 14/6 and 15/5 um it is 0.87 to 0.98 V. At 13/7 and 14/6
the ring of cell schematics left both states at every corner and at 20, 120
and 200 uA, and the whole VCO of schematics at ss_cold, 200 uA, left them
24, 3 and 2 ns after the release at 13/7, 14/6 and 15/5 um. But the level
at which a cell's outputs cross is the same level, one half tail in each
load, so the ring then crosses nearer vdd.

Attempts, each with the core drawn (DRC and LVS clean) and the 1 GHz
search over the fixed seeds of row quadrature_24 at tt:

- A. Vbp devices 15/0.15 um as three 5 um fingers and diodes 5/0.15 um as
  one, in every cell and in the replica. The latch run left both states
  1.31 and 1.67 ns after the release, and cm_loop_gain read 1.34 at
  ss_cold, 200 uA. The ring became about a third faster, so 1 GHz fell
  from about 131 to 94 to 103 uA, and 4 of the first 18 samples missed
  5 deg (5.08 to 6.27 deg, sample 13 the worst). Over the first 12 samples
  the converters' part of the spacings rose from 1.19 to 2.04 deg rms to
  1.50 to 2.40.
- B. A with the pair at 8/0.15 um, in the cells and the replica:
  cm_loop_gain at most 0.244 (ss_cold, 200 uA) and a balanced-point
  differential gain of 4.35 to 9.36 at 20 and 200 uA. The ring's part
  fell to 1.08 to 1.60 deg rms (1.70 to 1.78 with the present cell), but
  the converters' part stayed at 1.40 to 2.28, and sample 9 read 5.15 deg
  among the first 13.
- C. B with the converter's tail at 15/0.25 um and its first-stage loads
  at 2.5 and 2.19 um, which gives back the converter current at the new
  1 GHz current of 101 to 117 uA. The ten locked samples held (at most
  4.95 deg), but samples 15 and 20 read 5.58 and 6.50 deg among the first
  22, so row quadrature_24 failed.
- D. The present cells with the kick also on cell 1's outn kick device,
  in the ring's schematic and the drawn core, so that the restart path can
  reach a high node in either state. The latch run left both states 61.45
  and 63.19 ns after the release, one restart pulse each, and the row
  latch_release held. Over the 24 seeds every sample read within 0.03 deg
  of the present circuit, but sample 13 read 5.001 deg against 5.000, so
  row quadrature_24 failed by that margin.

- E. The input pair as nfet_01v8_lvt at 4/0.15 um, analysed with bias_op
  at ss_cold, 200 uA on the cell schematics and not drawn: the cell tail's
  saturation margin rose only from -57 to -46 mV and cm_loop_gain fell
  from 123 to 119, because at half the tail the pair's Vgs is set by its
  current density more than by its threshold.

Fix: the restart path now starts a stopped ring as enable does. enb is a
NAND of en and the restart pulse's complement (``cells/qvco_enable.spice``
with its fire half in ``cells/qvco_restart_gate.spice``), so each restart
pulse opens the tail gate line, clamps it to vss, turns the prescaler's rail
off and clears the timers as en low would, and the kick fires as the pulse
ends. Whatever state the ring stopped in, it restarts from every cell off.
Because enb now clamps the timers through hold during the pulse, the pulse
ends sooner: the kick follows restarted by 2.07 ns at tt (3.10 ns before)
and 1.29 to 3.71 ns over the corners, and the time-outs are unchanged at
57.4 ns (tt) and 35.2 to 93.2 ns (``signoff sim signoff/qvco.toml
model_params`` at each corner). The model's start bench holds the phases
low, so its restart pulse now reopened the tail line and T_START read 67.9
ns. That run now ends at 35 ns, before the first time-out, and T_START reads
5.83 ns at tt (5.84 before). The latch bench at ss_cold, 200 uA, on the
extracted core then left both states at the first restart pulse, steady
66.69 ns (high = 2) and 68.72 ns (high = 13) after the release, and row
latch_release holds (``signoff sim signoff/qvco.toml latch --corner
ss_cold`` with the shielded core of entry 1.38). The fire half is placed
last in the top cell, because the kit draws each device's mismatch in
netlist order: with the gate inside the enable block every later device took
another draw, and the 24 seeds read 0.78 to 6.41 deg with two above 5 deg,
the spread of entry 1.36 on other dies rather than an effect of the gate.
Placed last, with the core as it was, every sample moved by at most 0.05
deg, but sample 13 read 5.001 and 5.015 deg in two versions of the gate,
because the row sat on its limit. Entry 1.38 gives it margin.

A restart now costs a start-up when it meets a ring that is already
starting. In ``signoff run signoff/qvco.toml`` on commit 3e1cb73 row
restart_absent read 63.65 ns at ff_cold (32.79 ns before): the tuning
current returned 24.8 ns before a restart pulse, which fell inside the
ring's start-up and started it again from every cell off. The other
corners moved by under 0.6 ns, and the row allows 150 ns.

The ring's common-mode loop gain is unchanged, so the state is still
stable between restart pulses, for up to one time-out (57 ns at tt), and
row cm_loop_gain stays in ``signoff/pending`` with attempts A to C and E as
its record. The state is reachable at ss_cold from 120 to 200 uA, and no
event of the start-up and restart benches enters it.

1.38 Cell-edge coupling between gate lines
------------------------------------------

Seen: with no mismatch the quadrature error at 1 GHz, tt, was 0.46 deg, and
the spacings alternated short and long (-0.25, +0.34, -0.40, +0.30 deg),
the ring's own crossings -0.18, +0.21, -0.19, +0.16 deg. With the core's
schematic in place of its extraction the ring's part was within 0.002 deg
(``signoff sim signoff/qvco.toml vco_1ghz --corner tt --samples 0
--schematic``).

Cause: every cell's gate lines run up the link channel 0.88 um from its own
output lines and 0.88 um from the neighbouring cell's gate line. At the
edge between cells 0 and 1 that neighbour pair is o3p and o0p, 135 deg
apart, and at the edge between cells 3 and 2 it is o2n and o1n, 45 deg
apart, while the other edges face a dummy's or the replica's rail lines.
The extraction read 0.553 fF between o0p and o3p against 0.32 to 0.35 fF
between five of the other six pairs 135 deg apart (o0p to o1n 0.438 fF),
and 0.258 fF between o1n and o2n. Weighted by one minus the cosine of each
phase difference, the couplings give each cell a load (the mean of its two
nodes) whose sums over cells 1 and 2 and over cells 3 and 0 differ by
0.32 fF. Against about 41 fF a node that predicts ring spacings of -0.17
and +0.17 deg, as seen.

Fix: a vss line in met1 at every cell edge, halfway between the
neighbouring gate lines and tied to a channel shield (``layout/qvco_core.py``),
so every gate line faces a rail on its outer side. The devices and their
order in the extracted netlist are unchanged, so every mismatch sample keeps
its draws. The edge couplings are gone (o0p to o3p 0.356 fF), each node
gained about 0.16 fF to vss, and the same sums differ by 0.04 fF. DRC and
LVS are clean. With the restart gate of entry 1.37 the nominal quadrature
error fell to 0.27 deg, the ring's part to within 0.05 deg, and the 24
seeds of row quadrature_24 read 0.66 to 4.87 deg (sample 13 the worst), the
ten locked samples at most 4.63 deg (``signoff sim signoff/qvco.toml
vco_1ghz --corner tt --samples 24``). The converters' part of the nominal
spacings, -0.03, +0.16, -0.17 and +0.04 deg, is left.

1.39 Quadrature over 30 fixed seeds
-----------------------------------

Seen: own row quadrature_30 judges the quadrature figure over samples 1 to
30 at 1 GHz, tt, each against 5 deg. ``signoff sim signoff/qvco.toml
vco_1ghz --corner tt --samples 30 -j 8`` on the circuits of entries 1.37 and
1.38 (16.7 minutes on 8 cores, 122 CPU-min) read samples 1 to 24 as the
sign-off run of 3e1cb73 (0.66 to 4.87 deg) and sample 28 at 8.46 deg at
0.997 GHz, with spacings of 98.3, 86.9, 83.5 and 91.3 deg; samples 25 to
30 other than 28 read 1.62 to 4.14 deg. ``python3 -m measure.mismatch`` on
the run folder gives a mean of 3.12 deg, sigma 1.52, and 1.69 to 2.54 deg
of sigma on the four spacings, the ring's own crossings 1.50 to 2.01 deg
and the converters 1.60 to 1.71 deg. ``make mismatch SAMPLES=100`` on
commit cffa969 had read 6 of 100 samples over 5 deg (Section 8).

Cause: the spread of entry 1.36. Sample 28 is the ring's: its own
crossings are spaced 95.9, 88.3, 84.2 and 91.5 deg, and the converters add
+2.4, -1.5, -0.7 and -0.2 deg. A 5 deg worst case on every sample of a
hundred needs about 1.2 deg of sigma on each spacing, the plan's design
target. By the area law each part would need about four times its device
area to reach it together, and much of the 41 fF on each ring node is
device capacitance that would grow with it, against the 19 % margin of
freq_200u at ss_cold (an estimate, not run).

No fix: attempts A to C of entry 1.36 are the three recorded attempts. The
row carries them as out_of_reach and stands in ``signoff/pending`` with its
best figure, and the README and datasheet say that the quadrature
requirement is not met untrimmed.

2 Simulation cost
=================

One whole-VCO run of the vco bench at tt takes about 0.4 CPU seconds per
simulated nanosecond on this machine (60 ns at 200 uA in 25 s, one thread).
The 20 uA runs simulate 480 ns because the divide ratio needs two whole
ckdiv periods at about 0.2 GHz. Their step limit is 25 ps instead of the
10 ps of the 200 uA runs, which took 125 s instead of 162 s at tt, 20 uA,
with the frequency unchanged at 0.1887 GHz and the start-up moved from 9.72
to 9.74 ns (``signoff sim signoff/qvco.toml vco --corner tt --at itune=20u``
on both decks). The restart runs take 110 to 170 s each and model_fit about
105 s a corner. The whole of ``.ci/run`` on a clean clone of commit 01eac67
took 16 minutes on 8 cores with nothing else running: the VCO's rows 14
minutes (857 s), its three planted faults 50 s, and the core's sign-off
about 1 minute. With the converter of entry 1.34, one whole-VCO run of the
vco_1ghz bench's ten samples at tt took 14.4 CPU-min, and ``.ci/run`` on a
clean clone of commit c364da1 with an empty HOME took 19.7 minutes on 8
cores and 140.1 CPU-min of user time (8407 s, against a budget of 150): the
VCO's rows 17.2 minutes (1034 s), its three planted faults 69 s, and the
core's sign-off about 1 minute. Spread over 2 cores that is about 70
minutes if the runs keep both busy, inside CI's 120 (estimated, not run
on such a machine). A second ``.ci/run`` on a clean clone of 9629a6d, whose
bench scripts write the same decks, took 16.9 minutes and 120.8 CPU-min
(7249 s) and read every figure of signoff's values.csv the same.

The converter of entry 1.36 makes each whole-VCO run slower: one vco run at
tt, 200 uA, took 73.7 s of user time against 64.7 s with the converter of
entry 1.34 (``signoff sim`` on one thread, the two back to back). With it
and the 14 further samples of row quadrature_24, ``.ci/run`` on a clean
clone of commit 448e317 took 27.5 minutes on 8 cores and 200 CPU-min of
user time (11989 s), above the budget of 180 CPU-min, which is listed in
``signoff/pending``. On 5f106ed, which changes only the pending list, it
took 32.1 minutes and 229 CPU-min (13752 s) with nothing else running, and
on cffa969 42.4 minutes and 264 CPU-min (15834 s) beside a two-core
``make crossings``; all three read every figure the same. By the file times of the run folders, the vco_1ghz
bench took about 53 CPU-min of it, the vco bench 35, the three restart
benches 45, model_fit and supply_step 18 each and reenable 13. The 1 GHz
search's tolerance (0.3 %) and the run lengths were kept, because they set
the quadrature figure, which sits at its limit. On 677ad75, which adds the
latch bench's two runs at ss_cold and bias_op at 200 uA (entry 1.37),
``.ci/run`` took 29.2 minutes and 209 CPU-min (12556 s) with nothing else
running, and read every figure that it shares with 5f106ed the same.
``signoff run signoff/qvco.toml`` on commit 3e1cb73, in a working tree on
8 cores with nothing else running, took 2456 s for its rows and 151 s for
its planted faults. ``.ci/run`` on a clean clone of 79da156 took 47.7
minutes and 347 CPU-min (20820 s) with nothing else running and read every
figure of that run the same. The machine ran slower then: pytest took
4.72 s against 3.97 s and the core's five core_ring runs 147 s against
90 s in the run of 776bd97, while one core_ring run at tt took 77.0 s for
the core of 776bd97 and 81.5 s for that of 79da156, side by side. Row
quadrature_30 (entry 1.39) adds six samples of the 1 GHz search, about
24 CPU-min of the 122 that its 30-sample run took, and ``.ci/run`` on a
clean clone of 109dfd5 took 56.7 minutes and 407 CPU-min (24422 s) with
nothing else running. On 77ff934, which names the three attempts' record
files as the row's out_of_reach, it took 57.8 minutes and 428 CPU-min
(25698 s), exit 0, SIGNOFF PASS for the core and SIGNOFF OPEN for the VCO
(40 of 42 spec items; quadrature_30 and cm_loop_gain open, pending), with
every figure of values.csv the same as the run of 109dfd5.

3 Corner runs
=============

The tables below are from the sign-off run that CI made on a clean clone of
commit 5f106ed (``.ci/run``, which runs ``signoff run signoff/qvco.toml``),
on the extracted core with the other blocks as schematics. They predate the
restart gate and the cell-edge lines of entries 1.37 and 1.38, and were not
rerun; the README and the datasheet give the rows from the later run. signoff's tables
label these figures "schematic", because the converters, enable block and
prescaler have no layout. The first table holds the vco bench at both
tuning ends. fall_residual_pct is how far a falling ring node still lies
above its low level (Vbp) one stage delay after its mid-swing crossing, as a
share of the swing (row low_level, within +/- 10 %).

.. list-table::
   :header-rows: 1

   * - Corner
     - f, 20 / 200 uA (GHz)
     - Start-up, 20 / 200 uA (ns)
     - cm_band, 20 / 200 uA (mV)
     - fall_residual, 20 / 200 uA (%)
     - Re-enable, 200 uA (ns)
   * - tt
     - 0.1916 / 1.4330
     - 10.01 / 2.04
     - 4.09 / 7.27
     - -6.35 / -1.34
     - 2.03
   * - ss_cold
     - 0.1468 / 1.1962
     - 24.77 / 7.70
     - 6.16 / 7.13
     - -5.16 / -1.58
     - 6.79
   * - ss_hot
     - 0.2316 / 1.4631
     - 5.08 / 2.38
     - 7.03 / 4.37
     - -7.75 / 3.96
     - 2.38
   * - ff_cold
     - 0.2364 / 1.4515
     - 21.27 / 1.86
     - 11.05 / 3.29
     - 6.63 / 0.08
     - 1.83
   * - ff_hot
     - 0.3014 / 1.8779
     - 4.41 / 1.07
     - 8.10 / 11.65
     - -3.90 / 5.09
     - 1.07

Every divide ratio read 16.00, at 110 uA (row function_mid) too, where the
ring ran at 0.729 (ss_cold) to 1.173 GHz (ff_hot). The start-up at 20 uA
grew with the converter of entry 1.36 (15.46 to 24.77 ns at ss_cold, 18.72
to 21.27 ns at ff_cold), because its tails add gate area to the ring's
gate line, which the enable switch charges at the rising edge of en. The
second table holds the 1 GHz and 800 MHz benches with no mismatch, and the
replica loop.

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
     - 131.3
     - 51.18 to 51.22
     - 0.45
     - 8.51
     - 0.14 (down), 0.17 (up)
     - 85.5 / 85.3
   * - ss_cold
     - 159.2
     - 52.95 to 53.05
     - 0.57
     - 6.51
     - 0.91
     - 87.9 / 85.2
   * - ss_hot
     - 120.5
     - 51.54 to 51.59
     - 0.44
     - 6.45
     - 0.15
     - 83.9 / 87.2
   * - ff_cold
     - 120.5
     - 51.28 to 51.33
     - 0.34
     - 9.09
     - 0.96
     - 88.6 / 87.0
   * - ff_hot
     - 90.1
     - 49.96 to 49.99
     - 0.40
     - 8.87
     - 0.54
     - 86.1 / 86.0

The ten fixed-seed mismatch samples of the locked row at 1 GHz, tt, read
4.05, 2.78, 1.76, 4.03, 4.80, 4.09, 2.88, 2.91, 2.42 and 0.97 deg of worst
adjacent-phase error, and the 24 samples of own row quadrature_24 0.68 to
5.00 deg, the worst (sample 13) exactly at the limit (entry 1.36). The
converter of entry 1.36 has the same devices as that of entry 1.34 with
other sizes, so the draws fall on the same devices. The disabled bench read
every phase below 0.1 mV, no ckdiv edge and 28.7 (ff_hot, 20 uA) to
462.0 uA (ff_cold, 200 uA) below six tuning currents plus 20 uA. Bias
settling after the supply ramp took at most 0.022 us, and the
balanced-point gain (bias_op, on the core's cell schematics) was 2.99 at
ff_hot to 7.92 at ss_cold. The phase-noise estimate at tt reads
-89.02 dBc/Hz at 1 MHz.

The restart benches of the same run give the time to steady quadrature with
a settled common mode from each event, with en high throughout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply ramp, 20 uA (ns)
     - Step 200 to 20 uA (ns)
     - Step 20 to 200 uA (ns)
     - Tuning current returns, 20 uA (ns)
   * - tt
     - 8.86
     - 16.84
     - 5.69
     - 19.51
   * - ss_cold
     - 9.63
     - 47.38
     - 9.12
     - 35.54
   * - ss_hot
     - 8.58
     - 17.17
     - 6.05
     - 23.50
   * - ff_cold
     - 15.54
     - 26.15
     - 4.70
     - 32.79
   * - ff_hot
     - 9.49
     - 14.22
     - 5.52
     - 22.15

Every divide ratio after those events read 16.00, and no restart pulse came
in the vco or reenable runs. The ring never stopped after the down step at
any corner, so the restart path fired only while the tuning current was
absent (three times at ff_cold and once at ss_cold). A scratch run at tt with en high from the
operating point (the balanced state, no kick) started by itself in 3.1 ns
with no restart, so no whole-VCO run here shows the restart kick starting a
stopped ring. Its kick and pulse were shown on the enable block alone
(entry 1.26).

model_fit of the same run read the model within 2.17 % (tt), 3.80 %
(ss_cold, 200 uA), 1.57 % (ss_hot), 4.21 % (ff_cold, 20 uA) and 4.37 %
(ff_hot, 20 uA) of the extracted core at 20, 110 and 200 uA, and the fresh
typical fit equal to the committed set. model_blocks read a tail current
per tuning current of 1.853 (ff_cold) to 1.932 (ss_cold) and a swing at
150 uA of 0.754 (ff_hot) to 1.145 V (ss_cold). The counter's bench read no
failure in 179 checks and a worst count error of 0.62, the reset test no
unknown output, and the stock flow 1.073 ns of setup slack, 0.133 ns of
hold slack and no violation.

The bias_op bench of the same run gives the saturation margin
(magnitude of Vds less that of Vdsat) of each OTA and tail device and the delay cell's gain at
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

The second ran two converters of entry 1.12 on ideal quadrature sines of
the tt ring swing (1.31 +/- 0.42 V at 1 GHz) with 20 fixed seeds. The
spacing sigma was 1.54 to 2.05 deg. Without mismatch in the input pair it
fell to 1.1 to 1.3 deg, without it in the PMOS loads to 1.0 to 2.0 deg,
without it in the tail to 1.3 to 2.0 deg, and without any in the input
stage to 0.6 to 0.75 deg. The budget for the whole IP is 1.2 deg of sigma
for each adjacent spacing (3.3 ps at 1 GHz).

The split was repeated on the converter of entry 1.34. The measure
(``measure/mismatch.py``) reads each phase edge against the ring's own
differential crossing of the cell that drives it, so every run of
vco_1ghz gives a ring part and a converter part of each spacing. In the
200-sample run on commit 2bc2d92 (Section 8) the ring part had 1.42 to
1.51 deg of sigma and the converter part 1.86 to 2.06 deg, the whole 2.26
to 2.39 deg. Three
further runs of the ten sign-off seeds at tt (``signoff sim
signoff/qvco.toml vco_1ghz --corner tt --samples 10`` on scratch copies,
not kept) took the mismatch out of one group of the converter at a time,
against the same seeds with every device (the sign-off run of Section 3).
The converter part of the four spacings read:

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Converter part, sigma of each spacing (deg)
     - Worst quadrature error (deg)
   * - Every device
     - 2.09 / 1.15 / 1.61 / 1.96
     - 4.92
   * - All but the first stage's loads
     - 1.61 / 0.82 / 1.25 / 1.53
     - 4.45
   * - All but the pair and its tail
     - 1.88 / 1.42 / 1.30 / 1.99
     - 4.62
   * - All but the comparators
     - 1.34 / 0.94 / 1.53 / 1.24
     - 5.22

Taken as root-sum-square shares of about 1.74 deg in all, the first stage's
loads carry about 1.1 deg, the comparators about 1.2 deg, the pair and tail
about 0.45 deg and the output inverters the rest, about 0.45 deg. Ten
samples fix these shares only roughly. Neither large share falls with area
at the present current. The loads work in strong inversion at L = 0.15 um,
so a wider load lowers its threshold spread but raises its gm about as much,
and a longer one needs a much larger Vsg: at Vsg = 0.9 V a 0.3 um
pfet_01v8 carried 6 % of the current of a 0.15 um one of the same W/L (tt,
a one-deck check). The comparators' inputs sit at the first stage's Vsg, so
a wider input draws proportionally more current, and the power at 1 GHz is
7.1 mW against a target of 8.5 mW. A larger pair gm would divide both
shares, but adds ring-node capacitance at about 2.4 % of frequency per fF.
The ring part alone, 1.42 to 1.51 deg, is above the design target of
1.2 deg for the whole spacing.

Entry 1.36 took the split down to single devices with a sensitivity
harness, and resized the converter with 1.5 times the first-stage current,
which lowers every later stage's delay and so its share. Over 24 seeds its
converter part is 1.54 to 1.69 deg.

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
(``signoff sim signoff/qvco.toml vco --schematic -j 4 --out
build/schematic`` at every corner, on commit 2bc2d92) and on the extracted
core (the sign-off run of Section 3). The converters, enable block and
prescaler are schematics in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, 20 / 200 uA (GHz)
     - Extracted, 20 / 200 uA (GHz)
     - Extracted against schematic, 20 / 200 uA (%)
   * - tt
     - 0.2322 / 1.7595
     - 0.1920 / 1.4210
     - -17.3 / -19.2
   * - ss_cold
     - 0.1787 / 1.5113
     - 0.1477 / 1.1929
     - -17.3 / -21.1
   * - ss_hot
     - 0.2853 / 1.8147
     - 0.2320 / 1.4533
     - -18.7 / -19.9
   * - ff_cold
     - 0.2774 / 1.7607
     - 0.2385 / 1.4371
     - -14.0 / -18.4
   * - ff_hot
     - 0.3669 / 2.3045
     - 0.3004 / 1.8633
     - -18.1 / -19.1

The core's wiring costs 14 to 21 % of the frequency, because a schematic
core carries none of it (7.43 to 7.46 fF per ring node, 30.2 fF on vbp and
23.2 fF on vbn in the extraction, Section 6.1, unchanged since the core was
not redrawn). Every figure in these notes taken from a ``--schematic`` run,
and bias_op's balanced gain, is therefore optimistic and is labelled as a
schematic figure. The 200 uA row keeps 19 % of margin at ss_cold on the
extracted core (1.193 GHz against 1.0 GHz, and 8 % above the plan's
1.10 GHz), and the 20 uA row 40 % at ff_hot (0.300 GHz against 0.5 GHz), so
the tail current per tuning current was left as it is.

7 Crossings
===========

``make crossings`` ran each block's shortest bench once at four corners
outside the specification's five (``benches/crossings.toml``, run folder
``build/crossings``, on commit cffa969 with the converter of entry 1.36,
30 minutes on 2 cores beside a CI run, 25 CPU-min on 4 cores with the
converter of entry 1.34): ss at -40 C and 1.62 V with typical passives, ff
at 110 C and the low supply of 1.62 V, ss at -40 C and 1.62 V with
resistors and capacitors low, and ff at 110 C and 1.98 V with resistors
and capacitors high. It simulated the extracted core with the other blocks
as schematics. Every row held at the specification's limits, and the vco
bench read no restart pulse at any of them, so no case was added to
``signoff/qvco.toml``. Duty is the range over the four phases at 1 GHz,
with no mismatch.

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
     - 0.153 / 1.200
     - 24.15 / 7.67
     - 52.97 to 53.08
     - 87.4 / 84.1
     - 0.018 / 0.011
     - 16
   * - ff, 110 C, 1.62 V
     - 0.285 / 1.815
     - 4.77 / 1.89
     - 50.71 to 50.74
     - 87.3 / 89.8
     - 0.021 / 0.011
     - 16
   * - ss, -40 C, 1.62 V, RC low
     - 0.161 / 1.203
     - 23.61 / 7.65
     - 53.00 to 53.11
     - 86.6 / 82.8
     - 0.018 / 0.011
     - 16
   * - ff, 110 C, 1.98 V, RC high
     - 0.287 / 1.840
     - 4.23 / 1.62
     - 49.86 to 49.90
     - 87.7 / 87.9
     - 0.022 / 0.011
     - 16

Every divide ratio of the vco bench read 16. The start-up measure counts a
cycle as settled while each cell's cycle-mean common mode lies within
15 mV of its final value. The peak-to-peak of those means from the start-up
cycle on (cm_band) reached 15.74 mV at ff, 110 C, 1.62 V, 20 uA, and
15.60 mV at ff, 110 C, 1.98 V, RC high (14.47 mV there with the converter
of entry 1.34), inside that window. Start-up at 20 uA at the ss crossings
rose from 15.7 to 15.9 ns with the converter of entry 1.34 to 23.6 to
24.2 ns, because the larger converter tails load the ring's gate line
(entry 1.36). The disabled bench read every phase below 0.1 mV, no ckdiv
edge, and 28.7 to 356.8 uA left below six tuning currents plus 20 uA.
At 110 C its converter_ua reads -1.9 to -3.8 uA, because the PMOS drain
probes then carry the drain junctions' leakage from the n-well, so that
figure is only a guide and the current bound is read at the supply.

8 Mismatch samples
==================

``make mismatch`` runs the vco_1ghz bench on fixed-seed mismatch samples
at tt (``signoff sim signoff/qvco.toml vco_1ghz --corner tt --samples N
-j 8``, extracted core, converters schematic), then ``python3 -m
measure.mismatch build/mismatch/spec/vco_1ghz``. Each sample searches its own
tuning current for 1 GHz. ``make mismatch SAMPLES=100`` on commit cffa969,
with the converter of entry 1.36, took 27 minutes on 8 cores:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Standard deviation
     - Worst
     - Within the limit
   * - Quadrature error, worst adjacent spacing (deg)
     - 3.10
     - 1.28
     - 8.28
     - 94 of 100 at most 5 deg
   * - Duty, each phase (%)
     - 51.18
     - 0.79
     - 53.38
     - 100 of 100 within 45 to 55 %
   * - Spacing, each adjacent pair (deg)
     - 89.57 to 90.46
     - 2.01 to 2.17
     -
     -
   * - Ring part of each spacing (deg)
     -
     - 1.45 to 1.63
     -
     -
   * - Converter part of each spacing (deg)
     -
     - 1.55 to 1.77
     -
     -

Six of the 100 samples read more than 5 deg, so about one die in 17 would
miss the limit untrimmed (one in nine with the converter of entry 1.34).
The run below, on commit 2bc2d92 with the converter of entry 1.34 (32
minutes on 8 cores, 252 CPU-min), held 200 samples, and beside it is the
run of the converter of entry 1.12 on commit 01eac67. The seeds are
the same, but the converters' devices differ, so the draws fall on other
devices and the two runs are different samples of the same ring.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Standard deviation
     - Worst
     - Within the limit
     - Converter of entry 1.12
   * - Quadrature error, worst adjacent spacing (deg)
     - 3.37
     - 1.33
     - 8.42
     - 178 of 200 at most 5 deg
     - mean 4.06, sigma 1.78, worst 9.28, 140 of 200
   * - Duty, each phase (%)
     - 49.60
     - 0.82
     - 46.83
     - 200 of 200 within 45 to 55 %
     - mean 50.74, sigma 0.86, worst 53.43, 200 of 200
   * - Spacing ck0 to ck90 (deg)
     - 89.84
     - 2.26
     -
     -
     - sigma 2.87
   * - Spacing ck90 to ck180 (deg)
     - 90.38
     - 2.30
     -
     -
     - sigma 2.92
   * - Spacing ck180 to ck270 (deg)
     - 89.48
     - 2.39
     -
     -
     - sigma 2.71
   * - Spacing ck270 to ck0 (deg)
     - 90.29
     - 2.26
     -
     -
     - sigma 2.80

In that run each adjacent spacing had 2.26 to 2.39 deg of standard
deviation, and 22 of its 200 samples read more than 5 deg. Its split
(Section 4) put 1.42 to 1.51 deg in the ring and 1.86 to 2.06 deg in the
converters. With the converter of entry 1.36 the spacings have 2.01 to
2.17 deg, against the plan's design target of 1.2 deg, which is not met.

The first reading of an earlier run failed five samples, because the
measure named the converged run's folder by rounding the logged tuning
current (to 0.001 uA) a second time. It now takes the nearest folder within
0.01 uA, and a test holds that case.

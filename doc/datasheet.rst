=============================================
qvco: quadrature ring VCO, SKY130, 1.8 V
=============================================

1 Description
=============

qvco is a current-tuned four-stage differential ring oscillator with one
crossed link, built on nfet_01v8 and pfet_01v8 with the kit's MIM capacitors.
A tuning current of 20 to 200 uA drawn out of the itune pin sets its frequency.
Two converters, on ring cells 0 and 2, give CMOS clocks at 0, 90, 180 and
270 degrees, and a TSPC
prescaler divides ck0 by 16 for the on-chip frequency counter of the test
mode.

A restart path starts the ring again as enable does whenever ck0 stops for
about 50 ns while en is high, and reports each restart on the restarted
pin. The
test-mode counter (Section 4) counts ckdiv over 256 periods of the tester's
10 MHz reference and screens the die's tuning range against two pin-set
thresholds. A real-number model in SystemVerilog (Section 5), fitted from
block benches at each corner, gives the frequency against tuning current,
the four phases, ckdiv, the enable latency and the restart behaviour to the
counter's bench.

The ring and its replica bias are drawn as one core (Section 8). The figures
in this datasheet come from the sign-off run, which simulates the extracted
core with the converters, enable block and prescaler as schematics with
estimated wire loads (Section 7).

2 Ports
=======

The top cell ``qvco`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - itune
     - input
     - Tuning current, 20 to 200 uA drawn out of the pin; the pin sits at Vbp
   * - en
     - input
     - CMOS enable, active high. It drives the enable block and the hold
       devices of the two converters and two dummies (an estimated 15 fF of
       wire besides their gates).
   * - ck0, ck90, ck180, ck270
     - output
     - CMOS quadrature clocks, each within 50 mV of vss while en is low
   * - ckdiv
     - output
     - ck0 divided by 16, held low while en is low
   * - restarted
     - output
     - A pulse each time the restart path restarts the ring, followed by
       the kick 1.3 to 3.7 ns after its rise, low while en is low. It drives
       the counter's restart flag.

3 Operation
===========

3.1 Tuning
----------

The tuning current flows through a diode-connected PMOS whose gate voltage,
Vbp, biases every load. Each load half is a diode-connected PMOS beside a PMOS
at Vbp, both sized as the tuning diode, so a ring node swings from vdd down to
Vbp and the swing Vsw is one PMOS Vsg at the tuning current. A replica of the
on side of a cell, held by a PMOS-input OTA at vrep = Vbp, sets the tail
current to twice the tuning current. The frequency follows
f = I / (5.5 C Vsw), with I the tail current and C the node capacitance.
The tails of cells 0 and 2, and of cells 1 and 3, dip in antiphase at each
input crossing and are joined by MIM capacitors of about 50 fF. They hold
those dips, so the ring tails stay out of triode and follow the replica as
the supply moves, while the common mode sees none of them.

A switched cell pins both output levels, vdd on its off side and Vbp on its
on side, so its output common mode does not follow its input. A cell whose
inputs both sit high instead carries half its tail in each load, and at
L = 0.15 um each Vbp device then needs its diode's help, at an output of
0.64 V at ss_cold, 200 uA. That level lies below the next pair's turn-on
with the tail's headroom, so the ring's common-mode loop gain at its
balanced point (bias_op, the fourth power of one cell's common-mode gain,
cell schematics) reaches 123 at ss_cold, 200 uA, 16.7 at ss_hot, 200 uA
and 1.38 at tt, 200 uA, and stays below one at 20 uA and at the ff
corners. The specification asks for a common mode that converges around
the loop, and this is not met at ss_cold from 120 to 200 uA, where the ring
can hold an alternating common-mode state until the restart path starts it
again (Section 3.3).

3.2 Enable and start-up
-----------------------

While en is low the ring's tail gate line is held at vss and the converter
tails, which share that line, are off. Each converter pulls its first-stage
outputs to vdd and its comparator outputs to vss, so both of its phases sit
at vss, and the prescaler's supply
rail is switched off with ckdiv held low. Only the bias branches (tuning
diode, replica and OTA) draw current then. On the rising edge of en the line
is switched to Vbn through a transmission gate, and a one-shot pulls one
output of cell 0 low for a short pulse, so the differential mode starts from
a known imbalance. Every ring node carries an equal kick device.

3.3 Restart of a stopped ring
-----------------------------

The kick fires on the rising edge of en. A ring that stops while en stays
high, or that never starts because en rose before the supply or the tuning
current, is started again by the restart path in the enable block. Two
timers watch ck0, one while it is low and one while it is high, and each is
cleared by the other level. A timer that runs out raises restarted, and for
the length of that pulse the block acts as if en were low: the tail gate
line opens and is clamped to vss, the prescaler's rail is switched off and
both timers are cleared. The kick fires as the pulse ends, so the ring
starts from every cell off, as from enable, whatever state it stopped in,
and both timers then start again. The kick follows the rise of restarted by
2.1 ns at tt and 1.3 to 3.7 ns over the corners, and the time-out is 57 ns
at tt and 35 to 93 ns over the corners, above the longest start-up from
enable and the slowest ring's half period (the model's restart bench on the
enable block alone, ``signoff sim signoff/qvco.toml model_params`` at each
corner). The first time-out after en rises is 40 to 100 ns, from a five-
corner scratch bench with ck0 stopped that is not kept in the project. In
the whole VCO the path fired only while the tuning current was absent or the
ring was held stopped, and never in a normal run (Section 7). No start-up
needs the kick: the extracted core's small imbalances start the ring on
their own, from the balanced operating point with en high in 3.1 ns, and
with cell 0 or all four cells shorted by a transmission gate and released
before or without the kick (design notes, entry 1.30).

At ss_cold from 120 to 200 uA the ring can hold an alternating common-mode
state, with cells 0 and 2 off and both their outputs at vdd while cells 1
and 3 carry half their tails in each load with both outputs low, or the
reverse (Section 3.1). No start-up or restart bench enters it. The latch
bench holds the ring in either state after enable and releases it with en
high at ss_cold, 200 uA, and the first restart pulse frees it, steady
66.7 ns (cells 0 and 2 high) and 68.7 ns (cells 1 and 3 high) after the
release (own row latch_release). A ring that enters the state stays stopped
until that pulse, for up to one time-out. While en
is low both timer sources are off and both timers are clamped to vss, so
the path draws only leakage. Every phase drives an equal pair of sense
inverters in the enable block, so ck0 carries no extra load.

3.4 Phases and prescaler
------------------------

One converter on cell 0 gives ck0 and ck180, and one on cell 2 gives ck90 and
ck270. Each converter amplifies before it decides. Its first stage is an
NMOS pair whose tail, 1.5 times a ring tail's W/L, is on the ring's switched
gate line, with PMOS diode
loads beside cross-coupled PMOS of 0.875 of their width, so it has a gain of
about 2 at the crossing and no hysteresis, and its outputs cross where the
ring cell's outputs cross. Two current-mirror comparators then decide on the
sign of that difference, one for each phase, and each phase rises on its
comparator's direct PMOS edge. Two inverters follow each comparator, the
second sized to drive the phase's load. No duty lock ties the phases.
The prescaler is two TSPC divide-by-4 stages, each a twisted ring of
two flip-flops with every state in its cycle, so it needs no reset when its
rail returns.

4 Test mode
===========

4.1 Counter
-----------

The test mode screens each die's tuning range with the tester's 10 MHz
reference. The counter ``qvco_counter`` (``rtl/qvco_counter.sv``, in
sky130_fd_sc_hd) counts rising edges of ckdiv over 256 reference periods,
which is 1600 counts for a 1 GHz ring, and stores one count measured at
minimum tuning and one at maximum tuning. The tester applies the tuning
current, raises start with tune_max set to select the count, waits for done
and reads count and pass.

The counter has three clock domains. ref_clk runs the sequence, the stored
counts and the result. ckdiv (div_clk) runs at 9.1 to 117 MHz between the
tuning ends over the corners (Section 7), too slow at minimum tuning to
sample the reference, so it runs only a
two-flop synchroniser of the window and the 12-bit count. restarted clocks a
sticky flag. Each domain is reset asynchronously by rst_n. The reference
domain is released through a two-flop synchroniser. The ckdiv domain and the
flag are released directly, because rst_n always rises while the window is
closed and their flops hold zero (the flag's D input is constant), so no
ckdiv edge is spent on a reset release.

A rising edge of start aborts any measurement in progress, samples tune_max
and clears only the stored count and valid bit that tune_max selects, so a
minimum and a maximum can be measured in either order. For two periods the
sequencer then holds clear, which resets the count, the window synchroniser
and the restart flag, so a dead ring reads zero. The window opens one period
later for exactly 256 periods. Five periods after it closes (500 ns, more
than two periods of the slowest ckdiv) the count and its valid bit are
stored and done is raised. A window in which restarted pulsed leaves its
count invalid.

pass is 1 only when both counts are valid, the count at minimum tuning is
nonzero and at most thr_min, and the count at maximum tuning is at least
thr_max. No fixed count floor is applied, because a ring that rings only in
bursts after each re-fired kick can give more counts than the slowest good
ring. Such a ring is rejected by its restarted pulses.

The counter's ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Timing
     - Function
   * - ref_clk
     - input
     - 1
     - 10 MHz
     - Tester reference
   * - rst_n
     - input
     - 1
     - asynchronous
     - Active-low reset
   * - start
     - input
     - 1
     - ref_clk
     - Rising edge starts a measurement and aborts one in progress
   * - tune_max
     - input
     - 1
     - ref_clk, at start
     - 0 at minimum tuning, 1 at maximum tuning
   * - thr_min
     - input
     - 12
     - ref_clk
     - Highest count accepted at minimum tuning
   * - thr_max
     - input
     - 12
     - ref_clk
     - Lowest count accepted at maximum tuning
   * - div_clk
     - input
     - 1
     - up to 200 MHz
     - ckdiv from the VCO
   * - restarted
     - input
     - 1
     - pulse of about 2 ns at tt (Section 3.3)
     - The VCO's restart path restarted the ring
   * - count
     - output
     - 12
     - ref_clk
     - Stored count that tune_max selected at the last start, zero while
       that measurement runs
   * - done
     - output
     - 1
     - ref_clk
     - High from the end of a measurement to the next start or reset
   * - pass
     - output
     - 1
     - ref_clk
     - Screening result, one period after its inputs

The registers are listed below.

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Width
     - Reset
     - Function
   * - state, timer
     - ref_clk
     - 3, 9
     - idle, 0
     - Sequence and its period counter
   * - start_last
     - ref_clk
     - 1
     - 1
     - Start edge detection, so a start held through reset launches nothing
   * - clear
     - ref_clk
     - 1
     - 0
     - Clears the count, the window synchroniser and the restart flag
   * - window
     - ref_clk
     - 1
     - 0
     - Counting window, 256 periods
   * - tune_sel
     - ref_clk
     - 1
     - 0
     - tune_max sampled at start
   * - count_min, count_max
     - ref_clk
     - 12 each
     - 0
     - Stored counts
   * - valid_min, valid_max
     - ref_clk
     - 1 each
     - 0
     - Cleared by reset and by a start that selects the count, set at done
       when no restart was seen
   * - done, pass
     - ref_clk
     - 1 each
     - 0
     - Outputs
   * - ref_reset_sync, restart_sync
     - ref_clk
     - 2 each
     - 0
     - Reset release, restart flag synchroniser
   * - restart_flag
     - restarted
     - 1
     - 0
     - Set by restarted, cleared by rst_n and clear
   * - window_sync
     - div_clk
     - 2
     - 0
     - Window synchroniser
   * - edges
     - div_clk
     - 13
     - 0
     - Count of ckdiv rising edges, stops at 4096

The sequence is timed below in ref_clk periods from the edge that samples
start.

.. list-table::
   :header-rows: 1

   * - Event
     - Periods
     - Time at 10 MHz
   * - clear held
     - 0 to 2
     - 200 ns
   * - window open
     - 3 to 259
     - 25.6 us
   * - count, valid bit and done
     - 264
     - 500 ns after the window closes
   * - pass updated
     - 265
     - 

A stored count is the number of ckdiv rising edges in the window, within
one count of the window length times the ring frequency over 16. It
saturates at 4095 (2.56 GHz). The synchroniser delays the window's opening
and closing alike, by two ckdiv edges. A ring that stops inside the window
never gives the two closing edges, so at done each synchroniser stage that
still holds the open window adds one count.

4.2 Implementation
------------------

The counter goes through the kit's stock OpenROAD flow for sky130hd
(``flow/counter_flow.py`` with ``flow/config.mk`` and
``flow/constraint.sdc``). ref_clk is timed at 100 ns, ckdiv at 5 ns and
restarted at 50 ns, as three asynchronous clocks, with a 5 % derate at the
slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners. The table
gives the sign-off run's figures.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Setup slack, slow / fast
     - 1.073 / 3.846 ns
   * - Hold slack, slow / fast
     - 0.148 / 0.133 ns
   * - Routing DRC errors, antenna nets
     - 0, 0
   * - Slew and capacitance violations
     - 0, 0
   * - Size
     - 431 cells after synthesis, die 110 by 110 um

5 Real-number model
===================

``model/qvco_model.sv`` models the VCO for the counter's bench. Its ring
frequency follows the delay cell's physics. The swing is one load Vsg at the
tuning current,

    Vsw = VTP + Vov,  Vov = sqrt(2 itune / BETA),

the replica loop sets the tail current,

    I = TAIL_GAIN itune (1 + 2 V_OFFSET / Vov),

and the frequency is

    f = I / (K C_NODE Vsw),  K = K_DELAY + K_SLOPE f,

with C_NODE the capacitance of one ring node with its loads and wiring. The
phases follow at quarter periods, ckdiv toggles on every eighth rising edge
of ck0, and the ring starts T_START after en rises. While en is low every
output is low. If ck0 shows no edge for T_RESTART while en is high, the
model raises restarted and kicks the ring again T_PULSE later. After such a
kick it waits T_START again, which is the tail line's settling from en, so
the model restarts later than the circuit would, whose tail line is
already on. Two bench parameters make the ring dead (DEAD) or make it ring
only for BURST cycles after each kick, and F_FORCE sets a frequency outside
the tuning range.

The parameters are fitted at each corner by block benches
(``benches/model_blocks.py``) at 25, 60 and 150 uA, never at the compared
currents, and no block bench oscillates. The bias bench is the extracted
core with its ring held off, feeding switched delay cells with the ring's
loads (a converter, the top cell's estimated wire and the core's extracted
wiring read from the netlist). Its operating point gives the swing and the
switched tail current (VTP, BETA, TAIL_GAIN, V_OFFSET), and an AC probe of
one node gives C_NODE. The delay bench is a driven chain of eight delay cells
on the same bias, two groups of four, each taking its input crossed as ring
cell 0 does, with every node loaded as in the ring and each cell's tail
capacitor joined to the cell two stages on, which the chain itself drives.
A differential sine drives the first group, and the drive period is moved
until it equals eight stage delays of the second group, so K_DELAY and
K_SLOPE come from the stage delay at the ring's own period without a ring.
The start-path bench holds four crossed cells in negative feedback on the
tail line with their converters and wire, and T_START is the time from en
to the tail line settling within 1 % at 25 uA. It is the bias loop's
response to enable and leaves out the ring's growth from the kick and the
common mode's settling, which the startup row covers. The enable block's
own bench stops the phases once low and once high and gives T_RESTART (the
last ck0 edge to restarted) and T_PULSE (restarted to the kick).

``make model-params`` writes the typical set to ``model/qvco_model_tt.svh``,
which the counter's bench includes. The model_fit bench fits afresh at tt
and holds the committed set within 1 % (row model_params). The typical set
is given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Unit
   * - VTP
     - 0.670
     - V
   * - BETA
     - 3.33e-3
     - A/V2
   * - TAIL_GAIN
     - 1.909
     - 
   * - V_OFFSET
     - 0.92
     - mV
   * - C_NODE
     - 41.0
     - fF
   * - K_DELAY
     - 6.51
     - 
   * - K_SLOPE
     - -0.009
     - per GHz
   * - T_START
     - 5.83
     - ns
   * - T_RESTART
     - 57.4
     - ns
   * - T_PULSE
     - 2.07
     - ns

model_fit runs the model itself in Icarus at 20, 110 and 200 uA, reads its
frequency from the edges of ck0, and compares it with the whole VCO on the
extracted core at the same set currents. The whole VCO's tuning sink has
the benches' 1 Mohm in parallel (Section 9), so the transistor column is
taken with V(itune)/1 Mohm more current than the model runs at, 0.65 to
1.45 uA at 20 uA, and at 20 uA the errors compare the model with a slightly
faster ring. The table below gives the sign-off run's figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 20 / 110 / 200 uA (GHz)
     - Extracted core, 20 / 110 / 200 uA (GHz)
     - Worst error (%)
   * - tt
     - 0.1868 / 0.8566 / 1.4189
     - 0.1910 / 0.8550 / 1.4279
     - 2.23
   * - ss_cold
     - 0.1490 / 0.7253 / 1.2422
     - 0.1464 / 0.7254 / 1.1916
     - 4.25
   * - ss_hot
     - 0.2274 / 0.9324 / 1.4662
     - 0.2308 / 0.9277 / 1.4582
     - 1.49
   * - ff_cold
     - 0.2248 / 0.9208 / 1.3893
     - 0.2360 / 0.9339 / 1.4474
     - 4.73
   * - ff_hot
     - 0.2874 / 1.1647 / 1.8298
     - 0.3005 / 1.1690 / 1.8712
     - 4.37

The tuning curve below draws the model at the five corners as lines and
the extracted core's three points of each corner as markers (``make plots``,
from the same run).

.. image:: qvco_tuning.png
   :alt: frequency against tuning current, five corners

6 Blocks
========

Each analog block is one subcircuit file in ``cells/``. The counter and the
model are SystemVerilog.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Contents
   * - qvco_delay_cell
     - Source-coupled pair, tail at Vbn, symmetric loads, kick devices
   * - qvco_replica, qvco_ota, qvco_bias_diode
     - Replica half-cell, five-transistor OTA, tuning diode with Vbp decoupling
   * - qvco_bias
     - The three above and the Vbn decoupling (0.8 pF MIM)
   * - qvco_ring
     - Four cells with the crossed link, MIM capacitors between the tails
       of cells 0 and 2 and of cells 1 and 3
   * - qvco_core
     - Ring and bias, the drawn block (ports vrep and sense apart)
   * - qvco_enable
     - Input buffer, gate-line switch, kick one-shot, restart path with its
       phase sense inverters
   * - qvco_converter
     - Ring cell pair to two complementary CMOS clocks
   * - qvco_tspc_div4, qvco_prescaler, qvco_prescaler_dummy
     - Divide-by-4, divide-by-16 with its switched rail, its input load for
       the other phases
   * - qvco
     - Top level with the estimated wire loads outside the core
   * - qvco_counter (``rtl/``)
     - Test-mode frequency counter, sky130_fd_sc_hd
   * - qvco_model (``model/``)
     - Real-number model with its fitted typical set

7 Characteristics
=================

The characteristics below are from ``signoff run signoff/qvco.toml`` on
commit 3e1cb73, whose circuits and benches are those of this datasheet.
The run covers tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and
110 C) and ff_cold and ff_hot (1.98 V, -40 and 110 C). The figures come
from the extracted core, with the converters, enable block and prescaler
as schematics with estimated wire loads. signoff labels them "schematic"
because those blocks have no layout. The 30-sample row comes from the
vco_1ghz bench alone on the same circuits (below), and the 100-sample rows
from ``make mismatch SAMPLES=100`` on commit cffa969, before the restart
gate and the cell-edge lines (design notes, Section 8). The model's figures
come from the model in Icarus, and the counter's from logic simulation and
the routed netlist.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ (tt)
     - Max
     - Unit
   * - Frequency
     - itune = 20 uA
     - 0.147
     - 0.191
     - 0.301
     - GHz
   * - Frequency
     - itune = 200 uA
     - 1.192
     - 1.428
     - 1.871
     - GHz
   * - Tuning current for 1 GHz
     - 
     - 90.5
     - 131.8
     - 160.0
     - uA
   * - Divide ratio, ckdiv
     - 20, 110 and 200 uA
     - 16.00
     - 16.00
     - 16.00
     - 
   * - Start-up from enable
     - 20 / 200 uA
     - 
     - 10.1 / 2.0
     - 21.3 / 7.6
     - ns
   * - Start-up after en low for 20 ns
     - 200 uA
     - 
     - 2.01
     - 7.61
     - ns
   * - Steady quadrature after a 100 ns supply ramp, en high
     - 20 uA
     - 
     - 9.0
     - 19.1
     - ns
   * - Steady quadrature after a tuning step, en high
     - 200 to 20 / 20 to 200 uA
     - 
     - 17.2 / 5.8
     - 47.4 / 9.2
     - ns
   * - Steady quadrature after the tuning current returns
     - 200 ns absent, then 20 uA
     - 
     - 20.0
     - 63.7
     - ns
   * - Restart pulses in a normal run
     - vco and reenable benches
     - 
     - 0
     - 0
     - 
   * - Steady quadrature after release from an alternating common-mode
       state, en high
     - ss_cold, 200 uA; cells 0 and 2 / 1 and 3 held high
     - 
     - 
     - 66.7 / 68.7
     - ns
   * - Ring common-mode loop gain at the balanced point, cell schematics
     - 20 / 200 uA
     - 
     - 0.0002 / 1.38
     - 0.85 / 123
     - 
   * - Duty cycle
     - 1 GHz
     - 49.96
     - 51.2
     - 53.02
     - %
   * - Duty cycle, 100 mismatch samples
     - 1 GHz, tt
     - 53.38
     - 51.18 (sigma 0.79)
     - 
     - %
   * - Quadrature error, nominal
     - 1 GHz
     - 
     - 0.26
     - 0.29
     - deg
   * - Quadrature error, 10 mismatch samples
     - 1 GHz, tt
     - 0.82
     - 
     - 4.63
     - deg
   * - Quadrature error, 24 mismatch samples
     - 1 GHz, tt; 24 of 24 at most 5 deg
     - 0.66
     - 2.98 (sigma 1.21)
     - 4.87
     - deg
   * - Spacing sigma, each adjacent pair, 24 samples
     - 1 GHz, tt
     - 1.65
     - 
     - 2.24
     - deg
   * - Quadrature error, 30 mismatch samples
     - 1 GHz, tt; 29 of 30 at most 5 deg, not met
     - 0.66
     - 3.12 (sigma 1.52)
     - 8.46
     - deg
   * - Quadrature error, 100 mismatch samples
     - 1 GHz, tt; 94 of 100 at most 5 deg
     - 
     - 3.10 (sigma 1.28)
     - 8.28
     - deg
   * - Spacing sigma, each adjacent pair, 100 samples
     - 1 GHz, tt; design target 1.2 deg, not met
     - 2.01
     - 
     - 2.17
     - deg
   * - Supply sensitivity
     - 800 MHz, 100 mV step
     - 
     - 0.14
     - 0.96
     - %
   * - Power
     - 1 GHz
     - 
     - 8.53
     - 
     - mW
   * - Headroom of the supply current below six tuning currents plus 20 uA,
       en low
     - 20 / 200 uA
     - 28.7 / 250
     - 56.4 / 332
     - 
     - uA
   * - Phase level, en low
     - 
     - 
     - 
     - 0.09
     - mV
   * - Replica loop phase margin
     - 20 to 200 uA
     - 83.9
     - 85.3
     - 
     - deg
   * - Bias settling after supply ramp
     - en low
     - 
     - 0.020
     - 0.022
     - us
   * - Model against extracted core
     - 20, 110, 200 uA
     - 
     - 2.23
     - 4.73
     - %
   * - Counter against the model's count
     - counter_tb, typical set
     - 
     - 0.78
     - 
     - counts
   * - Phase noise at 1 MHz, estimate from .noise
     - 1 GHz
     - 
     - -89.05
     - 
     - dBc/Hz

Quadrature: not met untrimmed. 6 of 100 fixed-seed samples exceed 5 deg
(worst 8.28 deg), and sample 28 of the own row over 30 samples reads
8.46 deg, while the 10- and 24-sample rows hold: the locked row's ten
samples read at most 4.63 deg and the own row over 24 samples at most
4.87 deg (sample 13). Over the 30 samples each adjacent spacing has 1.7 to
2.5 deg of sigma, the ring's own crossings 1.5 to 2.0 deg and the
converters 1.6 to 1.7 deg, against the plan's design target of 1.2 deg,
which is not met. The 30-sample row
comes from ``signoff sim signoff/qvco.toml vco_1ghz --corner tt --samples
30`` on the circuits of this datasheet; its first 24 samples read as in the
sign-off run. The 100-sample rows predate the cell-edge lines of Section 8,
which removed about 0.2 deg of alternating spacing error without changing
the spread. A sample moves by a few hundredths of a degree with the current
at which the 1 GHz search lands within its 0.3 % window. The own row
cm_loop_gain is not met either (Section 3.1).

After 200 ns without its tuning current the ring took 63.7 ns at ff_cold
to run steady, because a restart pulse fell inside its start-up and
started it again from every cell off. The crossed corners are kept in the
design notes (Section 7).
The curves below come from the same run (``make plots``). The four phases
at 1 GHz, tt, are shown over the last 3 ns of the converged run of the
tuning search.

.. image:: qvco_phases.png
   :alt: four phases at 1 GHz

Start-up from enable at 20 uA, tt, is shown below with two phases, one ring
cell's outputs and the mean of the eight ring nodes, which settles within
about 10 ns and neither latches nor rings.

.. image:: qvco_startup.png
   :alt: start-up from enable with the ring common mode

8 Layout
========

The core is drawn by ``layout/qvco_core.py``, one klayout.db script that
``make build`` runs into ``build/gds/qvco_core.gds``. The four delay cells and
the replica are five identical cells in one row with a dummy cell at each
end, in the order dummy, cell 0, cell 1, replica, cell 3, cell 2, dummy, so
the replica sees a ring cell's surroundings and the ring cells lie
symmetric about it. The links between the cells run in a channel of met2
tracks, each between vss shields, and the crossed link and the straight
links have equal lengths and equal neighbours. A vss line at every cell
edge lies between the neighbouring cells' gate lines, so each gate line
faces a rail on its outer side and the four cells carry equal loads
(design notes, entry 1.38). The OTA's input pair is
common-centroid with dummies, and the tuning diode with its decoupling, the
tail capacitors and the Vbn MIM capacitors lie below the row. Every port is
labelled on metal in the top cell. ``layout/plot_core.py`` draws the picture
below from the GDS.

.. image:: qvco_core_layout.png
   :alt: qvco_core layout

signoff/core.toml judges the drawn core alone. The table below gives its
results from the sign-off run of that configuration on the same commit.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout and Magic decks)
     - 0 errors
   * - LVS (netgen against the core's schematics)
     - match
   * - Extraction
     - capacitance only, 219 fF of wiring in all
   * - Area
     - 1866 um2
   * - Ring frequency at 200 uA, converter loads (core_freq_200u, at least
       1.0 GHz)
     - 1.192 GHz at ss_cold, 1.428 at tt, 1.458 at ss_hot, 1.447 at
       ff_cold, 1.871 at ff_hot
   * - Planted layout fault tail_source_open (a tail source left off the
       vss rail)
     - caught by LVS

The extraction is capacitance only. Each ring node carries 7.60 to 7.63 fF of
the core's own wiring, against a design budget of 5 fF (design notes,
Section 6). With its converter and the estimated top-level wire a node
totals 39.3 to 42.9 fF at tt (model bias bench), within the plan's 55 fF.

9 Verification
==============

Every bench is a plain ngspice deck in ``benches/`` or a command bench that
runs its own decks through the corner's model header. Every bench feeds the
tuning current from an ideal sink with 1 Mohm and 1 pF in parallel to vss,
so the pin draws V(itune)/1 Mohm more than the set current. At the 20 uA end
that is 0.65 uA at ss_cold to 1.45 uA at ff_hot (v(itune) of 0.646 to
1.452 V in the vco bench of the sign-off run of Section 7), 3 to 7 % of
the current, and the transistor figures labelled 20 uA are taken at that
higher current. Every bench drives en through a sky130_fd_sc_hd__buf_2,
loads each phase with a sky130_fd_sc_hd__clkbuf_4 and 20 fF, and ckdiv and
restarted each with a sky130_fd_sc_hd__dfxtp_1 clock pin.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - vco
     - Whole VCO from enable at 20 and 200 uA
     - freq_ghz, divide_ratio, startup_ns, cm_band_mv, cm_spread_mv,
       fall_residual_pct, restarts
   * - vco_1ghz
     - Searches the tuning current for 1 GHz
     - duty_pct (each phase), power_mw, quadrature_error_deg
   * - supply_step
     - Searches 800 MHz, then steps the supply by 100 mV each way inside
       1.62 to 1.98 V
     - shift_pct
   * - replica_loop
     - .ac with the loop broken at the OTA's replica input
     - phase_margin_deg, ugf_mhz
   * - bias_startup
     - Supply and tuning current ramp in 100 ns with en low
     - settle_us
   * - bias_op
     - Operating point, a cell at its balanced point and a copy of it opened
       at its inputs, on the core's cell schematics, because it reads device
       probes
     - saturation margins, diff_gain_balanced, cm_gain, cm_loop_gain
   * - phase_noise
     - Estimate from .noise on a schematic delay cell and the thermal jitter
       expression, at the tuning current that the whole VCO needs for 1 GHz
     - pn_dbc_hz
   * - prescaler
     - Prescaler alone, clocked through a clkbuf_4 at 2.5, 1 and 0.1 GHz
     - divide_ratio, power_uw
   * - prescaler_load
     - Charge into the prescaler's clock input and into its dummy
     - cin_prescaler_ff, cin_dummy_ff, cin_mismatch_pct
   * - disabled
     - Supply and tuning current ramp in 100 ns with en low, 1.5 us
     - phase_v (each phase's highest level), ckdiv_edges, converter_ua,
       bias_ua, total_ua, headroom_ua
   * - reenable
     - The vco bench with en low for 20 ns while the ring runs at 200 uA
     - startup_ns after the second rising edge, restarts
   * - restart_ramp
     - en tied high through a 100 ns supply ramp, 20 uA
     - startup_ns from the end of the ramp, divide_ratio, restarts
   * - restart_step
     - Tuning current stepped 200 to 20 to 200 uA with en high
     - startup_ns after each step, divide_ratio, restarts
   * - restart_absent
     - Tuning current absent for 200 ns with en high, then 20 uA
     - startup_ns from its return, divide_ratio, restarts
   * - latch
     - Whole VCO at ss_cold, 200 uA, both nodes of cells 0 and 2 held at vdd
       and of cells 1 and 3 at 0.63 V, or the reverse, through 200 ohm
       bench switches until 40 ns after en rises, then released
     - startup_ns from the release, restarts
   * - model_blocks
     - The model's bias bench at 25, 60 and 150 uA (Section 5)
     - tail_gain, swing_150u_v and the fitted bias parameters
   * - model_params
     - model_blocks with the ring bench, writes the corner's parameter set
     - every model parameter
   * - model_fit
     - The fit, the model in Icarus and the whole VCO at 20, 110 and 200 uA
     - error_pct, param_diff_pct (tt), every parameter, each frequency
   * - counter_tb (no corners)
     - The counter around the model's typical set in Icarus, 29
       measurements and 179 checks
     - failures, count_error
   * - counter_reset (no corners)
     - The counter from reset, every input driven, outputs sampled for x
       and z
     - unknown_outputs
   * - counter_flow (no corners)
     - The stock OpenROAD flow and its timing at the slow and fast corners
     - setup_slack_ns, hold_slack_ns, violations
   * - core_ring (signoff/core.toml)
     - The extracted core in its top cell with converter loads, 200 uA
     - freq_ghz

startup_ns runs from en crossing VDD/2 to the start of the first ck0 cycle from
which every cycle to the end of the run has all four outputs below 10 % and
above 90 % of VDD, rises in the order 0, 90, 180, 270, every spacing within
90 +/- 20 degrees, and each ring cell's cycle-average common mode within 15 mV
of its final value. The four cells' final common modes must agree within
50 mV. A latched or ringing common mode gives no figure, and the row fails.

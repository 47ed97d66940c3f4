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

The ring and its replica bias are drawn as one core (Section 6). The figures
in this datasheet come from the sign-off run, which simulates the extracted
core with the converters, enable block and prescaler as schematics with
estimated wire loads (Section 5).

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

3.2 Enable and start-up
-----------------------

While en is low the ring's tail gate line is held at vss and the converter
tails, which share that line, are off. Each converter pulls its first-stage
outputs to vdd, so both of its phases sit at vss, and the prescaler's supply
rail is switched off with ckdiv held low. Only the bias branches (tuning
diode, replica and OTA) draw current then. On the rising edge of en the line
is switched to Vbn through a transmission gate, and a one-shot pulls one
output of cell 0 low for a short pulse, so the differential mode starts from
a known imbalance. Every ring node carries an equal kick device.

3.3 Phases and prescaler
------------------------

One converter on cell 0 gives ck0 and ck180, and one on cell 2 gives ck90 and
ck270. Each converter is an NMOS pair whose tail is on the ring's switched
gate line, with PMOS diode loads beside cross-coupled PMOS of twice their
width, so the stage regenerates and its two outputs swing nearly rail to
rail. Three inverters follow on each output. The second and third are skewed
against each other to bring the duty cycle to 50 %, and no duty lock ties the
phases. The prescaler is two TSPC divide-by-4 stages, each a twisted ring of
two flip-flops with every state in its cycle, so it needs no reset when its
rail returns.

4 Blocks
========

Each block is one subcircuit file in ``cells/``.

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
     - Input buffer, gate-line switch, one-shot
   * - qvco_converter
     - Ring cell pair to two complementary CMOS clocks
   * - qvco_tspc_div4, qvco_prescaler, qvco_prescaler_dummy
     - Divide-by-4, divide-by-16 with its switched rail, its input load for
       the other phases
   * - qvco
     - Top level with the estimated wire loads outside the core

5 Characteristics
=================

The characteristics below are from the sign-off run that CI made on a clean
clone of the commit that drew the core (``signoff run signoff/qvco.toml``)
over tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 110 C) and
ff_cold and ff_hot (1.98 V, -40 and 110 C). They come from the extracted
core, with the converters, enable block and prescaler as schematics with
estimated wire loads.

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
     - 0.146
     - 0.189
     - 0.298
     - GHz
   * - Frequency
     - itune = 200 uA
     - 1.197
     - 1.430
     - 1.870
     - GHz
   * - Tuning current for 1 GHz
     - 
     - 90.8
     - 131.7
     - 159.7
     - uA
   * - Start-up from enable
     - 20 / 200 uA
     - 
     - 9.7 / 2.0
     - 24.3 / 6.7
     - ns
   * - Start-up after en low for 20 ns
     - 200 uA
     - 
     - 1.95
     - 6.62
     - ns
   * - Duty cycle
     - 1 GHz
     - 48.99
     - 50.8
     - 50.8
     - %
   * - Quadrature error, nominal
     - 1 GHz
     - 
     - 0.70
     - 0.73
     - deg
   * - Quadrature error, 10 mismatch samples
     - 1 GHz, tt
     - 2.18
     - 
     - 6.12
     - deg
   * - Supply sensitivity
     - 800 MHz, 100 mV step
     - 
     - 0.03
     - 0.87
     - %
   * - Power
     - 1 GHz
     - 
     - 6.13
     - 
     - mW
   * - Supply current, en low
     - 20 / 200 uA
     - 
     - 84 / 888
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
   * - Phase noise at 1 MHz, estimate from .noise
     - 1 GHz
     - 
     - -89.1
     - 
     - dBc/Hz

The quadrature figure misses its limit of 5 degrees and stays open in
``signoff/pending``. The supply current with en low is that of the tuning
diode, replica and OTA, and the disabled bench holds it at least 30 uA below
six tuning currents plus 20 uA at every corner. The 200-sample mismatch run
and the crossed corners are kept in the design notes (Sections 7 and 8).

6 Layout
========

The core is drawn by ``layout/qvco_core.py``, one klayout.db script that
``make build`` runs into ``build/gds/qvco_core.gds``. The four delay cells and
the replica are five identical cells in one row with a dummy cell at each
end, in the order dummy, cell 0, cell 1, replica, cell 3, cell 2, dummy, so
the replica sees a ring cell's surroundings and the ring cells lie
symmetric about it. The links between the cells run in a channel of met2
tracks, each between vss shields, and the crossed link and the straight
links have equal lengths and equal neighbours. The OTA's input pair is
common-centroid with dummies, and the tuning diode with its decoupling, the
tail capacitors and the Vbn MIM capacitors lie below the row. Every port is
labelled on metal in the top cell. ``layout/plot_core.py`` draws the picture
below from the GDS.

.. image:: qvco_core_layout.png
   :alt: qvco_core layout

signoff/core.toml judges the drawn core alone. The table below gives its
results from the sign-off run of that configuration.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout and Magic decks)
     - 0 errors
   * - LVS (netgen against the core's schematics)
     - match
   * - Extraction
     - capacitance only, 216 fF of wiring in all
   * - Area
     - 1866 um2
   * - Ring frequency at 200 uA, converter loads (core_freq_200u, at least
       1.0 GHz)
     - 1.197 GHz at ss_cold, 1.430 at tt, 1.463 at ss_hot, 1.443 at
       ff_cold, 1.870 at ff_hot
   * - Planted layout fault tail_source_open (a tail source left off the
       vss rail)
     - caught by LVS

The extraction is capacitance only. Each ring node carries 7.43 to 7.46 fF of
the core's own wiring, against a design budget of 5 fF (design notes,
Section 6).

7 Verification
==============

Every bench is a plain ngspice deck in ``benches/`` or a command bench that
runs its own decks through the corner's model header. Every bench feeds the
tuning current from an ideal sink behind 1 Mohm and 1 pF, drives en through a
sky130_fd_sc_hd__buf_2, loads each phase with a sky130_fd_sc_hd__clkbuf_4 and
20 fF and ckdiv with a sky130_fd_sc_hd__dfxtp_1 clock pin.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - vco
     - Whole VCO from enable at 20 and 200 uA
     - freq_ghz, divide_ratio, startup_ns, cm_band_mv, cm_spread_mv,
       fall_residual_pct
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
     - Operating point and a cell at its balanced point, on the core's cell
       schematics, because it reads device probes
     - saturation margins, diff_gain_balanced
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
     - startup_ns after the second rising edge
   * - core_ring (signoff/core.toml)
     - The extracted core in its top cell with converter loads, 200 uA
     - freq_ghz

startup_ns runs from en crossing VDD/2 to the start of the first ck0 cycle from
which every cycle to the end of the run has all four outputs below 10 % and
above 90 % of VDD, rises in the order 0, 90, 180, 270, every spacing within
90 +/- 20 degrees, and each ring cell's cycle-average common mode within 15 mV
of its final value. The four cells' final common modes must agree within
50 mV. A latched or ringing common mode gives no figure, and the row fails.

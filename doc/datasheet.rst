=============================================
qvco: quadrature ring VCO, SKY130, 1.8 V
=============================================

1 Description
=============

qvco is a current-tuned four-stage differential ring oscillator with one
crossed link, built on nfet_01v8 and pfet_01v8 with the kit's MIM capacitors.
A tuning current of 20 to 200 uA drawn out of the itune pin sets its frequency.
Four converters give CMOS clocks at 0, 90, 180 and 270 degrees, and a TSPC
prescaler divides ck0 by 16 for the on-chip frequency counter of the test
mode.

The figures in this datasheet are schematic figures with estimated wire loads
(Section 5). The core is not drawn yet.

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
     - CMOS enable, active high
   * - ck0, ck90, ck180, ck270
     - output
     - CMOS quadrature clocks, low while en is low
   * - ckdiv
     - output
     - ck0 divided by 16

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

3.2 Enable and start-up
-----------------------

While en is low the ring's tail gate line is held at vss, the converter tails
share that line and are off, each converter holds its output low, and the bias
keeps running. On the rising edge of en the line is switched to Vbn through a
transmission gate and a one-shot pulls one output of cell 0 low for a short
pulse, so the differential mode starts from a known imbalance.
Every ring node carries an equal kick device.

3.3 Phases and prescaler
------------------------

ck0 and ck180 come from cell 0 with the inputs swapped, ck90 and ck270 from
cell 2. Each converter is an NMOS pair with a PMOS mirror whose tail is on the
ring's switched gate line. The first inverters of each complementary pair are
tied by half-strength cross-coupled inverters, which pull the duty cycle to
50 %. The prescaler is two TSPC divide-by-4 stages, each a twisted ring of
two flip-flops with every state in its cycle, so it needs no reset.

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
     - The three above and the Vbn decoupling (1.6 pF MIM)
   * - qvco_ring, qvco_core
     - Four cells with the crossed link; ring and bias
   * - qvco_enable
     - Input buffer, gate-line switch, one-shot
   * - qvco_converter, qvco_phase_lock
     - Ring pair to CMOS clock; duty lock on a complementary pair
   * - qvco_tspc_div4, qvco_prescaler, qvco_prescaler_dummy
     - Divide-by-4, divide-by-16, its input load for the other phases
   * - qvco
     - Top level with the estimated wire loads

5 Characteristics
=================

The characteristics below are from the sign-off run on the schematic with
estimated wire loads, over tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V,
-40 and 110 C) and ff_cold and ff_hot (1.98 V, -40 and 110 C).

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
     - 0.164
     - 0.230
     - 0.358
     - GHz
   * - Frequency
     - itune = 200 uA
     - 1.197
     - 1.526
     - 2.017
     - GHz
   * - Tuning current for 1 GHz
     - 
     - 
     - 117.5
     - 
     - uA
   * - Start-up from enable
     - 20 / 200 uA
     - 
     - 11.8 / 1.8
     - 23.5 / 3.1
     - ns
   * - Duty cycle
     - 1 GHz
     - 50.1
     - 51.7
     - 53.6
     - %
   * - Quadrature error, nominal
     - 1 GHz
     - 
     - 0.3
     - 
     - deg
   * - Quadrature error, 10 mismatch samples
     - 1 GHz, tt
     - 4.2
     - 
     - 14.0
     - deg
   * - Supply sensitivity
     - 800 MHz, 100 mV step
     - 
     - 1.5
     - 3.0
     - %
   * - Power
     - 1 GHz
     - 
     - 5.5
     - 
     - mW
   * - Replica loop phase margin
     - 20 to 200 uA
     - 88.4
     - 90
     - 
     - deg
   * - Bias settling after supply ramp
     - en low
     - 
     - 0.024
     - 0.051
     - us
   * - Phase noise at 1 MHz, estimate
     - 1 GHz
     - 
     - -87.9
     - 
     - dBc/Hz

The quadrature and supply figures miss their limits of 5 degrees and 2 %, and
stay open in ``signoff/pending``.

6 Verification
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
     - Operating point and a cell at its balanced point
     - saturation margins, diff_gain_balanced
   * - phase_noise
     - Estimate from .noise and the thermal jitter expression
     - pn_dbc_hz
   * - prescaler
     - Prescaler alone, clocked through a clkbuf_4 at 2.5, 1 and 0.1 GHz
     - divide_ratio, power_uw
   * - prescaler_load
     - Charge into the prescaler's clock input and into its dummy
     - cin_prescaler_ff, cin_dummy_ff, cin_mismatch_pct

startup_ns runs from en crossing VDD/2 to the start of the first ck0 cycle from
which every cycle to the end of the run has all four outputs below 10 % and
above 90 % of VDD, rises in the order 0, 90, 180, 270, every spacing within
90 +/- 20 degrees, and each ring cell's cycle-average common mode within 15 mV
of its final value. The four cells' final common modes must agree within
50 mV. A latched or ringing common mode gives no figure, and the row fails.

prescaler_load: clock-input capacitance of the prescaler and its dummy
* ==============================================================================
* prescaler_load.sp  Clock-input capacitance of prescaler and dummy
* ==============================================================================

.include cells/qvco_prescaler.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

.param fck  = 1e9
.param edge = 40p

Vdd      vdd         0 {vdd}
Vsource  source      0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fck - edge} {1/fck})

* Each input is driven by its own kit buffer, as a converter output drives
* it, and its charge is read through a zero-volt source behind the buffer.
Xdmain   source 0 0 vdd vdd drive_main  sky130_fd_sc_hd__clkbuf_4
Xddummy  source 0 0 vdd vdd drive_dummy sky130_fd_sc_hd__clkbuf_4
Vmain    drive_main  ck_main  0
Vdummy   drive_dummy ck_dummy 0

* ------------------------------------------------------------------------------
* Prescaler and dummy
* ------------------------------------------------------------------------------

Xpre     ck_main ckdiv 0 vdd 0 qvco_prescaler
Xflop    ckdiv 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
Cwire    ckdiv 0 10f
Xdummy   ck_dummy vdd 0 qvco_prescaler_dummy

* normalised waveforms for the buffer's delay
Bsource  source_norm 0 v = v(source)/{vdd}
Bck      ck_norm     0 v = v(ck_main)/{vdd}

.control
set num_threads=1
save i(vmain) i(vdummy) ck_main source_norm ck_norm

* The charge each buffer delivers while ck is high, over four whole input
* periods (one cycle of the first stage), divided by the swing. Internal nodes
* that switch while ck is high feed back through their gate-drain overlap, so
* this is the load the converter sees, Miller charge included. Each window
* opens 0.1 ns before the buffered rise's mid-point and lasts half a period,
* so it holds the whole rise and no part of the fall.
tran 1p 30n
meas tran drive_delay trig v(source_norm) val=0.5 rise=21 targ v(ck_norm) val=0.5 rise=21
let main_charge  = 0
let dummy_charge = 0
let start = 20e-9 + drive_delay - 0.1e-9
let index = 0
while index < 4
  let from = start + index*1e-9
  let to   = from + 0.5e-9
  set from = "$&from"
  set to   = "$&to"
  meas tran main_part  integ i(vmain)  from=$from to=$to
  meas tran dummy_part integ i(vdummy) from=$from to=$to
  let main_charge  = main_charge  + main_part
  let dummy_charge = dummy_charge + dummy_part
  let index = index + 1
end
meas tran swing max v(ck_main) from=20n to=24n
let cin_prescaler_ff = 1e15*main_charge/(4*swing)
let cin_dummy_ff     = 1e15*dummy_charge/(4*swing)
let cin_mismatch_pct = 100*abs(cin_dummy_ff - cin_prescaler_ff)/cin_prescaler_ff
echo "cin_prescaler_ff = $&cin_prescaler_ff"
echo "cin_dummy_ff = $&cin_dummy_ff"
echo "cin_mismatch_pct = $&cin_mismatch_pct"
let drive_delay_ps = 1e12*drive_delay
echo "drive_delay_ps = $&drive_delay_ps"
.endc

.end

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
Vmain    ck_main     0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fck - edge} {1/fck})
Vdummy   ck_dummy    0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fck - edge} {1/fck})

* ------------------------------------------------------------------------------
* Prescaler and dummy
* ------------------------------------------------------------------------------

Xpre     ck_main ckdiv 0 vdd 0 qvco_prescaler
Xflop    ckdiv 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
Cwire    ckdiv 0 10f
Xdummy   ck_dummy vdd 0 qvco_prescaler_dummy

.control
set num_threads=1
save i(vmain) i(vdummy) ck_main

* The charge each source delivers while ck is high, over four whole input
* periods (one cycle of the first stage), divided by the swing. Internal nodes
* that switch while ck is high feed back through their gate-drain overlap, so
* this is the load the converter sees, Miller charge included.
tran 1p 30n
let main_charge  = 0
let dummy_charge = 0
let start = 20e-9
let index = 0
while index < 4
  let from = start + index*1e-9
  let to   = from + 0.5e-9
  set from = "$&from"
  set to   = "$&to"
  meas tran main_part  integ i(vmain)  from=$from to=$to
  meas tran dummy_part integ i(vdummy) from=$from to=$to
  let main_charge  = main_charge  - main_part
  let dummy_charge = dummy_charge - dummy_part
  let index = index + 1
end
meas tran swing max v(ck_main) from=20n to=24n
let cin_prescaler_ff = 1e15*main_charge/(4*swing)
let cin_dummy_ff     = 1e15*dummy_charge/(4*swing)
let cin_mismatch_pct = 100*abs(cin_dummy_ff - cin_prescaler_ff)/cin_prescaler_ff
echo "cin_prescaler_ff = $&cin_prescaler_ff"
echo "cin_dummy_ff = $&cin_dummy_ff"
echo "cin_mismatch_pct = $&cin_mismatch_pct"
.endc

.end

bias_startup: replica bias settling after a supply ramp, enable low
* ==============================================================================
* bias_startup.sp  Bias start-up from a supply ramp
* ==============================================================================
* The supply and the tuning current ramp together in 100 ns, because a tester
* sink holds no current into an unpowered pin. settle_us runs from the supply
* reaching 90 % to the last exit of vbn or vbp from a 1 % band round its final
* value.

.include cells/qvco.spice
.include cells/qvco_prescaler.spice

.param itune = 200u
.param tramp = 100n

* supplies
Vdd  vdd  0 pwl(0 0 {tramp} {vdd})
Vddl vddl 0 pwl(0 0 {tramp} {vdd})

* tuning current behind 1 Mohm and 1 pF
Iitune itune 0 pwl(0 0 {tramp} {itune})
Ritune itune 0 1meg
Citune itune 0 1p

* enable held low through a buf_2
XENB 0 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

XDUT itune en ck0 ck90 ck180 ck270 ckdiv restarted vdd 0 qvco

* phase and prescaler loads
XL0   ck0   0 0 vddl vddl l0   sky130_fd_sc_hd__clkbuf_4
XL90  ck90  0 0 vddl vddl l90  sky130_fd_sc_hd__clkbuf_4
XL180 ck180 0 0 vddl vddl l180 sky130_fd_sc_hd__clkbuf_4
XL270 ck270 0 0 vddl vddl l270 sky130_fd_sc_hd__clkbuf_4
CL0   ck0   0 20f
CL90  ck90  0 20f
CL180 ck180 0 20f
CL270 ck270 0 20f
XFF  ckdiv     0 0 0 vddl vddl ffq sky130_fd_sc_hd__dfxtp_1
XFFR restarted 0 0 0 vddl vddl frq sky130_fd_sc_hd__dfxtp_1

.tran 1n 4u uic

.control
save v(vdd) v(xdut.vbn) v(itune) v(ck0) v(ck90) v(ck180) v(ck270)
run
meas tran vbn_final find v(xdut.vbn) at=4u
meas tran vbp_final find v(itune) at=4u
meas tran vdd_final find v(vdd) at=4u
let vdd90 = 0.9*vdd_final
meas tran t_supply when v(vdd)=$&vdd90 rise=1
let vbn_dev = abs(v(xdut.vbn)/vbn_final - 1)
let vbp_dev = abs(v(itune)/vbp_final - 1)
meas tran t_vbn when vbn_dev=0.01 cross=last
meas tran t_vbp when vbp_dev=0.01 cross=last
meas tran ck_high max v(ck0) from=1u to=4u
let settle_us = (max(t_vbn, t_vbp) - t_supply)*1e6
let vbn_mv = vbn_final*1e3
echo "settle_us = $&settle_us"
echo "vbn_final_mv = $&vbn_mv"
echo "ck0_max_v = $&ck_high"
.endc
.end

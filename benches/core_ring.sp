core_ring: ring frequency at 200 uA with the drawn core and its converter loads
* ==============================================================================
* core_ring.sp  Ring frequency of the core in its top cell
* ==============================================================================
* The top cell ties vrep to sense and loads every ring node with its converter
* and estimated wire, so the core's own wiring is what this run adds.

.include cells/qvco.spice
.include cells/qvco_core.spice
.include cells/qvco_enable.spice
.include cells/qvco_restart_gate.spice
.include cells/qvco_converter.spice
.include cells/qvco_prescaler.spice
.include cells/qvco_tspc_div4.spice
.include cells/qvco_prescaler_dummy.spice

.param itune = 200u

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* tuning current: ideal sink behind 1 Mohm and 1 pF
Iitune itune 0 {itune}
Ritune itune 0 1meg
Citune itune 0 1p

* enable through a buf_2, 100 ps edges
Ven enin 0 pulse(0 {vdd} 5n 100p 100p 1 2)
XENB enin 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

XDUT itune en ck0 ck90 ck180 ck270 ckdiv restarted vdd 0 qvco

* phase loads: clkbuf_4 and 20 fF each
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

.option trtol=1
.tran 10p 45n

.control
save v(xdut.o0p) v(xdut.o0n)
run
let ring = v(xdut.o0p) - v(xdut.o0n)
* twenty ring periods from 15 ns after enable
meas tran t_start when ring=0 rise=1 td=20n
meas tran t_stop when ring=0 rise=21 td=20n
let freq_ghz = 20 / (t_stop - t_start) / 1e9
echo "freq_ghz = $&freq_ghz"
.endc
.end

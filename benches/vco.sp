vco: whole quadrature VCO from enable, frequency, divide ratio and start-up
* ==============================================================================
* vco.sp  Whole VCO at one tuning current
* ==============================================================================

.include cells/qvco.spice
.include cells/qvco_prescaler.spice

.param itune = 200u
.param toff  = 1
.param ton   = 2
* The divide ratio needs the start-up and up to three ckdiv periods after it
* (48 ring cycles). The run holds 52 cycles at 5.5 GHz/mA, below the slowest
* corner's tuning slope, plus 10 ns of start-up at the top of the range and
* 15 ns at the bottom, so every current from 20 to 200 uA gives a ratio.
.param tstop = {(ton < 1 ? ton : 5n) + (itune > 99u ? 10n : 15n) + 52 / (5.5e12 * itune)}

* supplies: the IP alone on vdd, so its current is the IP's power
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* tuning current: ideal sink behind 1 Mohm and 1 pF
Iitune itune 0 {itune}
Ritune itune 0 1meg
Citune itune 0 1p

* enable through a buf_2, 100 ps edges; a re-enable run takes en low at
* toff and high again at ton, and its start-up counts from ton
Ven enin 0 pwl(0 0 5n 0 5.1n {vdd} {toff} {vdd} {toff + 100p} 0 {ton} 0
+ {ton + 100p} {vdd})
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

* ckdiv and restarted into flip-flop clock pins
XFF  ckdiv     0 0 0 vddl vddl ffq sky130_fd_sc_hd__dfxtp_1
XFFR restarted 0 0 0 vddl vddl frq sky130_fd_sc_hd__dfxtp_1

* At 20 uA the fastest ring edge takes about 300 ps, so a 25 ps step limit
* moves the crossings by under 0.02 ns and saves a quarter of the run.
.option trtol=1
.tran {itune > 99u ? 10p : 25p} {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270) v(ckdiv)
+ v(xdut.o0p) v(xdut.o0n) v(xdut.o1p) v(xdut.o1n)
+ v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.vbn) v(xdut.vbn_ring) v(itune) v(restarted)
run
wrdata waves.txt i(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270) v(ckdiv)
+ v(xdut.o0p) v(xdut.o0n) v(xdut.o1p) v(xdut.o1n)
+ v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.vbn) v(xdut.vbn_ring) v(itune) v(restarted)
.endc
.end

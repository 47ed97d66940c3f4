latch: whole VCO released from an alternating common-mode state, enable high
* ==============================================================================
* latch.sp  Whole VCO released from an alternating common-mode state
* ==============================================================================
* From the operating point until trelease, 200 ohm bench switches hold both
* nodes of cells 1 and 3 at vdd and both nodes of cells 0 and 2 at vlow
* (high = 13), or the reverse (high = 2). en rises at 5 ns, so the ring is
* held for 40 ns with its tails on before it is let go.

.include cells/qvco.spice
.include cells/qvco_prescaler.spice

.param itune    = 200u
.param high     = 13
.param vlow     = 0.63
.param trelease = 45n
.param tstop    = 185n

* supplies: the IP alone on vdd
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* tuning current: ideal sink behind 1 Mohm and 1 pF
Iitune itune 0 {itune}
Ritune itune 0 1meg
Citune itune 0 1p

* enable through a buf_2 with 100 ps edges
Ven enin 0 pwl(0 0 5n 0 5.1n {vdd})
XENB enin 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

XDUT itune en ck0 ck90 ck180 ck270 ckdiv restarted vdd 0 qvco

* hold levels and the switches that open at trelease
Vodd  hold13 0 {high == 13 ? vdd : vlow}
Veven hold02 0 {high == 13 ? vlow : vdd}
Vhold hold   0 pwl(0 1 {trelease} 1 {trelease + 100p} 0)
.model holdsw sw vt=0.5 vh=0.1 ron=200 roff=1e12
S0p xdut.o0p hold02 hold 0 holdsw
S0n xdut.o0n hold02 hold 0 holdsw
S1p xdut.o1p hold13 hold 0 holdsw
S1n xdut.o1n hold13 hold 0 holdsw
S2p xdut.o2p hold02 hold 0 holdsw
S2n xdut.o2n hold02 hold 0 holdsw
S3p xdut.o3p hold13 hold 0 holdsw
S3n xdut.o3n hold13 hold 0 holdsw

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

.option trtol=1
.tran 10p {tstop}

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

restart: whole VCO through a supply ramp or tuning steps with enable high
* ==============================================================================
* restart.sp  Whole VCO, supply ramp and tuning steps with enable high
* ==============================================================================
* With ramp = 1 the supply, the tuning sink and en (tied high) rise together
* from 0 in tramp. Otherwise the supply is steady from the operating point and
* en rises at ten. The tuning current is istart until tdown, ilow until tup
* and itune after, with 1 ns edges, so tramp < tdown < tup.

.include cells/qvco.spice
.include cells/qvco_prescaler.spice

.param itune  = 200u
.param istart = 200u
.param ilow   = 20u
.param ramp   = 0
.param tramp  = 100n
.param ten    = 2n
.param tdown  = 150n
.param tup    = 160n
.param tstop  = 200n

* supplies: the IP alone on vdd
Vdd  vdd  0 pwl(0 {(1 - ramp)*vdd} {ramp*tramp + 1p} {vdd})
Vddl vddl 0 pwl(0 {(1 - ramp)*vdd} {ramp*tramp + 1p} {vdd})

* tuning current: sink behind 1 Mohm and 1 pF
Iitune itune 0 pwl(0 {(1 - ramp)*istart} {ramp*tramp + 1p} {istart} {tdown} {istart}
+ {tdown + 1n} {ilow} {tup} {ilow} {tup + 1n} {itune})
Ritune itune 0 1meg
Citune itune 0 1p

* enable through a buf_2 with 100 ps edges, or following the supply ramp
.param tenable = {ramp*tramp + (1 - ramp)*ten}
Ven enin 0 pwl(0 0 {tenable} {ramp*vdd} {tenable + 100p} {vdd})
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

* a run that stays at 20 uA or below takes the vco deck's 25 ps step limit
.option trtol=1
.tran {istart < 99u && itune < 99u ? 25p : 10p} {tstop}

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

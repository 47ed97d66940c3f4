* ==============================================================================
* qvco_prescaler.spice  Divide-by-16 prescaler, two TSPC divide-by-4 stages
* ==============================================================================

.subckt qvco_prescaler ck ckdiv enb vdd vss

* ------------------------------------------------------------------------------
* Supply gate
* ------------------------------------------------------------------------------

* While the ring is disabled ck stays low and the TSPC output nodes float. At
* 110 C they leak to mid-rail within about 1.5 us, the static inverters behind
* them conduct and ckdiv can move. The stages therefore run from a rail that
* enb switches off, and ckdiv is held low meanwhile. Every state lies in the
* divider's cycle, so it needs no reset when the rail returns.
Xhead   vpre    enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, so the rail drop leaves 16 at 2.5 GHz, ss_cold
Xhold   ckdiv   enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only fights leakage, the buffer is unpowered then
Xdecap  vss     vpre vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 70 fF, carries the edge currents

* ------------------------------------------------------------------------------
* Divider stages
* ------------------------------------------------------------------------------

Xfirst  ck      quarter vpre vss qvco_tspc_div4
Xsecond quarter sixteenth vpre vss qvco_tspc_div4

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* The buffer keeps the counter clock wire off the ring inverter of the second
* stage, whose output also feeds that stage's own data input.
Xbuf1_p buffered  sixteenth vpre vpre sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the stage output
Xbuf1_n buffered  sixteenth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of buf1_p
Xbuf2_p ckdiv     buffered  vpre vpre sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ about 100 ps edges into 12 fF at ss
Xbuf2_n ckdiv     buffered  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ half of buf2_p

.ends qvco_prescaler

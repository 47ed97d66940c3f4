* ==============================================================================
* qvco_converter.spice  Ring pair to CMOS clock
* ==============================================================================
* NMOS pair with a PMOS mirror, its tail on the ring's switched gate line, so
* its current is a fixed share of the tuning current. Both input devices are
* well on where the ring nodes cross, which keeps the offset small. While the
* ring is disabled the tail is off and sw is held low.

.subckt qvco_converter inp inn out lock enb vbn vdd vss

* input pair
XN1  mir  inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* 4 um for matching at about 4 fF on the ring node
XN2  sw   inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail
XNT  tail vbn vss  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* half the ring tail, one tuning current: a short converter delay varies less

* PMOS mirror
XP1  mir  mir vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2  sw   mir vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* small mirror pole; mir sits about 1 V below vdd, above the tail node

* keep-alive sinks, equal in both branches
XK1  mir  vbn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2  sw   vbn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* a seventh of the tail keeps the mirror on between edges, so XP2 turns off
* as fast as it turns on; the two sinks cancel at sw

* hold low while disabled
XNH  sw   enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* the tail is off then and nothing else drives sw

* output buffer, lock tied to the opposite phase through qvco_phase_lock
XI1N lock sw  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P lock sw  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N out  lock vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XI2P out  lock vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* drives a clkbuf_4, 20 fF and the prescaler input

.ends qvco_converter

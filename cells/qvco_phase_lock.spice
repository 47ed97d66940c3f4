* ==============================================================================
* qvco_phase_lock.spice  Cross-coupled inverters on a complementary phase pair
* ==============================================================================
* The converter's two edges pass through different paths and differ in delay
* by up to 10 % of a period. Tying the inner nodes of the 0 and 180 degree
* converters together makes each falling edge follow the other phase's rising
* edge, so both duty cycles settle near 50 %.

.subckt qvco_phase_lock a b vdd vss

XNA  b  a  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+ ad=0.22 as=0.22 pd=2.08 ps=2.08
XPA  b  a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
* three quarters of the converter's first inverter: it pulls the late edge,
* never holds against the early one
XNB  a  b  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+ ad=0.22 as=0.22 pd=2.08 ps=2.08
XPB  a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends qvco_phase_lock

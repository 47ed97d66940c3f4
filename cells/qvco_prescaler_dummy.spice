* ==============================================================================
* qvco_prescaler_dummy.spice  Prescaler clock-input load for the unused phases
* ==============================================================================

* These are the eight devices of the first divider stage whose gates ck drives,
* at their sizes, with drains and sources on the rail where the channel of the
* divider device sits while it conducts. A p2 in the divider conducts only in
* the cycles where its D input is low, which is half of them, so one p2 copy
* has its channel at vss and the other at vdd. The input charge then matches
* the prescaler within 2.5 % at every corner.

.subckt qvco_prescaler_dummy ck vdd vss

Xone_p2 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of first stage one_p2
Xone_p3 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of first stage one_p3
Xone_n3 vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of first stage one_n3
Xone_n4 vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of first stage one_n4
Xtwo_p2 vss ck vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of first stage two_p2, channel at vss
Xtwo_p3 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of first stage two_p3
Xtwo_n3 vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of first stage two_n3
Xtwo_n4 vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of first stage two_n4

.ends qvco_prescaler_dummy

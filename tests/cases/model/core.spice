* two-stage excerpt of an extracted core, for the wiring parser
.subckt other a b
C1 a b 1e-15
.ends other
.subckt qvco_core o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn vbn_ring vrep sense kick vdd vss
X0 o0p o0p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
Cw0 o0n o0p 5e-16
Cw1 o0p vdd 1.5e-15
Cw2 o0p xring_tail0 2e-16
Cw3 o0n kick 1e-16
Cw4 o1p vbn_ring 3e-16
Cw5 o1n vss 1e-15
Cw6 o2p vss 1e-15
Cw7 o2n vss 1e-15
Cw8 o3p vss 1e-15
Cw9 o3n vss 1e-15
Cw10 xring_tail1 vss 4e-15
Cw11 xbias_xota_cs vss 9e-15
.ends qvco_core

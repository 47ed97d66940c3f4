* tail capacitors of an extracted core, with the bias's own capacitor
.subckt qvco_core o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn vbn_ring vrep sense kick vdd vss
X55 xring_tail1 xring_tail3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X59 xring_tail0 xring_tail2 sky130_fd_pr__cap_mim_m3_1 l=5 w=6
X62 vbn vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
.ends qvco_core

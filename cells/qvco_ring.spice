* ==============================================================================
* qvco_ring.spice  Four delay cells, crossed link from cell 3
* ==============================================================================

.subckt qvco_ring o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn kick vdd vss

XC0 o3n o3p o0p o0n vss  kick tail0 vbp vbn vdd vss qvco_delay_cell
XC1 o0p o0n o1p o1n vss  vss  tail1 vbp vbn vdd vss qvco_delay_cell
XC2 o1p o1n o2p o2n vss  vss  tail2 vbp vbn vdd vss qvco_delay_cell
XC3 o2p o2n o3p o3n vss  vss  tail3 vbp vbn vdd vss qvco_delay_cell

* tail capacitors, 45 to 61 fF
XCT02 tail0 tail2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT13 tail1 tail3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* They hold the tail dip at each input crossing, where the tail enters triode
* at ss_cold and the replica does not, which made the frequency follow the
* supply. Tails 0 and 2 (1 and 3) dip in antiphase, so a common-mode excursion
* sees no capacitor; one to vss let the common mode oscillate at ff_cold.

.ends qvco_ring

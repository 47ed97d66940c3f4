* ==============================================================================
* qvco_ring.spice  Four delay cells, crossed link from cell 3
* ==============================================================================

.subckt qvco_ring o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn kick vdd vss

XC0 o3n o3p o0p o0n vss  kick vbp vbn vdd vss qvco_delay_cell
XC1 o0p o0n o1p o1n vss  vss  vbp vbn vdd vss qvco_delay_cell
XC2 o1p o1n o2p o2n vss  vss  vbp vbn vdd vss qvco_delay_cell
XC3 o2p o2n o3p o3n vss  vss  vbp vbn vdd vss qvco_delay_cell

.ends qvco_ring

* ==============================================================================
* qvco_core.spice  Ring and replica bias
* ==============================================================================
* Every net between the blocks here is a port, so the estimated wire loads sit
* one level up and this cell can later be matched against its own layout.

.subckt qvco_core o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn vbn_ring vrep kick
+ vdd vss

XBIAS vbp vbn vrep vrep vdd vss qvco_bias
XRING o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn_ring kick vdd vss qvco_ring

.ends qvco_core

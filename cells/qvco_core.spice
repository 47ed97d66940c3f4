* ==============================================================================
* qvco_core.spice  Ring and replica bias
* ==============================================================================
* Every net between the blocks here is a port, so the estimated wire loads sit
* one level up and this cell can later be matched against its own layout.

.subckt qvco_core o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn vbn_ring vrep sense
+ kick vdd vss

* vrep and sense stay apart here and are tied one level up, so that the loop
* bench can break the replica loop on the extracted core too
XBIAS vbp vbn vrep sense vdd vss qvco_bias
XRING o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn_ring kick vdd vss qvco_ring

.ends qvco_core

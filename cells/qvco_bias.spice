* ==============================================================================
* qvco_bias.spice  Replica bias: tuning diode, replica, OTA, Vbn decoupling
* ==============================================================================
* sense is the OTA's replica input. The core ties it to vrep; the loop bench
* breaks the loop there, where a gate faces a low-impedance node.

.subckt qvco_bias vbp vbn vrep sense vdd vss

XDIODE vbp vdd qvco_bias_diode
XREP   vrep vbp vbn vdd vss qvco_replica
XOTA   sense vbp vbn vbp vdd vss qvco_ota

* Vbn decoupling
XCBN1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCBN2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 1.6 pF: enough that the ring gate line takes a few percent of its charge at
* enable (3 % at ff_cold, 20 uA), small enough that the loop restores it
* within about 20 ns

.ends qvco_bias

* ==============================================================================
* qvco_bias.spice  Replica bias: tuning diode, replica, OTA, Vbn decoupling
* ==============================================================================
* sense is the OTA's replica input. The top cell ties it to vrep; the loop bench
* breaks the loop there, where a gate faces a low-impedance node.

.subckt qvco_bias vbp vbn vrep sense vdd vss

XDIODE vbp vdd qvco_bias_diode
XREP   vrep vbp vbn vdd vss qvco_replica
XOTA   sense vbp vbn vbp vdd vss qvco_ota

* Vbn decoupling
XCBN1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCBN2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.8 pF. The ring gate line takes about a sixth of its charge at enable
* (ff_cold, 20 uA), and the loop, whose time constant scales with this
* capacitor, restores it. With 1.6 pF the dip was half as deep but took 25 ns
* to recover, and start-up at 20 uA read 32 ns at ss_cold and ff_cold.

.ends qvco_bias

replica_loop: replica bias loop gain and phase margin, loop broken at the OTA input
* ==============================================================================
* replica_loop.sp  Replica bias loop stability
* ==============================================================================
* The loop is broken between the core's vrep and sense ports, at the OTA's
* replica input, a gate driven from the low impedance of the replica load.
* The ring hangs on the gate line through the closed enable switch and rests
* at its balanced point.


.param itune = 200u

* supply
Vdd vdd 0 {vdd}

* tuning current: ideal sink behind 1 Mohm and 1 pF
Iitune itune 0 {itune}
Ritune itune 0 1meg
Citune itune 0 1p

* core with the loop broken, ring enabled on the gate line
XCORE o0p o0n o1p o1n o2p o2n o3p o3n itune vbn vbn_ring vrep sense kick vdd 0
+ qvco_core
XEN vdd 0 0 0 0 vbn vbn_ring kick enb restarted fireb enx vdd 0 qvco_enable
XRG enb enx fireb vdd 0 qvco_restart_gate
Lbreak vrep sense 1g
Cinject sense stim 1
Vstim stim 0 dc 0 ac 1

* estimated wire loads, as at the top level
CWBP  itune    0 10f
CWBN  vbn      0 10f
CWBR  vbn_ring 0 10f
CWRP  vrep     0 2f

.control
ac dec 40 1k 10g
let loop = -v(vrep)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz/1e6
echo "loop_dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

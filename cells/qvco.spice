* ==============================================================================
* qvco.spice  Quadrature ring VCO, top level
* ==============================================================================
* qvco_core is drawn, and its own wiring comes from its extraction. The wires
* between the core, the converters and the enable block are not drawn yet and
* carry estimated loads at this level.

.subckt qvco itune en ck0 ck90 ck180 ck270 ckdiv restarted vdd vss

* enable, kick and restart path
XEN   en ck0 ck90 ck180 ck270 vbn vbn_ring kick enb restarted fireb enx
+ vdd vss qvco_enable

* ring and replica bias
XCORE o0p o0n o1p o1n o2p o2n o3p o3n itune vbn vbn_ring vrep vrep kick
+ vdd vss qvco_core

* phase converters, cells 0 and 2
XCV0  o0p o0n ck0  ck180 en vbn_ring vdd vss qvco_converter
XCV2  o2p o2n ck90 ck270 en vbn_ring vdd vss qvco_converter

* dummy converters, cells 1 and 3
XDM1  o1p o1n dm1p dm1n  en vbn_ring vdd vss qvco_converter
XDM3  o3p o3n dm3p dm3n  en vbn_ring vdd vss qvco_converter

* prescaler on ck0, its input load copied on the other phases
XPRE   ck0 ckdiv enb vdd vss qvco_prescaler
XPD90  ck90  vdd vss qvco_prescaler_dummy
XPD180 ck180 vdd vss qvco_prescaler_dummy
XPD270 ck270 vdd vss qvco_prescaler_dummy

* restart half of the enable block's input NAND, placed last, because the
* kit draws each device's mismatch in netlist order and a device placed
* earlier would move every later device's fixed-seed draw
XRG   enb enx fireb vdd vss qvco_restart_gate

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Ring nodes run about 40 um to their converters on metal 2 at about 0.15 fF/um.
* en runs to the enable block and the pull-ups of all four converters, enb to
* the prescaler. Each phase also runs to its sense inverter in the enable
* block, and restarted about 60 um to the counter.

CW0P  o0p      vss 6f
CW0N  o0n      vss 6f
CW1P  o1p      vss 6f
CW1N  o1n      vss 6f
CW2P  o2p      vss 6f
CW2N  o2n      vss 6f
CW3P  o3p      vss 6f
CW3N  o3n      vss 6f
CWBP  itune    vss 10f
CWBN  vbn      vss 10f
CWBR  vbn_ring vss 10f
CWRP  vrep     vss 2f
CWK   kick     vss 2f
CWEN  enb      vss 10f
CWENC en       vss 15f
CWC0  ck0      vss 5f
CWC1  ck90     vss 5f
CWC2  ck180    vss 5f
CWC3  ck270    vss 5f
CWDV  ckdiv    vss 5f
CWRS  restarted vss 9f

.ends qvco

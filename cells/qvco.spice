* ==============================================================================
* qvco.spice  Quadrature ring VCO, top level
* ==============================================================================
* Estimated wire loads stay at this level, on the ports of qvco_core, because
* the core is the block that will be drawn and extracted.

.subckt qvco itune en ck0 ck90 ck180 ck270 ckdiv vdd vss

* enable and kick
XEN   en vbn vbn_ring kick enb vdd vss qvco_enable

* ring and replica bias
XCORE o0p o0n o1p o1n o2p o2n o3p o3n itune vbn vbn_ring vrep vrep kick
+ vdd vss qvco_core

* phase converters, cells 0 and 2
XCK0   o0p o0n ck0   lk0   enb vbn_ring vdd vss qvco_converter
XCK180 o0n o0p ck180 lk180 enb vbn_ring vdd vss qvco_converter
XCK90  o2p o2n ck90  lk90  enb vbn_ring vdd vss qvco_converter
XCK270 o2n o2p ck270 lk270 enb vbn_ring vdd vss qvco_converter

* dummy converters, cells 1 and 3
XDM1P  o1p o1n dm1p  lk1p  enb vbn_ring vdd vss qvco_converter
XDM1N  o1n o1p dm1n  lk1n  enb vbn_ring vdd vss qvco_converter
XDM3P  o3p o3n dm3p  lk3p  enb vbn_ring vdd vss qvco_converter
XDM3N  o3n o3p dm3n  lk3n  enb vbn_ring vdd vss qvco_converter

* duty locks on each complementary pair
XLK0   lk0  lk180 vdd vss qvco_phase_lock
XLK90  lk90 lk270 vdd vss qvco_phase_lock
XLK1   lk1p lk1n  vdd vss qvco_phase_lock
XLK3   lk3p lk3n  vdd vss qvco_phase_lock

* prescaler on ck0, its input load copied on the other phases
XPRE   ck0 ckdiv vdd vss qvco_prescaler
XPD90  ck90  vdd vss qvco_prescaler_dummy
XPD180 ck180 vdd vss qvco_prescaler_dummy
XPD270 ck270 vdd vss qvco_prescaler_dummy

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Ring nodes run about 40 um to their converters on metal 2 at about 0.15 fF/um.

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
CWEN  enb      vss 15f
CWC0  ck0      vss 5f
CWC1  ck90     vss 5f
CWC2  ck180    vss 5f
CWC3  ck270    vss 5f
CWDV  ckdiv    vss 5f

.ends qvco

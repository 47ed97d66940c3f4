* ==============================================================================
* qvco_enable.spice  Ring enable, gate-line switch and start-up one-shot
* ==============================================================================

.subckt qvco_enable en vbn vbn_ring kick enb vdd vss

* input buffer
XI1N enb    en     vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1P enb    en     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* enb carries the switch PMOS, the gate-line clamp, the second inverter and
* the prescaler's rail switch, about 40 fF with its wire
XI2N en_buf enb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P en_buf enb    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail gate-line switch
XSWN vbn_ring en_buf vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWP vbn_ring enb    vbn vbn sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* The NMOS stops near 0.8 V at 1.62 V, so the PMOS must finish the charge at
* a Vsg of only 1 V (ss_cold, 200 uA). Its own n-well at vbn removes the body
* effect that otherwise leaves it below threshold there.
XSWG vbn_ring enb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the ring tails off while en is low

* one-shot delay line
XD1N d1 en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1P d1 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2N d2 d1     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P d2 d1     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3N d3 d2     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3P d3 d2     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* three long-channel inverters set the pulse width

* kick = en_buf and not d3
XNA1 kickb en_buf nx  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 nx    d3     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 kickb en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 kickb d3     vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN  kick  kickb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP  kick  kickb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends qvco_enable

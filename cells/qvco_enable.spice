* ==============================================================================
* qvco_enable.spice  Ring enable, start-up one-shot and restart path
* ==============================================================================

.subckt qvco_enable en ck0 ck90 ck180 ck270 vbn vbn_ring kick enb restarted
+ fireb enx vdd vss

* ------------------------------------------------------------------------------
* Enable buffer and tail gate-line switch
* ------------------------------------------------------------------------------

* enb = not (en and not fire), a NAND whose fire half is qvco_restart_gate.
* A restart pulse takes enb high as en low would, so the tail gate line opens
* and is clamped, and the kick at the pulse's end starts the ring from the
* state that enable starts it from. A kick alone cannot move a ring held in
* an alternating common-mode state whose kicked node is already low.
XI1N enb    en     enx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um in series with the restart gate's 4 um pulls enb down as one 2 um device
XI1P enb    en     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* enb carries the switch PMOS, the gate-line clamp, the second inverter, the
* arming gate, the restart path and the prescaler's rail switch, about 45 fF
* with its wire
XI2N en_buf enb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P en_buf enb    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

XSWN vbn_ring en_buf vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWP vbn_ring enb    vbn vbn sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* The NMOS stops near 0.8 V at 1.62 V, so the PMOS must finish the charge at
* a Vsg of only 1 V (ss_cold, 200 uA). Its own n-well at vbn removes the body
* effect that otherwise leaves it below threshold there.
XSWG vbn_ring enb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the ring tails off while en is low and through a restart pulse

* ------------------------------------------------------------------------------
* Kick one-shot
* ------------------------------------------------------------------------------
* arm = en and not fire, so the one-shot fires on enable and again at the end
* of every restart pulse, as the gate line closes again.

XAR1 arm    enb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAR2 arm    fire   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAR3 arm    fire   ax  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XAR4 ax     enb    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* series PMOS at twice XI2P, so arm rises about as fast as en_buf

XD1N d1 arm    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1P d1 arm    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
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

* kick = arm and not d3
XNA1 kickb arm    nx  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 nx    d3     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 kickb arm    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 kickb d3     vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN  kick  kickb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP  kick  kickb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Phase sense
* ------------------------------------------------------------------------------
* Every phase gets the same two inverters, so the restart path loads ck0 no
* more than the other three.

XS0N s0b  ck0   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0P s0b  ck0   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum gate, about 1 fF on ck0
XS1N s0   s0b   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P s0   s0b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

XU0N u90b ck90  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XU0P u90b ck90  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1N u90  u90b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1P u90  u90b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XV0N u180b ck180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XV0P u180b ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XV1N u180 u180b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XV1P u180 u180b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XW0N u270b ck270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XW0P u270b ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1N u270 u270b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1P u270 u270b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Missing-edge timers
* ------------------------------------------------------------------------------
* Timer A runs while ck0 is low and timer B while it is high, so a ring stopped
* at either level trips one of them. The sources are off while en is low and
* each timer is then clamped to vss, so the path draws no static current.

XTSW tsrc enb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* switches both sources

* The clamps let go a few ns after en rises and after each restart pulse.
* Released at once, the timer took the drain share of a source's 70 fF
* channel as it formed, fell 0.35 V below vss, and the first time-out after
* enable ran 60 % long.
XH1N hold en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1P hold en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XHC  vss  hold   vss vss sky130_fd_pr__nfet_01v8 w=3 l=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* about 80 fF against the 2 um pull-down

XTAS ta  vss   tsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.5 uA at tt into about 50 fF
XTAC vdd ta    vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2
+ ad=0.75 as=0.75 pd=5.78 ps=5.78
* A gate capacitor, because the MIM capacitor's high corner falls on the slow
* transistors and widened the time-out spread. 2.6 by 2 um sets 57 ns at tt.
XTAR ta  s0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum: in the shortest half period the timer gains under 1 % of its trip
XTAE ta  hold  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAL ta  late  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

XTBS tb  vss   tsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBC vdd tb    vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2
+ ad=0.75 as=0.75 pd=5.78 ps=5.78
XTBR tb  s0b   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBE tb  hold  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBL tb  late  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Each detector trips near the NMOS threshold, which falls with temperature
* as the source current does, so the time-out holds at both temperature ends.
XQAN qa  ta    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQAP qa  ta    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* a strong NMOS against a weak PMOS puts the trip just above threshold
XQBN qb  tb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQBP qb  tb    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* trip = not qa or not qb
XTR1 trip qa   tx  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XTR2 tx   qb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XTR3 trip qa   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XTR4 trip qb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Restart pulse
* ------------------------------------------------------------------------------
* fire = trip and l1. The pulse takes enb high, so hold clamps both timers,
* trip falls and the pulse ends before l1 has left its level: the kick
* follows restarted by 2.1 ns at tt and 1.3 to 3.7 ns over the corners. hold
* keeps the timers clear for about 2 ns more (tt), so each trip fires once.
* l1, trip inverted through a slow stage, and late, one stage later, would
* end the pulse and clear the timers by themselves.

XL1N l1   trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1P l1   trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1C vss  l1   vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 140 fF, which sets the pulse width. A long-channel driver instead
* coupled the trip edge into l1 through its own gate, 0.8 V past the rails.
XL2N late l1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2P late l1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* stiff enough that the timers' fall on the clear gates does not pull it
* below vss

XF1  fireb trip fy  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2  fy    l1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XF3  fireb trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XF4  fireb l1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XF5N fire  fireb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XF5P fire  fireb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* output to the counter, apart from fire so its load never slows the kick
XRN  restarted fireb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XRP  restarted fireb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.26 ps=3.26
* a dfxtp_1 clock pin and its wire, about 10 fF

.ends qvco_enable

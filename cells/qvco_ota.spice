* ==============================================================================
* qvco_ota.spice  Replica-loop OTA, PMOS input in weak inversion
* ==============================================================================
* Both inputs sit one PMOS Vsg below vdd, so the pair must drop less than a
* threshold. It runs in weak inversion in its own n-well, tied to its source.

.subckt qvco_ota inm inr out vbp vdd vss

* tail, mirrored from the tuning diode
XPT  cs  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6
+ ad=3.77 as=5.22 pd=31.74 ps=42.32
* three diodes wide but left with 0.1 to 0.3 V, so it runs in triode near
* the tuning current, which it follows

* input pair, own well at cs
XP1  d1  inm cs  cs  sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=12.76 pd=90.32 ps=99.6
* inm is the mirror side: out follows inm
XP2  out inr cs  cs  sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=12.76 pd=90.32 ps=99.6
* minimum L, since a longer pair has a higher threshold, and 80 um for a
* density fifteen times below the load's: Vsg sits about 0.1 V under Vbp's

* NMOS mirror
XN1  d1  d1  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2  out d1  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* d1 must stay 0.2 V under the pair's source with 180 uA a side at ss_hot,
* 200 uA, else the mirror-side input device drops out of saturation

.ends qvco_ota

* ==============================================================================
* qvco_delay_cell.spice  Source-coupled delay cell, symmetric loads
* ==============================================================================
* Devices at L = 0.15 um unless noted. A load half (diode plus Vbp device) is
* two copies of the input diode, so the tail settles at twice the tuning current.

.subckt qvco_delay_cell inp inn outp outn kickp kickn tail vbp vbn vdd vss

* input pair
XMINP outn inp  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* 4 um: the on-side device works as a switch at 400 uA, which leaves the tail
* about 0.15 V of margin when switched at ss_cold
XMINN outp inn  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail
XMTAIL tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* L = 0.25 um: at minimum L the drain-induced barrier lowering gives a gds/Id
* of 0.6 /V at ff_cold, which the replica corrects only in part, so the
* frequency moved 3 to 3.5 % for 100 mV of supply. tail is a port for the
* ring's tail capacitors.

* symmetric load, outn side
XMDN  outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* equal to the input diode: Vsg at the low level is the input diode's own
XMBN  outn vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* symmetric load, outp side
XMDP  outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMBP  outp vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* start-up kick, one on each output
XMKP  outp kickp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* sized to pull a node well below its balanced level within the pulse
XMKN  outn kickn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* every node gets one, so the phases see equal loads

.ends qvco_delay_cell

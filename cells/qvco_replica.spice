* ==============================================================================
* qvco_replica.spice  Replica half of the delay cell
* ==============================================================================
* Copies the on side of a switched delay cell: input device held on, one
* symmetric load, the tail at vbn. Device sizes are those of qvco_delay_cell.

.subckt qvco_replica out vbp vbn vdd vss

XMIN   out  vdd  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMOFF  vdd  vss  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* off half of the pair, so the tail node sees the cell's own junctions
XMTAIL tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

XMD    out  out  vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMB    out  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* the delay cell's kick devices, held off
XMKO   out  vss  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKV   vdd  vss  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* drawn as a whole delay cell, so the replica's surroundings are a ring
* cell's; its other load pair is the tuning diode and a shorted dummy

.ends qvco_replica

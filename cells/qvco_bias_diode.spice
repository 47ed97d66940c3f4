* ==============================================================================
* qvco_bias_diode.spice  Tuning input diode and Vbp decoupling
* ==============================================================================

.subckt qvco_bias_diode vbp vdd

XMD  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* one load device: the tail then copies two tuning currents

* Vbp decoupling to vdd
XCD1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XCD2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* 2 x 40 um2 of inverted gate, about 0.7 pF, so Vbp follows vdd through a step

.ends qvco_bias_diode

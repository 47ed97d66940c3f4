* ==============================================================================
* qvco_restart_gate.spice  Restart half of the enable block's input NAND
* ==============================================================================

.subckt qvco_restart_gate enb enx fireb vdd vss

XRGN enx    fireb  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* in series with XI1N, at its width
XRGP enb    fireb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* raises enb within the restart pulse; little drain on enb at enable

.ends qvco_restart_gate

* ==============================================================================
* qvco_tspc_div4.spice  TSPC divide-by-4, twisted ring of two flip-flops
* ==============================================================================

* Each flip-flop is the nine-device TSPC edge flip-flop with an inverting
* output, so the ring closes through one static inverter (out) to get the odd
* inversion a Johnson counter needs. All four states lie in the cycle.

* The pull-ups that face a floating low node (p2, p4) are 0.20 um long. At
* 0.15 um a pfet_01v8 leaks about 90 nA at ff_hot and the second stage, which
* holds for 20 ns at 0.1 GHz input, lost counts. At 0.20 um it leaks under 1 nA.

.subckt qvco_tspc_div4 ck out vdd vss

* ------------------------------------------------------------------------------
* First flip-flop, D = two_out, Q_N = one_out
* ------------------------------------------------------------------------------

* input latch, transparent while ck is low
Xone_p1 one_top    two_out vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up pair, 2x for pmos mobility
Xone_p2 one_sample ck      one_top    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L, holds a low one_sample 20 ns at ff_hot
Xone_n1 one_sample two_out vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, node is small

* precharge and evaluate
Xone_p3 one_eval   ck      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge within a 200 ps low phase
Xone_n2 one_eval   one_sample one_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ fast discharge limits the output glitch
Xone_n3 one_foot   ck      vss        vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as one_n2

* output stage, holds while ck is low
Xone_p4 one_out    one_eval vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L, holds a low one_out 20 ns at ff_hot
Xone_n4 one_out    ck      one_stack  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against one_n2 to keep the glitch small
Xone_n5 one_stack  one_eval vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as one_n4

* ------------------------------------------------------------------------------
* Ring inverter, D of the second flip-flop and stage output
* ------------------------------------------------------------------------------

Xinv_p  out        one_out vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next clock input and two_p1
Xinv_n  out        one_out vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of inv_p for equal edges

* ------------------------------------------------------------------------------
* Second flip-flop, D = out, Q_N = two_out
* ------------------------------------------------------------------------------

* input latch, transparent while ck is low
Xtwo_p1 two_top    out     vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as one_p1
Xtwo_p2 two_sample ck      two_top    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as one_p2
Xtwo_n1 two_sample out     vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as one_n1

* precharge and evaluate
Xtwo_p3 two_eval   ck      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as one_p3
Xtwo_n2 two_eval   two_sample two_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as one_n2
Xtwo_n3 two_foot   ck      vss        vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as one_n3

* output stage, holds while ck is low
Xtwo_p4 two_out    two_eval vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as one_p4
Xtwo_n4 two_out    ck      two_stack  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as one_n4
Xtwo_n5 two_stack  two_eval vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as one_n5

.ends qvco_tspc_div4

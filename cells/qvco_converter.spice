* ==============================================================================
* qvco_converter.spice  Ring cell pair to two complementary CMOS clocks
* ==============================================================================
* One converter serves one delay cell, so each ring node drives exactly one
* gate. The cross-coupled loads outweigh the diodes, so the first stage
* regenerates and an, ap swing nearly rail to rail at every corner. Each phase
* takes its rising edge from the fast, tail-driven fall of one stage output.

.subckt qvco_converter inp inn outp outn en vbn vdd vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

XN1  an   inp  tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.2 nf=2
+ ad=0.348 as=0.696 pd=2.98 ps=5.96
* 0.48 um2 each, for matching; with its Miller charge about 5.6 fF on a
* ring node at tt
XN2  ap   inn  tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.2 nf=2
+ ad=0.348 as=0.696 pd=2.98 ps=5.96

XNT  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* on the ring's switched gate line. A tail that differs between the cell 0
* and cell 2 converters moves one phase pair against the other, so it has
* 2.4 um2; more gate would take too much charge from vbn at enable.

XPD1 an   an   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
+ ad=0.22 as=0.22 pd=2.08 ps=2.08
XPD2 ap   ap   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
+ ad=0.22 as=0.22 pd=2.08 ps=2.08
XPX1 an   ap   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* twice the diode: a small hysteresis, symmetric on both edges, makes the
* stage switch fully even at ff_hot, where the ring swings 0.55 V
XPX2 ap   an   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* pull-ups while disabled; the tail is off then, so they fight nothing
XPH1 an   en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH2 ap   en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* Three inversions, so held-high stage outputs give low phases. The second
* and third inverters are skewed against each other to slow the rising
* output, which takes back the extra high time of the slow first-stage rise.

XA1N a1   an   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1P a1   an   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.9 um2 of gate, so its threshold spread adds little to the edge
XA2N a2   a1   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XA2P a2   a1   vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XA3N outp a2   vss  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XA3P outp a2   vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* drives a clkbuf_4, 20 fF and the prescaler input

XB1N b1   ap   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1P b1   ap   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2N b2   b1   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XB2P b2   b1   vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XB3N outn b2   vss  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XB3P outn b2   vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends qvco_converter

* ==============================================================================
* qvco_converter.spice  Ring cell pair to two complementary CMOS clocks
* ==============================================================================

* The first stage is a linear amplifier. Its cross-coupled loads are smaller
* than its diodes, so it has gain without hysteresis and an, ap cross where
* the ring cell's outputs cross. Two current-mirror comparators then decide
* on the sign of an - ap, one for each phase. Their PMOS inputs sit one diode
* drop below vdd, as the first-stage diodes do, so they conduct at every
* corner without a tail. Each phase rises on its comparator's direct PMOS
* edge, and the mirror's slower edge gives only the falling edge.

.subckt qvco_converter inp inn outp outn en vbn vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

XN1   an    inp   tail  vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.2 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96 $ 5.6 fF on a ring node, the whole load budget
XN2   ap    inn   tail  vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.2 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96 $ as XN1
XNT   tail  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=12  l=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1.5 times a ring tail's W/L; the current shortens every later stage, and with it each stage's share of the timing spread

XPD1  an    an    vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ scaled with the tail current, so an and ap keep the pair out of deep triode
XPD2  ap    ap    vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ as XPD1
XPX1  an    ap    vdd   vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15    ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 0.875 of the diode, gain without hysteresis
XPX2  ap    an    vdd   vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15    ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ as XPX1

* pull-ups while disabled; the tail is off then, so they fight nothing
XPH1  an    en    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds an at vdd
XPH2  ap    en    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPH1

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------

* xa rises as an falls through ap
XA1P  xa    an    vdd   vdd sky130_fd_pr__pfet_01v8 w=3  l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ direct input, gives the rising edge; its current sets how soon xa rises
XA2P  ma    ap    vdd   vdd sky130_fd_pr__pfet_01v8 w=3  l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XA1P, into the mirror
XA1N  ma    ma    vss   vss sky130_fd_pr__nfet_01v8 w=3  l=0.45    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long for matching; its slower response delays only the falling edge, which costs duty
XA2N  xa    ma    vss   vss sky130_fd_pr__nfet_01v8 w=3  l=0.45    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XA1N

* xb rises as ap falls through an
XB1P  xb    ap    vdd   vdd sky130_fd_pr__pfet_01v8 w=3  l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XA1P
XB2P  mb    an    vdd   vdd sky130_fd_pr__pfet_01v8 w=3  l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XA2P
XB1N  mb    mb    vss   vss sky130_fd_pr__nfet_01v8 w=3  l=0.45    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XA1N
XB2N  xb    mb    vss   vss sky130_fd_pr__nfet_01v8 w=3  l=0.45    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XA1N

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* While disabled the comparator inputs are off, so xa and xb are held low and
* every phase sits low.
XEP   enb   en    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, local enb for the holds
XEN   enb   en    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XEP
XAH   xa    enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while running
XBH   xb    enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAH

XA3N  ga    xa    vss   vss sky130_fd_pr__nfet_01v8 w=3  l=0.2     ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.2 um for matching, as a 2/0.15 um device moved the rising edge by 0.8 ps of sigma
XA3P  ga    xa    vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15    ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong, so ga rises early on the mirror's slow edge; 4 um gave 55.1 % duty at ss_cold
XA4N  outp  ga    vss   vss sky130_fd_pr__nfet_01v8 w=6    l=0.15    ad=1.74   as=1.74   pd=12.58 ps=12.58 $ drives a clkbuf_4, 20 fF and the prescaler input
XA4P  outp  ga    vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15    ad=1.74   as=1.74   pd=12.58 ps=12.58 $ as XA4N

XB3N  gb    xb    vss   vss sky130_fd_pr__nfet_01v8 w=3  l=0.2     ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XA3N
XB3P  gb    xb    vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15    ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XA3P
XB4N  outn  gb    vss   vss sky130_fd_pr__nfet_01v8 w=6    l=0.15    ad=1.74   as=1.74   pd=12.58 ps=12.58 $ as XA4N
XB4P  outn  gb    vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15    ad=1.74   as=1.74   pd=12.58 ps=12.58 $ as XA4N

.ends qvco_converter

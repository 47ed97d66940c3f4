disabled: phase levels, ckdiv edges and supply current with enable low
* ==============================================================================
* disabled.sp  Disabled state after power-up, enable held low
* ==============================================================================
* The supply and the tuning current ramp together in 100 ns and en stays low.
* Every figure is taken over the last 20 ns of a 1.5 us run, after the bias
* has settled: each phase as its highest level, the currents as means. ckdiv
* edges are counted from the end of the ramp. The converter current is the sum
* of its devices' currents from vdd, and bias_ua is the rest of the IP's
* current (tuning diode, replica, OTA, enable, prescaler and leakage).
* headroom_ua is what is left of six tuning currents and 20 uA.

.include cells/qvco.spice
.include cells/qvco_prescaler.spice

.param itune = 200u

* supplies: the IP alone on vdd
Vdd  vdd  0 pwl(0 0 100n {vdd})
Vddl vddl 0 pwl(0 0 100n {vdd})

* tuning current behind 1 Mohm and 1 pF
Vsink  itune sink 0
Iitune sink  0 pwl(0 0 100n {itune})
Ritune itune 0 1meg
Citune itune 0 1p

* enable held low through a buf_2
XENB 0 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

XDUT itune en ck0 ck90 ck180 ck270 ckdiv restarted vdd 0 qvco

* phase and prescaler loads
XL0   ck0   0 0 vddl vddl l0   sky130_fd_sc_hd__clkbuf_4
XL90  ck90  0 0 vddl vddl l90  sky130_fd_sc_hd__clkbuf_4
XL180 ck180 0 0 vddl vddl l180 sky130_fd_sc_hd__clkbuf_4
XL270 ck270 0 0 vddl vddl l270 sky130_fd_sc_hd__clkbuf_4
CL0   ck0   0 20f
CL90  ck90  0 20f
CL180 ck180 0 20f
CL270 ck270 0 20f
XFF  ckdiv     0 0 0 vddl vddl ffq sky130_fd_sc_hd__dfxtp_1
XFFR restarted 0 0 0 vddl vddl frq sky130_fd_sc_hd__dfxtp_1

.tran 1n 1.5u 0 1n

.control
set converters = ( xcv0 xcv2 xdm1 xdm3 )
set supplied   = ( xpd1 xpd2 xpx1 xpx2 xph1 xph2 xa1p xa2p xa3p xb1p xb2p xb3p )
save i(vdd) i(vsink) v(vdd) v(itune) v(ck0) v(ck90) v(ck180) v(ck270) v(ckdiv)
foreach unit $converters
  foreach device $supplied
    save @m.xdut.{$unit}.{$device}.msky130_fd_pr__pfet_01v8[id]
  end
end
run

* converter current from vdd: every converter PMOS has its source and n-well
* there, so the sum of their drain currents, sign reversed, is what they draw
let converter = 0*time
foreach unit $converters
  foreach device $supplied
    let converter = converter - @m.xdut.{$unit}.{$device}.msky130_fd_pr__pfet_01v8[id]
  end
end
let total = -i(vdd)
let bias  = total - converter

* window: the last 20 ns
let window_start = 1.48u
let window_end   = 1.5u
meas tran total_a     avg total     from=$&window_start to=$&window_end
meas tran converter_a avg converter from=$&window_start to=$&window_end
meas tran bias_a      avg bias      from=$&window_start to=$&window_end
meas tran ck0_v       max v(ck0)    from=$&window_start to=$&window_end
meas tran ck90_v      max v(ck90)   from=$&window_start to=$&window_end
meas tran ck180_v     max v(ck180)  from=$&window_start to=$&window_end
meas tran ck270_v     max v(ck270)  from=$&window_start to=$&window_end
meas tran vdd_v       avg v(vdd)    from=$&window_start to=$&window_end
meas tran itune_a     avg i(vsink)  from=$&window_start to=$&window_end

* ckdiv edges after the ramp, from changes of its logic level between samples
let after   = time gt 100n
let high    = v(ckdiv) gt (vdd_v/2)
let samples = length(high)
let changes = abs(high[1,samples-1] - high[0,samples-2]) * after[1,samples-1]
let edges   = mean(changes)*length(changes)

let itune_ua     = itune_a*1e6
let total_ua     = total_a*1e6
let converter_ua = converter_a*1e6
let bias_ua      = bias_a*1e6
let headroom_ua  = 6*itune_ua + 20 - total_ua
echo "phase_v = $&ck0_v"
echo "phase_v = $&ck90_v"
echo "phase_v = $&ck180_v"
echo "phase_v = $&ck270_v"
echo "ckdiv_edges = $&edges"
echo "converter_ua = $&converter_ua"
echo "bias_ua = $&bias_ua"
echo "total_ua = $&total_ua"
echo "headroom_ua = $&headroom_ua"
.endc
.end

prescaler: divide ratio of the TSPC prescaler at 2.5, 1 and 0.1 GHz
* ==============================================================================
* prescaler.sp  Prescaler division, frequency range and power
* ==============================================================================

.include cells/qvco_prescaler.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

.param fck  = 1e9
.param edge = 40p

Vdd     vdd      0 {vdd}
Vpre    vdd_pre  0 {vdd}
Vsource source   0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fck - edge} {1/fck})

* The kit buffer gives ck the edges of a real CMOS clock.
Xdrive  source 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Prescaler and counter clock load
* ------------------------------------------------------------------------------

Xpre    ck ckdiv 0 vdd_pre 0 qvco_prescaler
Xflop   ckdiv 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
Cwire   ckdiv 0 10f

* normalised waveforms for threshold crossings
Bck     ck_norm    0 v = v(ck)/{vdd}
Bdiv    ckdiv_norm 0 v = v(ckdiv)/{vdd}

.control
set num_threads=1
save ck_norm ckdiv_norm i(vpre) vdd_pre

* Each run settles for 24 input periods, then times two whole ckdiv periods
* against the 32 input periods expected in them. Results are kept in
* variables because every run opens a new plot.

* ------------------------------------------------------------------------------
* Highest frequency
* ------------------------------------------------------------------------------

* 2.5 GHz at every corner, above the fastest ring (2.3 GHz at ff_hot, 200 uA).
set high_freq = 2.5e9
let period = 1/$high_freq
let settle = 24*period
let stop   = 76*period
let step   = period/40
set settle = "$&settle"
set stop   = "$&stop"
set step   = "$&step"
alterparam fck = $high_freq
reset
tran $step $stop 0 10p
let high_div_first = 0
let high_div_third = 0
let high_ck_first  = 0
let high_ck_last   = 1
meas tran high_div_first when v(ckdiv_norm)=0.5 rise=1 td=$settle
meas tran high_div_third when v(ckdiv_norm)=0.5 rise=3 td=$settle
meas tran high_ck_first  when v(ck_norm)=0.5 rise=1 td=$settle
meas tran high_ck_last   when v(ck_norm)=0.5 rise=33 td=$settle
let ratio = 16*(high_div_third - high_div_first)/(high_ck_last - high_ck_first)
set ratio_high = "$&ratio"

* ------------------------------------------------------------------------------
* 1 GHz, division and power
* ------------------------------------------------------------------------------

set mid_freq = 1e9
let period = 1/$mid_freq
let settle = 24*period
let stop   = 76*period
let step   = period/40
set settle = "$&settle"
set stop   = "$&stop"
set step   = "$&step"
alterparam fck = $mid_freq
reset
tran $step $stop 0 10p
let mid_div_first = 0
let mid_div_third = 1
let mid_ck_first  = 0
let mid_ck_last   = 1
let mid_current   = 0
let mid_supply    = 0
meas tran mid_div_first when v(ckdiv_norm)=0.5 rise=1 td=$settle
meas tran mid_div_third when v(ckdiv_norm)=0.5 rise=3 td=$settle
meas tran mid_ck_first  when v(ck_norm)=0.5 rise=1 td=$settle
meas tran mid_ck_last   when v(ck_norm)=0.5 rise=33 td=$settle
set from = "$&mid_div_first"
set to   = "$&mid_div_third"
meas tran mid_current   avg i(vpre) from=$from to=$to
meas tran mid_supply    avg v(vdd_pre) from=$from to=$to
meas tran mid_ck_rise   trig v(ck_norm) val=0.1 rise=1 td=$settle targ v(ck_norm) val=0.9 rise=1 td=$settle
meas tran mid_div_rise  trig v(ckdiv_norm) val=0.1 rise=1 td=$settle targ v(ckdiv_norm) val=0.9 rise=1 td=$settle
let ratio = 16*(mid_div_third - mid_div_first)/(mid_ck_last - mid_ck_first)
let power = -1e6*mid_current*mid_supply
set ratio_mid = "$&ratio"
set power_uw  = "$&power"
let rise = 1e12*mid_ck_rise
set ck_rise_ps = "$&rise"
let rise = 1e12*mid_div_rise
set ckdiv_rise_ps = "$&rise"

* ------------------------------------------------------------------------------
* Lowest frequency, dynamic nodes hold longest
* ------------------------------------------------------------------------------

set low_freq = 0.1e9
let period = 1/$low_freq
let settle = 24*period
let stop   = 76*period
let step   = period/200
set settle = "$&settle"
set stop   = "$&stop"
set step   = "$&step"
alterparam fck = $low_freq
reset
tran $step $stop 0 10p
let low_div_first = 0
let low_div_third = 0
let low_ck_first  = 0
let low_ck_last   = 1
meas tran low_div_first when v(ckdiv_norm)=0.5 rise=1 td=$settle
meas tran low_div_third when v(ckdiv_norm)=0.5 rise=3 td=$settle
meas tran low_ck_first  when v(ck_norm)=0.5 rise=1 td=$settle
meas tran low_ck_last   when v(ck_norm)=0.5 rise=33 td=$settle
let ratio = 16*(low_div_third - low_div_first)/(low_ck_last - low_ck_first)
set ratio_low = "$&ratio"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* divide_ratio is the run furthest from 16
let high = $ratio_high
let mid  = $ratio_mid
let low  = $ratio_low
let worst = high
if abs(mid - 16) > abs(worst - 16)
  let worst = mid
end
if abs(low - 16) > abs(worst - 16)
  let worst = low
end
let high_ghz = $high_freq/1e9
let low_ghz  = $low_freq/1e9
echo "divide_ratio = $&worst"
echo "divide_ratio_high = $ratio_high"
echo "divide_ratio_1ghz = $ratio_mid"
echo "divide_ratio_low = $ratio_low"
echo "high_freq_ghz = $&high_ghz"
echo "low_freq_ghz = $&low_ghz"
echo "power_uw = $power_uw"
echo "ck_rise_ps = $ck_rise_ps"
echo "ckdiv_rise_ps = $ckdiv_rise_ps"
.endc

.end

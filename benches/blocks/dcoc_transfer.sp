* DC offset loop transfer from sink current to lpf

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7 frontend=2.8k
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/dcoc.sp
.include ../../analog/bias.sp
.include ../../analog/sar_dac.sp

* Supply and bias
Vdd vdd 0 {supply}
Vdcoc vdd_dcoc 0 {supply}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias

* Reference the SAR LSB to the string at the same corner
Xsar 0 0 0 0 0 0 0 0 0 sarout pbias vdd 0 sar_dac
Csarout sarout 0 1f

* Hold the TIA input at its trip point
Vtia tia 0 DC 0.35 AC 0

* Close the loop through the front-end gain
Iphoto photo 0 0
Rphoto photo 0 1
Bsensep sense_p 0 V = 0.5 + 0.5*frontend*(v(photo) - i(Vsinkmeter))
Bsensen sense_n 0 V = 0.5 - 0.5*frontend*(v(photo) - i(Vsinkmeter))

* Place the block with no trim on its own supply
Xdcoc sense_p sense_n 0 0 0 0 0 0 0 sinkd lpf nbias vdd_dcoc 0 dcoc
Vsinkmeter tia sinkd 0
Ccomparator lpf 0 1f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the photocurrent over the sink range
dc Iphoto -420u 0 2u
let lsb = mean(v(xsar.xupper.xupper.xupper.xupper.xupper.three_quarter) - v(xsar.tap0))/127
let sink_ua = i(Vsinkmeter)*1e6
let lpf_v = v(lpf)
let residual_mv = (v(sense_p) - v(sense_n))*1e3
let slope_lsb_per_ua = deriv(lpf_v)/deriv(sink_ua)/lsb
let supply_mw = -i(Vdcoc)*v(vdd_dcoc)*1e3
wrdata dcoc_transfer.txt sink_ua lpf_v

* Report the figures
meas dc lpf_at_41p7 find lpf_v when sink_ua=41.7
meas dc lpf_at_300 find lpf_v when sink_ua=300
meas dc slope_min min slope_lsb_per_ua from=-300u to=-20u
meas dc slope_max max slope_lsb_per_ua from=-300u to=-20u
meas dc residual_min min residual_mv from=-400u to=-10u
meas dc residual_max max residual_mv from=-400u to=-10u
meas dc sink_max max sink_ua
meas dc power_at_300 find supply_mw when sink_ua=300
meas dc power_max max supply_mw
let lpf_slope_lsb_per_ua = slope_min
let lpf_slope_max_lsb_per_ua = slope_max
let lpf_lsb_at_300ua = lpf_at_300/lsb
let lpf_at_41p7ua_v = lpf_at_41p7
let residual_spread_mv = residual_max - residual_min
let sink_max_ua = sink_max
let sar_lsb_mv = lsb*1e3
echo "lpf_slope_lsb_per_ua = $&lpf_slope_lsb_per_ua"
echo "lpf_slope_max_lsb_per_ua = $&lpf_slope_max_lsb_per_ua"
echo "lpf_lsb_at_300ua = $&lpf_lsb_at_300ua"
echo "lpf_at_41p7ua_v = $&lpf_at_41p7ua_v"
echo "residual_spread_mv = $&residual_spread_mv"
echo "sink_max_ua = $&sink_max_ua"
echo "sar_lsb_mv = $&sar_lsb_mv"

* Report the supply power, which leaves out the sunk current
let power_at_300ua_mw = power_at_300
let power_max_mw = power_max
echo "power_at_300ua_mw = $&power_at_300ua_mw"
echo "power_max_mw = $&power_max_mw"

* Measure the sink drain capacitance at the lane operating point
alter Iphoto dc = -41.7u
alter Vtia ac = 1
op
ac lin 1 1g 1g
let sink_cap_ff = abs(imag(i(Vsinkmeter)))/(2*pi*1e9)*1e15
echo "sink_cap_ff = $&sink_cap_ff"
.endc
.end

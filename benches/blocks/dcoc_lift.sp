* Offset loop integrator lifted off its low rail by the zeroed trim

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7
.csparam vs={supply}
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/dcoc.sp
.include ../../analog/bias.sp
.include ../../analog/sar_dac.sp

* Supply and bias
Vdd vdd 0 {supply}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias

* Reference the SAR LSB to the string at the same corner
Xsar 0 0 0 0 0 0 0 0 0 sarout pbias vdd 0 sar_dac
Csarout sarout 0 1f

* Hold the sense pair 100 mV negative, which rails the closed loop low as a negative front-end offset does
Vsensep sense_p 0 0.45
Vsensen sense_n 0 0.55
Vtia tia 0 0.35

* Assert zero after 1 us, slowly, because a fast edge stalls the solver in the bias mirror
Vzero zero 0 pwl(0 0 1u 0 2u {supply})

* Trim code 10 first, then 20
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {supply}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 {supply}
Vtrim0 trim0 0 0

Xdcoc sense_p sense_n zero trim5 trim4 trim3 trim2 trim1 trim0 tia lpf nbias vdd 0 dcoc
Ccomparator lpf 0 1f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
echo dcoc_lift: running code 10
tran 10n 120u
let lsb = mean(v(xsar.xupper.xupper.xupper.xupper.xupper.three_quarter) - v(xsar.tap0))/127
meas tran rail find v(xdcoc.vint) at=0.9u
meas tran lift10 when v(lpf)=lsb rise=1
meas tran onset10 find v(xdcoc.vint) when v(lpf)=lsb rise=1
let lift_code10_us = (lift10 - 1.5u)*1e6
let rail_v = rail
let onset_code10_v = onset10
let sar_lsb_mv = lsb*1e3

* Report the first run before the second replaces its plot, times from the middle of the zero edge
echo "rail_v = $&rail_v"
echo "onset_code10_v = $&onset_code10_v"
echo "lift_code10_us = $&lift_code10_us"
echo "sar_lsb_mv = $&sar_lsb_mv"

echo dcoc_lift: running code 20
alter vtrim4 dc=$&vs
alter vtrim3 dc=0
alter vtrim2 dc=$&vs
alter vtrim1 dc=0
tran 10n 60u
let lsb = mean(v(xsar.xupper.xupper.xupper.xupper.xupper.three_quarter) - v(xsar.tap0))/127
meas tran lift20 when v(lpf)=lsb rise=1
meas tran onset20 find v(xdcoc.vint) when v(lpf)=lsb rise=1
let lift_code20_us = (lift20 - 1.5u)*1e6
let onset_code20_v = onset20
echo "onset_code20_v = $&onset_code20_v"
echo "lift_code20_us = $&lift_code20_us"
.endc
.end

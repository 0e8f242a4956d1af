* DC offset loop bandwidth and code step settling

.param frontend=10.6k

* Supply, bias and the SAR string for the LSB
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias
Xsar 0 0 0 0 0 0 0 0 0 sarout pbias vdd 0 sar_dac
Csarout sarout 0 1f

* Close the loop at 121 uA through a 160 MHz front end with the chain gain of the lane at typical
Vtia tia 0 0.35
Iphoto 0 front DC 121u AC 1
Fsink front 0 Vsinkmeter 1
Rfront front 0 {frontend}
Rlow front frontlow 1k
Clow frontlow 0 0.1p
Vcommon common 0 0.5
Esensep sense_p common frontlow 0 0.5
Esensen sense_n common frontlow 0 -0.5
Xdcoc sense_p sense_n 0 0 0 0 0 0 0 sinkd lpf nbias vdd 0 dcoc
Vsinkmeter tia sinkd 0
Ccomparator lpf 0 1f

.control
set num_threads=1

* Find the closed loop -3 dB point at 121 uA, the data path's low cut-off, and its peaking
op
let lsb = (v(xsar.xupper.xupper.xupper.xupper.xupper.three_quarter) - v(xsar.tap0))/127
let lpf_lsb_per_ua = v(lpf)/121/lsb
ac dec 40 1k 1g
let closed = mag(i(Vsinkmeter))
let closed_db = db(closed)
meas ac dc_gain find closed_db at=1k
let target = dc_gain - 3
meas ac bandwidth when closed_db=target fall=1
meas ac peak_db max closed_db
let crossover_mhz = bandwidth/1e6
let peaking_db = peak_db - dc_gain

* Settle a 21 uA code step through the supply and the loop
* The supply reaches 1 % in 2 us, so its time constant is 2 us / ln(100).
let tau_loop = 1/(2*pi*bandwidth)
let tau_supply = 2u/ln(100)
let wait = 3u
let remainder = (tau_supply*exp(-wait/tau_supply) - tau_loop*exp(-wait/tau_loop))/(tau_supply - tau_loop)
let error_at_wait_lsb = remainder*21*op1.lpf_lsb_per_ua
echo "crossover_mhz = $&crossover_mhz"
echo "peaking_db = $&peaking_db"
echo "remainder_after_wait = $&remainder"
echo "error_at_wait_lsb = $&error_at_wait_lsb"
* The same loop at 300 uA, near the photocurrent at the sensitivity, where the branch's transconductance is higher
alter Iphoto dc=300u
ac dec 40 1k 1g
let closed = mag(i(Vsinkmeter))
let closed_db = db(closed)
meas ac dc_gain_300 find closed_db at=1k
let target = dc_gain_300 - 3
meas ac bandwidth_300 when closed_db=target fall=1
meas ac peak_db_300 max closed_db
let crossover_300ua_mhz = bandwidth_300/1e6
let peaking_300ua_db = peak_db_300 - dc_gain_300
echo "crossover_300ua_mhz = $&crossover_300ua_mhz"
echo "peaking_300ua_db = $&peaking_300ua_db"
.endc
.end

* DC offset loop sink noise at the -20 dBm operating current

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7 frontend=2.8k
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/dcoc.sp
.include ../../analog/bias.sp

* Supply and bias
Vdd vdd 0 {supply}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias

* Hold the TIA input at its trip point
Vtia tia 0 DC 0.35

* Close the loop through the front-end gain
Iphoto photo 0 -100u AC 0
Rphoto photo 0 1
Bsensep sense_p 0 V = 0.5 + 0.5*frontend*(v(photo) - i(Vsinkmeter))
Bsensen sense_n 0 V = 0.5 - 0.5*frontend*(v(photo) - i(Vsinkmeter))

* Place the block with no trim
Xdcoc sense_p sense_n 0 0 0 0 0 0 0 sinkd lpf nbias vdd 0 dcoc
Vsinkmeter tia sinkd 0
Ccomparator lpf 0 1f

* Read the sink current as a voltage, 1 V per A
Hmeter meter 0 Vsinkmeter 1
Iinject 0 meter 0 AC 1
Rmeter meter 0 1g

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* Integrate the sink current noise from 10 MHz, above the loop, to 16 GHz at each current
foreach photo 20u 50u 100u 150u 200u 250u 300u 350u 400u
  alter Iphoto dc = -$photo
  op
  let sink = i(Vsinkmeter)*1e6
  echo "sink_ua = $&sink"
  noise v(meter) Iinject dec 20 10meg 16g
  let noise = onoise_total*1e6
  echo "sink_noise_ua = $&noise"
end
.endc
.end

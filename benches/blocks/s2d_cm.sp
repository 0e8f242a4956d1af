* S2D across the input common mode range
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/s2d.sp
.param rscale=1 cscale=1 cwire=0.15f supply=0.7 common=0.30
.temp 25

* Supply and bias
Vs2d vdd_s2d 0 {supply}
Iref vdd_s2d nbias 20u
Nbias nbias nbias 0 0 nmos_lvt nfin=2

* Drive through the TIA output resistance
Vsignal source 0 dc {common} ac 1
Rsource source drive 250
Vreference ref 0 dc {common}

* Device under test with the CTLE input as load
Xs2d drive ref outp outn nbias vdd_s2d 0 s2d
Cloadp outp 0 8f
Cloadn outn 0 8f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* Step the input common mode over its range
foreach millivolts 300 400
  alterparam common = $millivolts*1e-3
  reset
  echo "step to input common mode $millivolts mV"

  * Measure common mode and power
  op
  let output_cm = (v(outp)+v(outn))/2
  let power_mw = -i(Vs2d)*v(vdd_s2d)*1e3
  echo "output_cm_$millivolts = $&output_cm"
  echo "power_mw_$millivolts = $&power_mw"

  * Measure gain and bandwidth
  ac dec 50 1meg 100g
  let gainmag = abs((v(outp)-v(outn))/v(drive))
  meas ac gain find gainmag at=200meg
  let gcut = gain/sqrt(2)
  meas ac f3db when gainmag=gcut fall=1
  let f3db_ghz = f3db/1e9
  echo "gain_$millivolts = $&gain"
  echo "f3db_ghz_$millivolts = $&f3db_ghz"
end
.endc
.end

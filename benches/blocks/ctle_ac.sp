* CTLE small-signal bench

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/ctle.sp
.include ../../analog/la.sp

* Supply the blocks
Vdd vdd 0 {supply}
Vdd_la vdd_la 0 {supply}
Vss vss 0 0
Vz1 z1 0 0
Vz0 z0 0 {supply}
Vzero zero 0 0

* Make nbias
Vref_supply ref_supply 0 {supply}
Iref ref_supply nbias 20u
Nbias nbias nbias vss vss nmos_lvt nfin=2

* Drive from the s2d output impedance
Vin_p source_p 0 dc {supply*5/7} ac 0.5
Vin_n source_n 0 dc {supply*5/7} ac -0.5
Rsource_p source_p inp 200
Rsource_n source_n inn 200
Csource_p inp 0 5f
Csource_n inn 0 5f

* Equalize into the la
Xctle inp inn z1 z0 outp outn nbias vdd vss ctle
Xla outp outn zero la_p la_n nbias vdd_la vss la
Cload_p la_p 0 6f
Cload_n la_n 0 6f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
op
let supply = v(vdd)
set supply_value = "$&supply"
let nominal_cm = v(source_p)
set nominal_cm_value = "$&nominal_cm"

* Sweep the input common mode over the s2d output range
* The first pass is the s2d's nominal level, the other two are the ends of its range.
foreach common $nominal_cm_value 0.45 0.55
alter vin_p dc=$common
alter vin_n dc=$common

* Sweep the four zero codes
foreach bit1 0 1
foreach bit0 0 1

  * Set the code
  let level1 = $bit1*$supply_value
  let level0 = $bit0*$supply_value
  alter vz1 dc=$&level1
  alter vz0 dc=$&level0

  * Report the operating point
  op
  let out_cm = (v(outp)+v(outn))/2
  let power_mw = -i(vdd)*v(vdd)*1000
  set out_cm_value = "$&out_cm"
  set power_value = "$&power_mw"

  * Measure the response
  * The zero is read where the gain is 3 dB over dc, f_fall where it is 3 dB below the peak.
  ac dec 100 10meg 200g
  let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
  let gain_db = db(gain)
  let dc_db = gain_db[0]
  let dc_gain = mag(gain[0])
  let peak_db = vecmax(gain_db)
  let ratio_db = peak_db - dc_db
  let zero_level = dc_db + 3
  let top_level = peak_db - 0.01
  let fall_level = peak_db - 3
  meas ac f_zero when gain_db=$&zero_level rise=1
  meas ac f_peak when gain_db=$&top_level rise=1
  meas ac f_fall when gain_db=$&fall_level fall=last
  meas ac g8 find gain_db at=8e9
  let peaking_8g_db = g8 - dc_db
  let f_zero_ghz = f_zero/1e9
  let f_peak_ghz = f_peak/1e9
  let f_fall_ghz = f_fall/1e9
  echo "input_cm = $common"
  echo "code = $bit1$bit0"
  echo "out_cm = $out_cm_value"
  echo "power_mw = $power_value"
  print dc_gain ratio_db f_zero_ghz f_peak_ghz f_fall_ghz peaking_8g_db
end
end
end
.endc

.end

* TIA transimpedance, bandwidth and noise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/tia.sp
.include ../../analog/s2d.sp
.param rscale=1 cscale=1 cwire=0.15f supply=0.7
.temp 25

* Supply and bias
Vsupply vdd 0 {supply}
Vs2d vdd_s2d 0 {supply}
Vreplica vdd_replica 0 {supply}
Iref vdd_s2d nbias 20u
Nbias nbias nbias 0 0 nmos_lvt nfin=2

* Photocurrent and real input load
Iphoto 0 in dc 0 ac 1
Cjunction in 0 80f
Cpad in 0 {150f*cscale}
Csink in 0 15f

* Device under test with the s2d as load
Xtia in out vdd 0 tia size=1
Xs2d out ref outp outn nbias vdd_s2d 0 s2d
Cloadp outp 0 8f
Cloadn outn 0 8f

* Reference from the replica
Xreplica replica_in ref vdd_replica 0 tia size=0.25
Creplica replica_in 0 58f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* Measure the operating point
op
let trip = v(in)
let replica_trip = v(ref)
echo "trip_v = $&trip"
echo "replica_trip_v = $&replica_trip"
let power_mw = -i(Vsupply)*v(vdd)*1e3
echo "power_mw = $&power_mw"
let replica_power_mw = -i(Vreplica)*v(vdd_replica)*1e3
echo "replica_power_mw = $&replica_power_mw"

* Measure transimpedance and bandwidth
ac dec 50 1meg 100g
let zt = abs(v(out))
meas ac zt_ohm find zt at=10meg
let zcut = zt_ohm/sqrt(2)
meas ac f3db when zt=zcut fall=1
meas ac zt_peak max zt
let f3db_ghz = f3db/1e9
echo "zt_ohm = $&zt_ohm"
set zt_value = $&zt_ohm
echo "f3db_ghz = $&f3db_ghz"
let peaking_db = 20*log10(zt_peak/zt_ohm)
echo "peaking_db = $&peaking_db"

* Compare the 400 uA pk-pk swing with the small-signal gain
dc Iphoto -200u 200u 10u
let swing = v(out)[0] - v(out)[length(v(out))-1]
let linearity = swing/(400u*$zt_value)
echo "linearity = $&linearity"

* Integrate input noise to 8 GHz and 16 GHz
noise v(out) Iphoto dec 50 1meg 8g
setplot noise2
let noise_ua = inoise_total*1e6
let out_ua = onoise_total/$zt_value*1e6
echo "noise_ua = $&noise_ua"
echo "noise_out_ua = $&out_ua"
noise v(out) Iphoto dec 50 1meg 16g
setplot noise4
let noise16_ua = inoise_total*1e6
let out16_ua = onoise_total/$zt_value*1e6
echo "noise16_ua = $&noise16_ua"
echo "noise16_out_ua = $&out16_ua"
.endc
.end

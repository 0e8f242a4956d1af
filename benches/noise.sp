* Front-end input noise

* Supplies and reference
Vtia vdd_tia 0 {vdd}
Vs2d vdd_s2d 0 {vdd}
Vbias vdd_bias 0 {vdd}
Iref vdd_bias iref 20u

* Photodiode and pad
* The junction stays fixed over corners, the pad and ESD scale with cscale.
Iphoto 0 in dc 0 ac 1
Cjunction in 0 80f
Cpad in 0 {150f*cscale}
Csink in 0 15f

* Front end as placed in the lane
Xbias iref nbias pbias vdd_bias 0 bias
Xtia in out vdd_tia 0 tia size=1
Xreplica replica_in ref vdd_tia 0 tia size=0.25
Creplica replica_in 0 {58f*cscale}
Xs2d out ref outp outn nbias vdd_s2d 0 s2d

* CTLE input as the load
Cloadp outp 0 13f
Cloadn outn 0 13f

.control
set num_threads=1
op

* Find the midband transimpedance
ac lin 1 500meg 500meg
let zmid = abs(v(outp)-v(outn))
let zmid_kohm = zmid/1000
echo "midband_kohm = $&zmid_kohm"
set zmid = $&zmid

* Integrate the differential output noise to 16 GHz
noise v(outp,outn) Iphoto dec 40 1meg 16g
setplot noise2
let input_noise_ua = onoise_total/$zmid*1e6
echo "input_noise_ua = $&input_noise_ua"
.endc
.end

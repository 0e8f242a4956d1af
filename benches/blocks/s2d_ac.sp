* S2D gain, bandwidth and common modes
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/tia.sp
.include ../../analog/s2d.sp
.param rscale=1 cscale=1 cwire=0.15f supply=0.7
.temp 25

* Supply and bias
Vsupply vdd 0 {supply}
Vs2d vdd_s2d 0 {supply}
Iref vdd nbias 20u
Nbias nbias nbias 0 0 nmos_lvt nfin=2

* Drive from the TIA with its real input
Iphoto 0 in dc 0
Cjunction in 0 80f
Cpad in 0 {150f*cscale}
Csink in 0 15f
Xtia in out vdd 0 tia size=1
Vtest drive out dc 0 ac 1

* Reference from the replica
Xreplica replica_in ref vdd 0 tia size=0.25
Creplica replica_in 0 58f

* Device under test with the CTLE input as load
Xs2d drive ref outp outn nbias vdd_s2d 0 s2d
Cloadp outp 0 8f
Cloadn outn 0 8f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* Measure common modes and power
op
let input_cm = v(drive)
let reference = v(ref)
let output_cm = (v(outp)+v(outn))/2
let output_offset = v(outp)-v(outn)
let power_mw = -i(Vs2d)*v(vdd_s2d)*1e3
let tail_v = v(xs2d.tail)
echo "input_cm = $&input_cm"
echo "reference_v = $&reference"
echo "output_cm = $&output_cm"
echo "output_diff_v = $&output_offset"
echo "tail_v = $&tail_v"
echo "power_mw = $&power_mw"

* Estimate the input offset from 15 mV threshold sigma
* The first figure takes 15 mV for every device. The second takes 15 mV for
* one fin and scales it by the root of the fin count.
let ratio = @n.xs2d.nsourcep[gm]/@n.xs2d.nsignal[gm]
let offset_sigma_mv = 15*sqrt(2)*sqrt(1+ratio^2)
let pair_sigma = 15/sqrt(@n.xs2d.nsignal[nfin])
let source_sigma = 15/sqrt(@n.xs2d.nsourcep[nfin])
let offset_sigma_fin_mv = sqrt(2)*sqrt(pair_sigma^2+(ratio*source_sigma)^2)
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_sigma_fin_mv = $&offset_sigma_fin_mv"

* Measure gain and bandwidth
ac dec 50 1meg 100g
let vd = v(outp)-v(outn)
let gainmag = abs(vd/v(drive))
meas ac gain find gainmag at=200meg
let gcut = gain/sqrt(2)
meas ac f3db when gainmag=gcut fall=1
let f3db_ghz = f3db/1e9
let phase_curve = 180/pi*cph(vd/v(drive))
meas ac phase_deg find phase_curve at=200meg
echo "gain = $&gain"
echo "f3db_ghz = $&f3db_ghz"
echo "phase_deg = $&phase_deg"
.endc
.end

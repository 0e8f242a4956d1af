* Bias mirror operating point

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/bias.sp

* Supply and reference
Vdd vdd 0 {supply}
Iref vdd iref 20u

* Place the block
Xbias iref nbias pbias vdd 0 bias

* Load with unit devices at both drain limits
Vnlow nlow 0 0.15
Nnlow nlow nbias 0 0 nmos_lvt nfin=1
Vnhigh nhigh 0 0.35
Nnhigh nhigh nbias 0 0 nmos_lvt nfin=1
Vplow plow 0 {supply-0.15}
Nplow plow pbias vdd vdd pmos_lvt nfin=1
Vphigh phigh 0 {supply-0.35}
Nphigh phigh pbias vdd vdd pmos_lvt nfin=1

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
op
let nunit_lo = -i(Vnlow)*1e6
let nunit_hi = -i(Vnhigh)*1e6
let punit_lo = i(Vplow)*1e6
let punit_hi = i(Vphigh)*1e6
let block_uw = -i(Vdd)*1e6*v(vdd) - (punit_lo + punit_hi)*v(vdd)
echo "nbias_v = $&v(nbias)"
echo "pbias_v = $&v(pbias)"
echo "nbias_unit_ua_at_150mv = $&nunit_lo"
echo "nbias_unit_ua_at_350mv = $&nunit_hi"
echo "pbias_unit_ua_at_150mv = $&punit_lo"
echo "pbias_unit_ua_at_350mv = $&punit_hi"
echo "power_uw = $&block_uw"
.endc
.end

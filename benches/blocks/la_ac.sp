* LA small-signal bench

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/la.sp

* Supply the block
Vdd vdd 0 {supply}
Vss vss 0 0
Vzero zero 0 0

* Make nbias
Vref_supply ref_supply 0 {supply}
Iref ref_supply nbias 20u
Nbias nbias nbias vss vss nmos_lvt nfin=2

* Drive from the ctle output impedance
Vin_p source_p 0 dc {supply*5/7} ac 0.5
Vin_n source_n 0 dc {supply*5/7} ac -0.5
Rsource_p source_p inp 200
Rsource_n source_n inn 200
Csource_p inp 0 3f
Csource_n inn 0 3f

* Amplify into the slicer and dcoc inputs
Xla inp inn zero outp outn nbias vdd vss la
Cload_p outp 0 6f
Cload_n outn 0 6f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* Report the operating point
op
let out_cm = (v(outp)+v(outn))/2
let middle_cm = (v(xla.middle_p)+v(xla.middle_n))/2
let power_mw = -i(vdd)*v(vdd)*1000
print out_cm middle_cm power_mw

* Sweep the gain of each stage
ac dec 40 10meg 200g
let first = (v(xla.middle_p)-v(xla.middle_n))/(v(inp)-v(inn))
let second = (v(outp)-v(outn))/(v(xla.middle_p)-v(xla.middle_n))
let total = (v(outp)-v(outn))/(v(inp)-v(inn))
let first_db = db(first)
let second_db = db(second)
let total_db = db(total)
let first_limit = first_db[0]-3
let second_limit = second_db[0]-3
let total_limit = total_db[0]-3
meas ac f3db_first when first_db=$&first_limit fall=1
meas ac f3db_second when second_db=$&second_limit fall=1
meas ac f3db_total when total_db=$&total_limit fall=1
let f3db_first_ghz = f3db_first/1e9
let f3db_second_ghz = f3db_second/1e9
let f3db_total_ghz = f3db_total/1e9
let gain_first_db = first_db[0]
let gain_second_db = second_db[0]
let gain_total_db = total_db[0]
print gain_first_db gain_second_db gain_total_db
print f3db_first_ghz f3db_second_ghz f3db_total_ghz
.endc

.end

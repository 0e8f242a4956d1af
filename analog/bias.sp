* Bias mirrors

.subckt bias iref nbias pbias vdd vss

* Mirror the reference current
Nref nref iref vss vss nmos_lvt nfin=2  $ 20 uA reference at 10 uA a fin
Rref iref nref {9k*rscale}  $ drops 0.18 V so the reference drain sits near 0.22 V, mid range of the tails
Rtie iref nbias {10*rscale}  $ carries no current and joins the gate line
Cw_nref nref vss {cwire}
Cnbias nbias vss {1p*cscale}  $ quiets the bias line against tail kickback

* Make the pmos gate voltage
Npsink pbias nbias vss vss nmos_lvt nfin=1  $ 10 uA into the pmos diode
Nprefer pbias pbias vdd vdd pmos_lvt nfin=1  $ 10 uA unit, drain at its gate like the string replica it feeds
Cpbias pbias vdd {1p*cscale}  $ quiets the bias line against the string switching

.ends bias

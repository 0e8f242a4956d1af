* Single-ended to differential stage

.subckt s2d in ref outp outn ibias vdd vss

* Low-pass the replica output
Rref ref ref_lp {40k*rscale}  $ 2 MHz with the capacitor keeps replica noise out of band
Cref ref_lp vss {2p*cscale}
Cw_ref_lp ref_lp vss {cwire}

* Steer the tail current
Nsignal outp in tail vss nmos_slvt nfin=160  $ 6 mS at 1.6 uA a fin and the low threshold leaves the tail 0.12 V
Nreference outn ref_lp tail vss nmos_slvt nfin=160  $ matches the signal device
Ntail tail ibias vss vss nmos_lvt nfin=64  $ 640 uA at saturation and 500 uA in its 0.12 V
Cw_tail tail vss {cwire}

* Copy the tail current for the load sources
* The tail runs below its saturation voltage, so its current follows the input
* common mode. The copy sees the same source voltage and keeps the load sources in step.
Ncopy pgate ref_lp copytail vss nmos_slvt nfin=20  $ an eighth of one side at the same current density
Ncopytail copytail ibias vss vss nmos_lvt nfin=4  $ a sixteenth of the tail so the current follows the input common mode
Ndiode pgate pgate vdd vdd pmos_lvt nfin=4  $ same current density as the sources
Cw_copytail copytail vss {cwire}
Cw_pgate pgate vss {cwire}

* Supply most of the pair current
Nsourcep outp pgate vdd vdd pmos_lvt nfin=28  $ three quarters of the pair current so the resistors carry little of it
Nsourcen outn pgate vdd vdd pmos_lvt nfin=28  $ matches the other side

* Set gain and common mode
Rupp vdd outp {891*rscale}  $ 706 ohm Thevenin for 25 GHz into the CTLE
Rdownp outp vss {3.40k*rscale}  $ divides the supply to 0.79 so the output common mode does not move with rscale
Rupn vdd outn {891*rscale}  $ matches the other side
Rdownn outn vss {3.40k*rscale}  $ matches the other side

.ends s2d

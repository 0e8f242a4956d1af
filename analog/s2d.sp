* Single-ended to differential stage

.subckt s2d in ref outp outn ibias vdd vss

* Low-pass the replica output
Rref ref ref_lp {40k*rscale}  $ 2 MHz with the capacitor keeps replica noise out of band
Cref ref_lp vss {2p*cscale}
Cw_ref_lp ref_lp vss {cwire}

* Steer the tail current
* Large matched devices are split into parallel instances so that their mismatch averages like one large device.
Nsignal0 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal1 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal2 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal3 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal4 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal5 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal6 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal7 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal8 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal9 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal10 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal11 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal12 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal13 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal14 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nsignal15 outp in tail vss nmos_slvt nfin=10  $ one of 16, 6 mS together at 1.6 uA a fin and the tail keeps 0.12 V
Nreference0 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference1 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference2 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference3 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference4 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference5 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference6 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference7 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference8 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference9 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference10 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference11 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference12 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference13 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference14 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
Nreference15 outn ref_lp tail vss nmos_slvt nfin=10  $ one of 16, matches the signal device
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
Nsourcep0 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep1 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep2 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep3 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep4 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep5 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep6 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep7 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep8 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep9 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep10 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep11 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep12 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcep13 outp pgate vdd vdd pmos_lvt nfin=2  $ one of 14, three quarters of the pair current so the resistors carry little of it
Nsourcen0 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen1 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen2 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen3 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen4 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen5 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen6 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen7 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen8 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen9 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen10 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen11 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen12 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side
Nsourcen13 outn pgate vdd vdd pmos_lvt nfin=2  $ one of 14, matches the other side

* Set gain and common mode
Rupp vdd outp {891*rscale}  $ 706 ohm Thevenin for 25 GHz into the CTLE
Rdownp outp vss {3.40k*rscale}  $ divides the supply to 0.79 so the output common mode does not move with rscale
Rupn vdd outn {891*rscale}  $ matches the other side
Rdownn outn vss {3.40k*rscale}  $ matches the other side

.ends s2d

* Shunt-feedback inverter TIA

.subckt tia in out vdd vss size=1

* Amplify at the trip point
* Large matched devices are split into parallel instances so that their mismatch averages like one large device.
Npulldown0 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown1 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown2 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown3 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown4 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown5 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown6 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown7 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown8 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown9 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown10 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown11 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown12 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown13 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown14 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npulldown15 out in vss vss nmos_lvt nfin={16*size}  $ one of 16, 32 mS together with the pmos for a loop gain near 8 into 330 fF
Npullup0 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup1 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup2 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup3 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup4 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup5 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup6 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup7 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup8 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup9 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup10 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup11 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup12 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup13 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup14 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup15 out in vdd vdd pmos_lvt nfin={16*size}  $ one of 16, equal fins put the trip point near 0.34 V

* Close the loop
Rfeedback in out {490*rscale/size}  $ 358 ohm at fast, 444 ohm at typical and 519 ohm at slow

* Shape the loop response
Cshape out vss {20f*size*cscale}  $ places the output pole for a flat closed-loop response

.ends tia

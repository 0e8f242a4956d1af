* Shunt-feedback inverter TIA

.subckt tia in out vdd vss size=1

* Amplify at the trip point
* Large matched devices are split into parallel instances so that their mismatch averages like one large device.
Npulldown0 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown1 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown2 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown3 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown4 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown5 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown6 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown7 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown8 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown9 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown10 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown11 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown12 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown13 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown14 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npulldown15 out in vss vss nmos_lvt nfin={17*size}  $ one of 16, 17 fins for less channel noise at the slicer while TIA and replica stay under 1.9 mW at fast
Npullup0 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup1 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup2 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup3 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup4 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup5 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup6 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup7 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup8 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup9 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup10 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup11 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup12 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup13 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup14 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V
Npullup15 out in vdd vdd pmos_lvt nfin={17*size}  $ one of 16, equal fins put the trip point near 0.34 V

* Close the loop
Rfeedback in out {530*rscale/size}  $ 390 ohm at fast, 484 ohm at typical and 567 ohm at slow, less current noise with 8.9 GHz kept at slow

* Shape the loop response
Cshape out vss {20f*size*cscale}  $ places the output pole for a flat closed-loop response

.ends tia

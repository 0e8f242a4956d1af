* Front-end offset trim DAC

.subckt fetrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 out nbias pbias vdd vss

* Invert the sign bit
Nsign_up trim6_b trim6 vdd vdd pmos_lvt nfin=1  $ drives one switch gate
Nsign_down trim6_b trim6 vss vss nmos_lvt nfin=1  $ drives one switch gate

* Source the fixed half scale
* Resistor units carry no threshold mismatch, so the steps stay monotonic at the major carry.
* The replica input sits near half the supply at every corner, so the pedestal tracks the 64-unit arm within 4 %.
Rpedestal vdd out {9.3k*rscale}  $ 64 units of 0.62 uA from the supply side, switch drop included

* Sink the binary weights
* Each switch has fins in proportion to its weight, so its on resistance is the same 2 % of every arm.
Rarm0 out arm0 {540k*rscale}  $ 0.62 uA unit at the 0.34 V trip point, 2.5 uA at the pad
Nswitch0 arm0 trim0 vss vss nmos_lvt nfin=1  $ one fin for the unit arm
Rarm1 out arm1 {270k*rscale}  $ 2 units
Nswitch1 arm1 trim1 vss vss nmos_lvt nfin=2  $ fins follow the weight
Rarm2 out arm2 {135k*rscale}  $ 4 units
Nswitch2 arm2 trim2 vss vss nmos_lvt nfin=4  $ fins follow the weight
Rarm3 out arm3 {67.5k*rscale}  $ 8 units
Nswitch3 arm3 trim3 vss vss nmos_lvt nfin=8  $ fins follow the weight
Rarm4 out arm4 {33.75k*rscale}  $ 16 units
Nswitch4 arm4 trim4 vss vss nmos_lvt nfin=16  $ fins follow the weight
Rarm5 out arm5 {16.875k*rscale}  $ 32 units
Nswitch5 arm5 trim5 vss vss nmos_lvt nfin=32  $ fins follow the weight
Rarm6 out arm6 {8.4375k*rscale}  $ 64 units, on for codes 0 and up where it cancels the pedestal
Nswitch6 arm6 trim6_b vss vss nmos_lvt nfin=64  $ fins follow the weight

* Load local nets
Cw_trim6_b trim6_b vss {cwire}
Cw_arm0 arm0 vss {cwire}
Cw_arm1 arm1 vss {cwire}
Cw_arm2 arm2 vss {cwire}
Cw_arm3 arm3 vss {cwire}
Cw_arm4 arm4 vss {cwire}
Cw_arm5 arm5 vss {cwire}
Cw_arm6 arm6 vss {cwire}

.ends fetrim

* SAR monitor resistor string DAC

* Pass one of two inputs, high when bit is set
.subckt sar_dac_select low high out bit bit_bar vdd vss
Nlow_n low bit_bar out vss nmos_slvt nfin=1  $ low threshold for 1 ns settling at mid rail
Nlow_p low bit out vdd pmos_slvt nfin=1  $ low threshold for 1 ns settling at mid rail
Nhigh_n high bit out vss nmos_slvt nfin=1  $ low threshold for 1 ns settling at mid rail
Nhigh_p high bit_bar out vdd pmos_slvt nfin=1  $ low threshold for 1 ns settling at mid rail
.ends sar_dac_select

* Two segments and the code0 select
.subckt sar_dac_string2 bottom middle top out code0 code0_bar vdd vss
Rlower middle bottom {390.625*rscale}  $ 3.906 mV segment at 10 uA
Rupper top middle {390.625*rscale}  $ 3.906 mV segment at 10 uA
Xselect bottom middle out code0 code0_bar vdd vss sar_dac_select
.ends sar_dac_string2

* Four segments from two halves and the code1 select
* A string's middle tap is a port, so the tap that a parent needs is a net of that parent.
.subckt sar_dac_string4 bottom middle top out code1 code1_bar code0 code0_bar vdd vss
Xlower bottom quarter middle lower_out code0 code0_bar vdd vss sar_dac_string2
Xupper middle three_quarter top upper_out code0 code0_bar vdd vss sar_dac_string2
Xselect lower_out upper_out out code1 code1_bar vdd vss sar_dac_select
Cw_quarter quarter vss {cwire}
Cw_three_quarter three_quarter vss {cwire}
Cw_lower_out lower_out vss {cwire}
Cw_upper_out upper_out vss {cwire}
.ends sar_dac_string4

* Eight segments and the code2 select
.subckt sar_dac_string8 bottom middle top out code2 code2_bar code1 code1_bar code0 code0_bar vdd vss
Xlower bottom quarter middle lower_out code1 code1_bar code0 code0_bar vdd vss sar_dac_string4
Xupper middle three_quarter top upper_out code1 code1_bar code0 code0_bar vdd vss sar_dac_string4
Xselect lower_out upper_out out code2 code2_bar vdd vss sar_dac_select
Cw_quarter quarter vss {cwire}
Cw_three_quarter three_quarter vss {cwire}
Cw_lower_out lower_out vss {cwire}
Cw_upper_out upper_out vss {cwire}
.ends sar_dac_string8

* Sixteen segments and the code3 select
.subckt sar_dac_string16 bottom middle top out code3 code3_bar code2 code2_bar code1 code1_bar code0 code0_bar vdd vss
Xlower bottom quarter middle lower_out code2 code2_bar code1 code1_bar code0 code0_bar vdd vss sar_dac_string8
Xupper middle three_quarter top upper_out code2 code2_bar code1 code1_bar code0 code0_bar vdd vss sar_dac_string8
Xselect lower_out upper_out out code3 code3_bar vdd vss sar_dac_select
Cw_quarter quarter vss {cwire}
Cw_three_quarter three_quarter vss {cwire}
Cw_lower_out lower_out vss {cwire}
Cw_upper_out upper_out vss {cwire}
.ends sar_dac_string16

* Thirty-two segments and the code4 select
.subckt sar_dac_string32 bottom middle top out code4 code4_bar code3 code3_bar code2 code2_bar code1 code1_bar
+ code0 code0_bar vdd vss
Xlower bottom quarter middle lower_out code3 code3_bar code2 code2_bar code1 code1_bar
+ code0 code0_bar vdd vss sar_dac_string16
Xupper middle three_quarter top upper_out code3 code3_bar code2 code2_bar code1 code1_bar
+ code0 code0_bar vdd vss sar_dac_string16
Xselect lower_out upper_out out code4 code4_bar vdd vss sar_dac_select
Cw_quarter quarter vss {cwire}
Cw_three_quarter three_quarter vss {cwire}
Cw_lower_out lower_out vss {cwire}
Cw_upper_out upper_out vss {cwire}
.ends sar_dac_string32

* Sixty-four segments and the code5 select
.subckt sar_dac_string64 bottom middle top out code5 code5_bar code4 code4_bar code3 code3_bar code2 code2_bar
+ code1 code1_bar code0 code0_bar vdd vss
Xlower bottom quarter middle lower_out code4 code4_bar code3 code3_bar code2 code2_bar code1 code1_bar
+ code0 code0_bar vdd vss sar_dac_string32
Xupper middle three_quarter top upper_out code4 code4_bar code3 code3_bar code2 code2_bar code1 code1_bar
+ code0 code0_bar vdd vss sar_dac_string32
Xselect lower_out upper_out out code5 code5_bar vdd vss sar_dac_select
Cw_quarter quarter vss {cwire}
Cw_three_quarter three_quarter vss {cwire}
Cw_lower_out lower_out vss {cwire}
Cw_upper_out upper_out vss {cwire}
.ends sar_dac_string64

* Hold tap 32 at the replica by the string current
* The string source runs out of headroom at slow (0.6 V top at 0.665 V supply),
* so an amplifier drives its gate until tap 32 equals the replica.
.subckt sar_dac_regulator iref sense bottom top vdd vss
Nreplicasource head iref vdd vdd pmos_lvt nfin=1  $ 10 uA unit
Rhead head replica {17k*rscale}  $ puts the unit drain near its gate as in the bias diode
Rreplica replica bottom {12.5k*rscale}  $ matches the lowest 32 segments
Ntail tail iref vdd vdd pmos_lvt nfin=1  $ 10 uA amplifier tail
Ninreplica mirror replica tail vdd pmos_lvt nfin=2  $ pmos pair works with inputs near 0.15 V
Nintap amplified sense tail vdd pmos_lvt nfin=2  $ pmos pair works with inputs near 0.15 V
Nloadmirror mirror mirror vss vss nmos_slvt nfin=8  $ low threshold keeps the pair in saturation
Nloadout amplified mirror vss vss nmos_slvt nfin=8  $ mirror load
Nstage sgate amplified vss vss nmos_slvt nfin=16  $ same density as the load for a small systematic offset
Nstageload sgate iref vdd vdd pmos_lvt nfin=1  $ 10 uA load
Ccompensate sgate amplified {1p*cscale}  $ Miller pole splitting
Nstringsource top sgate vdd vdd pmos_lvt nfin=4  $ passes 10 uA with 65 mV across it at slow
Ctop top vss {5p*cscale}  $ holds the top while the switch tree charges, 0.2 LSB for a full scale step
Cw_head head vss {cwire}
Cw_replica replica vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_amplified amplified vss {cwire}
Cw_sgate sgate vss {cwire}
.ends sar_dac_regulator

* Steer quarter and half segment currents into the bottom resistor
.subckt sar_dac_dither dither1 dither0 bottom iref vdd vss
Ninvn_dither1 dither1_bar dither1 vss vss nmos_lvt nfin=1  $ static steering line
Ninvp_dither1 dither1_bar dither1 vdd vdd pmos_lvt nfin=1  $ static steering line
Ninvn_dither0 dither0_bar dither0 vss vss nmos_lvt nfin=1  $ static steering line
Ninvp_dither0 dither0_bar dither0 vdd vdd pmos_lvt nfin=1  $ static steering line
Ndither0source d0 iref vdd vdd pmos_lvt nfin=1  $ 10 uA, a quarter segment in the bottom resistor
Ndither0on d0 dither0 bottom vss nmos_lvt nfin=2  $ steers into the bottom resistor
Ndither0off d0 dither0_bar vss vss nmos_lvt nfin=2  $ steers to ground
Ndither1source d1 iref vdd vdd pmos_lvt nfin=2  $ 20 uA, half a segment in the bottom resistor
Ndither1on d1 dither1 bottom vss nmos_lvt nfin=2  $ steers into the bottom resistor
Ndither1off d1 dither1_bar vss vss nmos_lvt nfin=2  $ steers to ground
Cw_dither1_bar dither1_bar vss {cwire}
Cw_dither0_bar dither0_bar vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
.ends sar_dac_dither

.subckt sar_dac code6 code5 code4 code3 code2 code1 code0 dither1 dither0 out iref vdd vss

* Invert the code bits
Ninvn_code0 code0_bar code0 vss vss nmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvp_code0 code0_bar code0 vdd vdd pmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvn_code1 code1_bar code1 vss vss nmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvp_code1 code1_bar code1 vdd vdd pmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvn_code2 code2_bar code2 vss vss nmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvp_code2 code2_bar code2 vdd vdd pmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvn_code3 code3_bar code3 vss vss nmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvp_code3 code3_bar code3 vdd vdd pmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvn_code4 code4_bar code4 vss vss nmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvp_code4 code4_bar code4 vdd vdd pmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvn_code5 code5_bar code5 vss vss nmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvp_code5 code5_bar code5 vdd vdd pmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvn_code6 code6_bar code6 vss vss nmos_lvt nfin=4  $ drives up to 128 switch gates
Ninvp_code6 code6_bar code6 vdd vdd pmos_lvt nfin=4  $ drives up to 128 switch gates

* Build the 128 segment string from two halves
Rbottom tap0 vss {97.65625*rscale}  $ a quarter segment carries the 20 uA base and the dither currents
Xlower tap0 tap32 tap64 lower_out code5 code5_bar code4 code4_bar code3 code3_bar code2 code2_bar
+ code1 code1_bar code0 code0_bar vdd vss sar_dac_string64
Xupper tap64 tap96 tap128 upper_out code5 code5_bar code4 code4_bar code3 code3_bar code2 code2_bar
+ code1 code1_bar code0 code0_bar vdd vss sar_dac_string64

* Select the half with code6
Xselect lower_out upper_out out code6 code6_bar vdd vss sar_dac_select

* Feed the string
Xregulator iref tap32 tap0 tap128 vdd vss sar_dac_regulator
Xdither dither1 dither0 tap0 iref vdd vss sar_dac_dither

* Load the local nets with their wire
Cw_tap0 tap0 vss {cwire}
Cw_tap32 tap32 vss {cwire}
Cw_tap64 tap64 vss {cwire}
Cw_tap96 tap96 vss {cwire}
Cw_tap128 tap128 vss {cwire}
Cw_lower_out lower_out vss {cwire}
Cw_upper_out upper_out vss {cwire}
Cw_code0_bar code0_bar vss {cwire}
Cw_code1_bar code1_bar vss {cwire}
Cw_code2_bar code2_bar vss {cwire}
Cw_code3_bar code3_bar vss {cwire}
Cw_code4_bar code4_bar vss {cwire}
Cw_code5_bar code5_bar vss {cwire}
Cw_code6_bar code6_bar vss {cwire}

.ends sar_dac

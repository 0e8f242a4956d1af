* SAR monitor DAC levels and settling

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/sar_dac.sp
.include ../../analog/bias.sp

* Supply and bias
Vdd vdd 0 {supply}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias

* Step the code through full scale and back with 10 ps edges
Vc6 c6 0 PWL(0 0 2n 0 2.01n {supply} 4n {supply} 4.01n 0 6n 0 6.01n {supply} 8n {supply} 8.01n 0)
Vc5 c5 0 PWL(0 0 2n 0 2.01n {supply} 4n {supply} 4.01n 0 8n 0 8.01n {supply})
Vc4 c4 0 PWL(0 0 2n 0 2.01n {supply} 4n {supply} 4.01n 0 8n 0 8.01n {supply})
Vc3 c3 0 PWL(0 0 2n 0 2.01n {supply} 4n {supply} 4.01n 0 8n 0 8.01n {supply})
Vc2 c2 0 PWL(0 0 2n 0 2.01n {supply} 4n {supply} 4.01n 0 8n 0 8.01n {supply})
Vc1 c1 0 PWL(0 0 2n 0 2.01n {supply} 4n {supply} 4.01n 0 8n 0 8.01n {supply})
Vc0 c0 0 PWL(0 0 2n 0 2.01n {supply} 4n {supply} 4.01n 0 8n 0 8.01n {supply})
Vd1 d1 0 0
Vd0 d0 0 0

* Place the block with the comparator input as its load
Xdac c6 c5 c4 c3 c2 c1 c0 d1 d0 out pbias vdd 0 sar_dac
Ccomparator out 0 1f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* Read the string taps
op
let level = vector(129)
let level[0] = v(xdac.tap0)
let level[1] = v(xdac.tap1)
let level[2] = v(xdac.tap2)
let level[3] = v(xdac.tap3)
let level[4] = v(xdac.tap4)
let level[5] = v(xdac.tap5)
let level[6] = v(xdac.tap6)
let level[7] = v(xdac.tap7)
let level[8] = v(xdac.tap8)
let level[9] = v(xdac.tap9)
let level[10] = v(xdac.tap10)
let level[11] = v(xdac.tap11)
let level[12] = v(xdac.tap12)
let level[13] = v(xdac.tap13)
let level[14] = v(xdac.tap14)
let level[15] = v(xdac.tap15)
let level[16] = v(xdac.tap16)
let level[17] = v(xdac.tap17)
let level[18] = v(xdac.tap18)
let level[19] = v(xdac.tap19)
let level[20] = v(xdac.tap20)
let level[21] = v(xdac.tap21)
let level[22] = v(xdac.tap22)
let level[23] = v(xdac.tap23)
let level[24] = v(xdac.tap24)
let level[25] = v(xdac.tap25)
let level[26] = v(xdac.tap26)
let level[27] = v(xdac.tap27)
let level[28] = v(xdac.tap28)
let level[29] = v(xdac.tap29)
let level[30] = v(xdac.tap30)
let level[31] = v(xdac.tap31)
let level[32] = v(xdac.tap32)
let level[33] = v(xdac.tap33)
let level[34] = v(xdac.tap34)
let level[35] = v(xdac.tap35)
let level[36] = v(xdac.tap36)
let level[37] = v(xdac.tap37)
let level[38] = v(xdac.tap38)
let level[39] = v(xdac.tap39)
let level[40] = v(xdac.tap40)
let level[41] = v(xdac.tap41)
let level[42] = v(xdac.tap42)
let level[43] = v(xdac.tap43)
let level[44] = v(xdac.tap44)
let level[45] = v(xdac.tap45)
let level[46] = v(xdac.tap46)
let level[47] = v(xdac.tap47)
let level[48] = v(xdac.tap48)
let level[49] = v(xdac.tap49)
let level[50] = v(xdac.tap50)
let level[51] = v(xdac.tap51)
let level[52] = v(xdac.tap52)
let level[53] = v(xdac.tap53)
let level[54] = v(xdac.tap54)
let level[55] = v(xdac.tap55)
let level[56] = v(xdac.tap56)
let level[57] = v(xdac.tap57)
let level[58] = v(xdac.tap58)
let level[59] = v(xdac.tap59)
let level[60] = v(xdac.tap60)
let level[61] = v(xdac.tap61)
let level[62] = v(xdac.tap62)
let level[63] = v(xdac.tap63)
let level[64] = v(xdac.tap64)
let level[65] = v(xdac.tap65)
let level[66] = v(xdac.tap66)
let level[67] = v(xdac.tap67)
let level[68] = v(xdac.tap68)
let level[69] = v(xdac.tap69)
let level[70] = v(xdac.tap70)
let level[71] = v(xdac.tap71)
let level[72] = v(xdac.tap72)
let level[73] = v(xdac.tap73)
let level[74] = v(xdac.tap74)
let level[75] = v(xdac.tap75)
let level[76] = v(xdac.tap76)
let level[77] = v(xdac.tap77)
let level[78] = v(xdac.tap78)
let level[79] = v(xdac.tap79)
let level[80] = v(xdac.tap80)
let level[81] = v(xdac.tap81)
let level[82] = v(xdac.tap82)
let level[83] = v(xdac.tap83)
let level[84] = v(xdac.tap84)
let level[85] = v(xdac.tap85)
let level[86] = v(xdac.tap86)
let level[87] = v(xdac.tap87)
let level[88] = v(xdac.tap88)
let level[89] = v(xdac.tap89)
let level[90] = v(xdac.tap90)
let level[91] = v(xdac.tap91)
let level[92] = v(xdac.tap92)
let level[93] = v(xdac.tap93)
let level[94] = v(xdac.tap94)
let level[95] = v(xdac.tap95)
let level[96] = v(xdac.tap96)
let level[97] = v(xdac.tap97)
let level[98] = v(xdac.tap98)
let level[99] = v(xdac.tap99)
let level[100] = v(xdac.tap100)
let level[101] = v(xdac.tap101)
let level[102] = v(xdac.tap102)
let level[103] = v(xdac.tap103)
let level[104] = v(xdac.tap104)
let level[105] = v(xdac.tap105)
let level[106] = v(xdac.tap106)
let level[107] = v(xdac.tap107)
let level[108] = v(xdac.tap108)
let level[109] = v(xdac.tap109)
let level[110] = v(xdac.tap110)
let level[111] = v(xdac.tap111)
let level[112] = v(xdac.tap112)
let level[113] = v(xdac.tap113)
let level[114] = v(xdac.tap114)
let level[115] = v(xdac.tap115)
let level[116] = v(xdac.tap116)
let level[117] = v(xdac.tap117)
let level[118] = v(xdac.tap118)
let level[119] = v(xdac.tap119)
let level[120] = v(xdac.tap120)
let level[121] = v(xdac.tap121)
let level[122] = v(xdac.tap122)
let level[123] = v(xdac.tap123)
let level[124] = v(xdac.tap124)
let level[125] = v(xdac.tap125)
let level[126] = v(xdac.tap126)
let level[127] = v(xdac.tap127)
let level[128] = v(xdac.tap128)
let lsb = (level[127] - level[0])/127
let dnl = abs((level[1,127] - level[0,126])/lsb - 1)
let lsb_mv = lsb*1e3
let top_v = level[128] - level[0]
let dnl_lsb = vecmax(dnl)
let code0_lsb = level[0]/lsb
echo "lsb_mv = $&lsb_mv"
echo "top_v = $&top_v"
echo "dnl_lsb = $&dnl_lsb"
echo "code0_lsb = $&code0_lsb"

* Shift the string by the dither steps
let base = v(xdac.tap64)
let vhigh = v(vdd)
alter Vd0 dc = $&vhigh
op
let dither_1_lsb = (v(xdac.tap64) - op1.base)/op1.lsb
alter Vd0 dc = 0
alter Vd1 dc = $&op1.vhigh
op
let dither_2_lsb = (v(xdac.tap64) - op1.base)/op1.lsb
alter Vd0 dc = $&op1.vhigh
op
let dither_3_lsb = (v(xdac.tap64) - op1.base)/op1.lsb
echo "dither_1_lsb = $&op2.dither_1_lsb"
echo "dither_2_lsb = $&op3.dither_2_lsb"
echo "dither_3_lsb = $&op4.dither_3_lsb"
alter Vd0 dc = 0
alter Vd1 dc = 0

* Settle the output after each code step
tran 2p 10n
let error_lsb = (v(out) - op1.level[0])/op1.lsb
meas tran up_settle when error_lsb=126.5 rise=last
meas tran down_settle when error_lsb=0.5 fall=last from=4n to=6n
meas tran mid_settle when error_lsb=63.5 rise=last from=6n to=8n
meas tran back_settle when error_lsb=63.5 fall=last from=8n to=10n
let settle_up_ns = (up_settle - 2n)*1e9
let settle_down_ns = (down_settle - 4n)*1e9
let settle_mid_ns = (mid_settle - 6n)*1e9
let settle_back_ns = (back_settle - 8n)*1e9
let settle_ns = vecmax(settle_up_ns) 
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
if settle_mid_ns > settle_ns
  let settle_ns = settle_mid_ns
end
if settle_back_ns > settle_ns
  let settle_ns = settle_back_ns
end
meas tran final_127 find error_lsb at=3.9n
meas tran final_0 find error_lsb at=5.9n
meas tran final_64 find error_lsb at=7.9n
meas tran final_63 find error_lsb at=9.9n
echo "settle_ns = $&settle_ns"
echo "out_code127_lsb = $&final_127"
echo "out_code0_lsb = $&final_0"
echo "out_code64_lsb = $&final_64"
echo "out_code63_lsb = $&final_63"
.endc
.end

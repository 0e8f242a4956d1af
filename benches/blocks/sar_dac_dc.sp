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
* A tap inside a half is named by its path through the halves of the string.
op
let level = vector(129)
let level[0] = v(xdac.tap0)
let level[1] = v(xdac.xlower.xlower.xlower.xlower.xlower.quarter)
let level[2] = v(xdac.xlower.xlower.xlower.xlower.quarter)
let level[3] = v(xdac.xlower.xlower.xlower.xlower.xlower.three_quarter)
let level[4] = v(xdac.xlower.xlower.xlower.quarter)
let level[5] = v(xdac.xlower.xlower.xlower.xlower.xupper.quarter)
let level[6] = v(xdac.xlower.xlower.xlower.xlower.three_quarter)
let level[7] = v(xdac.xlower.xlower.xlower.xlower.xupper.three_quarter)
let level[8] = v(xdac.xlower.xlower.quarter)
let level[9] = v(xdac.xlower.xlower.xlower.xupper.xlower.quarter)
let level[10] = v(xdac.xlower.xlower.xlower.xupper.quarter)
let level[11] = v(xdac.xlower.xlower.xlower.xupper.xlower.three_quarter)
let level[12] = v(xdac.xlower.xlower.xlower.three_quarter)
let level[13] = v(xdac.xlower.xlower.xlower.xupper.xupper.quarter)
let level[14] = v(xdac.xlower.xlower.xlower.xupper.three_quarter)
let level[15] = v(xdac.xlower.xlower.xlower.xupper.xupper.three_quarter)
let level[16] = v(xdac.xlower.quarter)
let level[17] = v(xdac.xlower.xlower.xupper.xlower.xlower.quarter)
let level[18] = v(xdac.xlower.xlower.xupper.xlower.quarter)
let level[19] = v(xdac.xlower.xlower.xupper.xlower.xlower.three_quarter)
let level[20] = v(xdac.xlower.xlower.xupper.quarter)
let level[21] = v(xdac.xlower.xlower.xupper.xlower.xupper.quarter)
let level[22] = v(xdac.xlower.xlower.xupper.xlower.three_quarter)
let level[23] = v(xdac.xlower.xlower.xupper.xlower.xupper.three_quarter)
let level[24] = v(xdac.xlower.xlower.three_quarter)
let level[25] = v(xdac.xlower.xlower.xupper.xupper.xlower.quarter)
let level[26] = v(xdac.xlower.xlower.xupper.xupper.quarter)
let level[27] = v(xdac.xlower.xlower.xupper.xupper.xlower.three_quarter)
let level[28] = v(xdac.xlower.xlower.xupper.three_quarter)
let level[29] = v(xdac.xlower.xlower.xupper.xupper.xupper.quarter)
let level[30] = v(xdac.xlower.xlower.xupper.xupper.three_quarter)
let level[31] = v(xdac.xlower.xlower.xupper.xupper.xupper.three_quarter)
let level[32] = v(xdac.tap32)
let level[33] = v(xdac.xlower.xupper.xlower.xlower.xlower.quarter)
let level[34] = v(xdac.xlower.xupper.xlower.xlower.quarter)
let level[35] = v(xdac.xlower.xupper.xlower.xlower.xlower.three_quarter)
let level[36] = v(xdac.xlower.xupper.xlower.quarter)
let level[37] = v(xdac.xlower.xupper.xlower.xlower.xupper.quarter)
let level[38] = v(xdac.xlower.xupper.xlower.xlower.three_quarter)
let level[39] = v(xdac.xlower.xupper.xlower.xlower.xupper.three_quarter)
let level[40] = v(xdac.xlower.xupper.quarter)
let level[41] = v(xdac.xlower.xupper.xlower.xupper.xlower.quarter)
let level[42] = v(xdac.xlower.xupper.xlower.xupper.quarter)
let level[43] = v(xdac.xlower.xupper.xlower.xupper.xlower.three_quarter)
let level[44] = v(xdac.xlower.xupper.xlower.three_quarter)
let level[45] = v(xdac.xlower.xupper.xlower.xupper.xupper.quarter)
let level[46] = v(xdac.xlower.xupper.xlower.xupper.three_quarter)
let level[47] = v(xdac.xlower.xupper.xlower.xupper.xupper.three_quarter)
let level[48] = v(xdac.xlower.three_quarter)
let level[49] = v(xdac.xlower.xupper.xupper.xlower.xlower.quarter)
let level[50] = v(xdac.xlower.xupper.xupper.xlower.quarter)
let level[51] = v(xdac.xlower.xupper.xupper.xlower.xlower.three_quarter)
let level[52] = v(xdac.xlower.xupper.xupper.quarter)
let level[53] = v(xdac.xlower.xupper.xupper.xlower.xupper.quarter)
let level[54] = v(xdac.xlower.xupper.xupper.xlower.three_quarter)
let level[55] = v(xdac.xlower.xupper.xupper.xlower.xupper.three_quarter)
let level[56] = v(xdac.xlower.xupper.three_quarter)
let level[57] = v(xdac.xlower.xupper.xupper.xupper.xlower.quarter)
let level[58] = v(xdac.xlower.xupper.xupper.xupper.quarter)
let level[59] = v(xdac.xlower.xupper.xupper.xupper.xlower.three_quarter)
let level[60] = v(xdac.xlower.xupper.xupper.three_quarter)
let level[61] = v(xdac.xlower.xupper.xupper.xupper.xupper.quarter)
let level[62] = v(xdac.xlower.xupper.xupper.xupper.three_quarter)
let level[63] = v(xdac.xlower.xupper.xupper.xupper.xupper.three_quarter)
let level[64] = v(xdac.tap64)
let level[65] = v(xdac.xupper.xlower.xlower.xlower.xlower.quarter)
let level[66] = v(xdac.xupper.xlower.xlower.xlower.quarter)
let level[67] = v(xdac.xupper.xlower.xlower.xlower.xlower.three_quarter)
let level[68] = v(xdac.xupper.xlower.xlower.quarter)
let level[69] = v(xdac.xupper.xlower.xlower.xlower.xupper.quarter)
let level[70] = v(xdac.xupper.xlower.xlower.xlower.three_quarter)
let level[71] = v(xdac.xupper.xlower.xlower.xlower.xupper.three_quarter)
let level[72] = v(xdac.xupper.xlower.quarter)
let level[73] = v(xdac.xupper.xlower.xlower.xupper.xlower.quarter)
let level[74] = v(xdac.xupper.xlower.xlower.xupper.quarter)
let level[75] = v(xdac.xupper.xlower.xlower.xupper.xlower.three_quarter)
let level[76] = v(xdac.xupper.xlower.xlower.three_quarter)
let level[77] = v(xdac.xupper.xlower.xlower.xupper.xupper.quarter)
let level[78] = v(xdac.xupper.xlower.xlower.xupper.three_quarter)
let level[79] = v(xdac.xupper.xlower.xlower.xupper.xupper.three_quarter)
let level[80] = v(xdac.xupper.quarter)
let level[81] = v(xdac.xupper.xlower.xupper.xlower.xlower.quarter)
let level[82] = v(xdac.xupper.xlower.xupper.xlower.quarter)
let level[83] = v(xdac.xupper.xlower.xupper.xlower.xlower.three_quarter)
let level[84] = v(xdac.xupper.xlower.xupper.quarter)
let level[85] = v(xdac.xupper.xlower.xupper.xlower.xupper.quarter)
let level[86] = v(xdac.xupper.xlower.xupper.xlower.three_quarter)
let level[87] = v(xdac.xupper.xlower.xupper.xlower.xupper.three_quarter)
let level[88] = v(xdac.xupper.xlower.three_quarter)
let level[89] = v(xdac.xupper.xlower.xupper.xupper.xlower.quarter)
let level[90] = v(xdac.xupper.xlower.xupper.xupper.quarter)
let level[91] = v(xdac.xupper.xlower.xupper.xupper.xlower.three_quarter)
let level[92] = v(xdac.xupper.xlower.xupper.three_quarter)
let level[93] = v(xdac.xupper.xlower.xupper.xupper.xupper.quarter)
let level[94] = v(xdac.xupper.xlower.xupper.xupper.three_quarter)
let level[95] = v(xdac.xupper.xlower.xupper.xupper.xupper.three_quarter)
let level[96] = v(xdac.tap96)
let level[97] = v(xdac.xupper.xupper.xlower.xlower.xlower.quarter)
let level[98] = v(xdac.xupper.xupper.xlower.xlower.quarter)
let level[99] = v(xdac.xupper.xupper.xlower.xlower.xlower.three_quarter)
let level[100] = v(xdac.xupper.xupper.xlower.quarter)
let level[101] = v(xdac.xupper.xupper.xlower.xlower.xupper.quarter)
let level[102] = v(xdac.xupper.xupper.xlower.xlower.three_quarter)
let level[103] = v(xdac.xupper.xupper.xlower.xlower.xupper.three_quarter)
let level[104] = v(xdac.xupper.xupper.quarter)
let level[105] = v(xdac.xupper.xupper.xlower.xupper.xlower.quarter)
let level[106] = v(xdac.xupper.xupper.xlower.xupper.quarter)
let level[107] = v(xdac.xupper.xupper.xlower.xupper.xlower.three_quarter)
let level[108] = v(xdac.xupper.xupper.xlower.three_quarter)
let level[109] = v(xdac.xupper.xupper.xlower.xupper.xupper.quarter)
let level[110] = v(xdac.xupper.xupper.xlower.xupper.three_quarter)
let level[111] = v(xdac.xupper.xupper.xlower.xupper.xupper.three_quarter)
let level[112] = v(xdac.xupper.three_quarter)
let level[113] = v(xdac.xupper.xupper.xupper.xlower.xlower.quarter)
let level[114] = v(xdac.xupper.xupper.xupper.xlower.quarter)
let level[115] = v(xdac.xupper.xupper.xupper.xlower.xlower.three_quarter)
let level[116] = v(xdac.xupper.xupper.xupper.quarter)
let level[117] = v(xdac.xupper.xupper.xupper.xlower.xupper.quarter)
let level[118] = v(xdac.xupper.xupper.xupper.xlower.three_quarter)
let level[119] = v(xdac.xupper.xupper.xupper.xlower.xupper.three_quarter)
let level[120] = v(xdac.xupper.xupper.three_quarter)
let level[121] = v(xdac.xupper.xupper.xupper.xupper.xlower.quarter)
let level[122] = v(xdac.xupper.xupper.xupper.xupper.quarter)
let level[123] = v(xdac.xupper.xupper.xupper.xupper.xlower.three_quarter)
let level[124] = v(xdac.xupper.xupper.xupper.three_quarter)
let level[125] = v(xdac.xupper.xupper.xupper.xupper.xupper.quarter)
let level[126] = v(xdac.xupper.xupper.xupper.xupper.three_quarter)
let level[127] = v(xdac.xupper.xupper.xupper.xupper.xupper.three_quarter)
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

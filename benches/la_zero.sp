* LA output zeroing

* Supplies and bias
Vla vdd_la 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vzero zero 0 {vdd}
Iref vdd_bias iref 20u
Xbias iref nbias pbias vdd_bias 0 bias

* Drive 75 mV of offset through the CTLE output impedance
Vin_p source_p 0 {vdd*5/7+0.0375}
Vin_n source_n 0 {vdd*5/7-0.0375}
Rsource_p source_p inp 200
Rsource_n source_n inn 200
Csource_p inp 0 3f
Csource_n inn 0 3f

* Load with the slicer and dcoc inputs
Xla inp inn zero outp outn nbias vdd_la 0 la
Cload_p outp 0 6f
Cload_n outn 0 6f

.control
set num_threads=1

* Measure with zero asserted
op
let zero_residual_mv = abs(v(outp)-v(outn))*1000
let zero_cm_v = (v(outp)+v(outn))/2
echo "zero_residual_mv = $&zero_residual_mv"
echo "zero_cm_v = $&zero_cm_v"

* Measure the same offset in use
alter vzero dc=0
op
let open_output_mv = abs(v(outp)-v(outn))*1000
echo "open_output_mv = $&open_output_mv"
.endc
.end

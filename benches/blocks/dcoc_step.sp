* DC offset loop bandwidth and code step settling, as a block deck at a corner
* The circuit and its measures are the sign-off deck benches/dcoc_step.sp; this file adds the models,
* the cells, the temperature and the supply that signoff supplies there.

.param rscale=1 cscale=1 cwire=0.15f
.param supply=0.7
.param vdd={supply}
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/dcoc.sp
.include ../../analog/bias.sp
.include ../../analog/sar_dac.sp
.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
.endc
.include ../dcoc_step.sp

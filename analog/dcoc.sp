* DC offset loop integrator

.subckt dcoc sense_p sense_n zero trim5 trim4 trim3 trim2 trim1 trim0 sink lpf ibias vdd vss

* Low-pass and short the sense inputs
* The LA outputs keep tens of mV of mismatch residual while zeroed, so the integrator is zeroed at its own gates.
* The series resistors carry no current in use, and the pole keeps the data pattern out of the pair.
Rsense_p sense_p gate_p {200k*rscale}  $ 32 MHz with the gate capacitance, drops 0.3 mV of a 41 mV residual while zeroed
Rsense_n sense_n gate_n {200k*rscale}  $ matches Rsense_p
Cgate_p gate_p vss {25f*cscale}
Cgate_n gate_n vss {25f*cscale}
Nzero_invert_up zero_b zero vdd vdd pmos_lvt nfin=1  $ drives only switch gates
Nzero_invert_down zero_b zero vss vss nmos_lvt nfin=1  $ drives only switch gates
Nshort_up gate_p zero_b gate_n vdd pmos_lvt nfin=4  $ about 3 kohm at the 0.5 V common mode
Nshort_down gate_p zero gate_n vss nmos_lvt nfin=2  $ helps the pmos where the common mode is low

* Compare the sense pair
* Matched devices are split into 16 parallel instances so that their mismatch averages like one large device.
Ntail tail ibias vss vss nmos_lvt nfin=1  $ 10 uA tail from the bias line
Ninp0 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp1 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp2 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp3 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp4 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp5 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp6 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp7 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp8 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp9 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp10 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp11 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp12 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp13 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp14 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp15 left gate_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn0 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn1 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn2 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn3 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn4 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn5 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn6 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn7 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn8 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn9 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn10 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn11 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn12 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn13 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn14 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn15 right gate_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Nleft0 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft1 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft2 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft3 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft4 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft5 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft6 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft7 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft8 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft9 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft10 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft11 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft12 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft13 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft14 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft15 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright0 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright1 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright2 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright3 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright4 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright5 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright6 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright7 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright8 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright9 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright10 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright11 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright12 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright13 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright14 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright15 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each

* Degenerate the loads and folds
* The folds copy 2 fins of 16 in weak inversion, where each fold device alone gave about 11 mV of input offset.
* A 40 mV drop in every source halves the mirror errors. A larger drop starves the pair when the trim
* doubles the current of one diode load.
Rleft_source vdd left_source {8k*rscale}  $ 40 mV at the 5 uA side current, 84 mV at full trim
Rright_source vdd right_source {8k*rscale}  $ matches Rleft_source
Rrightout_source vdd rightout_source {64k*rscale}  $ eight times the load for the one to eight copy
Rleftcopy_source vdd leftcopy_source {64k*rscale}  $ matches Rrightout_source
Rturn_source turn_source vss {64k*rscale}  $ 40 mV at the copied 0.63 uA
Rleftout_source leftout_source vss {64k*rscale}  $ matches Rturn_source

* Fold both sides onto the integrator node
* The folds copy one eighth of each side, so the integrator needs only a few pF and its Miller zero sits far above the crossover.
Nrightout0 drive right rightout_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the right side
Nrightout1 drive right rightout_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the right side
Nleftcopy0 turn left leftcopy_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nleftcopy1 turn left leftcopy_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nturn0 turn turn turn_source vss nmos_lvt nfin=1  $ turns the left copy
Nturn1 turn turn turn_source vss nmos_lvt nfin=1  $ turns the left copy
Nleftout0 drive turn leftout_source vss nmos_lvt nfin=1  $ sinks the left copy from the drive node
Nleftout1 drive turn leftout_source vss nmos_lvt nfin=1  $ sinks the left copy from the drive node

* Invert the trim bits
* Every bit steers its own current to one diode load or the other, so the total drawn stays constant.
* A sink-only trim changed the fold currents at the major carry and left a 5.7 mV step there.
Ntrim0_up trim0_b trim0 vdd vdd pmos_lvt nfin=1  $ drives two switch gates
Ntrim0_down trim0_b trim0 vss vss nmos_lvt nfin=1  $ drives two switch gates
Ntrim1_up trim1_b trim1 vdd vdd pmos_lvt nfin=1  $ drives two switch gates
Ntrim1_down trim1_b trim1 vss vss nmos_lvt nfin=1  $ drives two switch gates
Ntrim2_up trim2_b trim2 vdd vdd pmos_lvt nfin=1  $ drives two switch gates
Ntrim2_down trim2_b trim2 vss vss nmos_lvt nfin=1  $ drives two switch gates
Ntrim3_up trim3_b trim3 vdd vdd pmos_lvt nfin=1  $ drives two switch gates
Ntrim3_down trim3_b trim3 vss vss nmos_lvt nfin=1  $ drives two switch gates
Ntrim4_up trim4_b trim4 vdd vdd pmos_lvt nfin=1  $ drives two switch gates
Ntrim4_down trim4_b trim4 vss vss nmos_lvt nfin=1  $ drives two switch gates
Ntrim5_up trim5_b trim5 vdd vdd pmos_lvt nfin=1  $ drives two switch gates
Ntrim5_down trim5_b trim5 vss vss nmos_lvt nfin=1  $ drives two switch gates

* Steer the trim currents
* The code is two's complement, so trim5 steers the other way. One code moves one unit of 0.14 uA, about 1 mV at the input.
Rtrim0_left left trimleft0 {4.8meg*rscale}  $ 1 half unit of 0.07 uA at the 0.4 V diode node
Nswitch0_left trimleft0 trim0 vss vss nmos_lvt nfin=1  $ on resistance under 1 % of its arm
Rtrim0_right right trimright0 {4.8meg*rscale}  $ matches the left arm
Nswitch0_right trimright0 trim0_b vss vss nmos_lvt nfin=1  $ matches the left switch
Rtrim1_left left trimleft1 {2.4meg*rscale}  $ 2 half units of 0.07 uA at the 0.4 V diode node
Nswitch1_left trimleft1 trim1 vss vss nmos_lvt nfin=1  $ on resistance under 1 % of its arm
Rtrim1_right right trimright1 {2.4meg*rscale}  $ matches the left arm
Nswitch1_right trimright1 trim1_b vss vss nmos_lvt nfin=1  $ matches the left switch
Rtrim2_left left trimleft2 {1.2meg*rscale}  $ 4 half units of 0.07 uA at the 0.4 V diode node
Nswitch2_left trimleft2 trim2 vss vss nmos_lvt nfin=1  $ on resistance under 1 % of its arm
Rtrim2_right right trimright2 {1.2meg*rscale}  $ matches the left arm
Nswitch2_right trimright2 trim2_b vss vss nmos_lvt nfin=1  $ matches the left switch
Rtrim3_left left trimleft3 {600k*rscale}  $ 8 half units of 0.07 uA at the 0.4 V diode node
Nswitch3_left trimleft3 trim3 vss vss nmos_lvt nfin=1  $ on resistance under 1 % of its arm
Rtrim3_right right trimright3 {600k*rscale}  $ matches the left arm
Nswitch3_right trimright3 trim3_b vss vss nmos_lvt nfin=1  $ matches the left switch
Rtrim4_left left trimleft4 {300k*rscale}  $ 16 half units of 0.07 uA at the 0.4 V diode node
Nswitch4_left trimleft4 trim4 vss vss nmos_lvt nfin=2  $ on resistance under 1 % of its arm
Rtrim4_right right trimright4 {300k*rscale}  $ matches the left arm
Nswitch4_right trimright4 trim4_b vss vss nmos_lvt nfin=2  $ matches the left switch
Rtrim5_left left trimleft5 {150k*rscale}  $ 32 half units of 0.07 uA at the 0.4 V diode node
Nswitch5_left trimleft5 trim5_b vss vss nmos_lvt nfin=4  $ on resistance under 1 % of its arm
Rtrim5_right right trimright5 {150k*rscale}  $ matches the left arm
Nswitch5_right trimright5 trim5 vss vss nmos_lvt nfin=4  $ matches the left switch

* Integrate into the branch gate
Nintegrate vint drive vss vss nmos_lvt nfin=2  $ second stage for a DC gain above 60 dB
Nintegrateload vint pbiasl vdd vdd pmos_lvt nfin=2  $ 20 uA load
Cint vint miller {8.5p*cscale}  $ sets the crossover near 0.9 MHz at slow
Rzero miller drive {2k*rscale}  $ near the inverse second stage transconductance, cancels the Miller zero

* Make the local pmos bias
Npsource pbiasl ibias vss vss nmos_lvt nfin=1  $ 10 uA
Npdiode pbiasl pbiasl vdd vdd pmos_lvt nfin=1  $ local pmos bias at 10 uA a fin

* Filter the branch gate
* The integrator passes the LA output pattern to vint through its Miller zero, about 13 mV peak to peak at slow.
* This pole keeps the pattern out of the sink and lpf and sits above four times the slow crossover.
Rfilter vint bgate {100k*rscale}  $ 5.9 MHz with Cfilter at typical and 4.1 MHz at slow
Cfilter bgate vss {270f*cscale}

* Convert to the branch current
* The branch load and its lpf copy are split into parallel stacks so that their ratio averages like large devices.
Nbranch bdrain bgate bsource vss nmos_lvt nfin=16  $ 3 uA a fin at the 50 uA branch maximum, stays saturated at slow
Rdegen bsource vss {4k*rscale}  $ 0.2 V at the 50 uA branch maximum
Nbload0 bdrain bdrain bloadstack0 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop0 bloadstack0 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel
Nbload1 bdrain bdrain bloadstack1 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop1 bloadstack1 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel
Nbload2 bdrain bdrain bloadstack2 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop2 bloadstack2 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel
Nbload3 bdrain bdrain bloadstack3 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop3 bloadstack3 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel
Nbload4 bdrain bdrain bloadstack4 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop4 bloadstack4 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel
Nbload5 bdrain bdrain bloadstack5 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop5 bloadstack5 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel
Nbload6 bdrain bdrain bloadstack6 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop6 bloadstack6 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel
Nbload7 bdrain bdrain bloadstack7 vdd pmos_lvt nfin=4  $ one of 8 stacked diode pairs, 1.6 uA a fin at the branch maximum
Nbloadtop7 bloadstack7 bdrain vdd vdd pmos_lvt nfin=4  $ stacked for a longer channel

* Mirror into the sink
* Both mirrors are plain diodes, so each always carries the branch current and the sink cannot turn off while the branch conducts.
* The sink drain sits at the TIA input while the diode sits at its own gate voltage. Stacked pairs act as longer channels and reduce the ratio error this leaves, and the transfer table carries the rest.
Nbcopy ndrain bdrain copystack vdd pmos_lvt nfin=32  $ copies the branch current, stacked like the load
Nbcopytop copystack bdrain vdd vdd pmos_lvt nfin=32  $ same as the load
Nndiode ndrain ndrain diodestack vss nmos_lvt nfin=8  $ diode input, stacked like the sink
Nndiodebottom diodestack ndrain vss vss nmos_lvt nfin=8  $ 6.25 uA a fin at the maximum, like the sink
Nsink sink ndrain sinkstack vss nmos_lvt nfin=64  $ stacked so the TIA input voltage moves the current less
Nsinkbottom sinkstack ndrain vss vss nmos_lvt nfin=64  $ 8 times the diode, 400 uA at 6.25 uA a fin

* Copy the branch current into lpf
* A current copy is zero at zero current, so lpf has no offset to clamp it near zero. The resistor is the string's type.
Nlpfcopy0 lpf bdrain lpfstack0 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop0 lpfstack0 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nlpfcopy1 lpf bdrain lpfstack1 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop1 lpfstack1 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nlpfcopy2 lpf bdrain lpfstack2 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop2 lpfstack2 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nlpfcopy3 lpf bdrain lpfstack3 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop3 lpfstack3 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nlpfcopy4 lpf bdrain lpfstack4 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop4 lpfstack4 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nlpfcopy5 lpf bdrain lpfstack5 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop5 lpfstack5 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nlpfcopy6 lpf bdrain lpfstack6 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop6 lpfstack6 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nlpfcopy7 lpf bdrain lpfstack7 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop7 lpfstack7 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Rlpf lpf vss {12.4k*rscale}  $ 12.4 mV per uA of branch, about 1.55 mV per uA of sink
Clpf lpf vss {4p*cscale}  $ holds lpf against comparator kickback, 50 ns with the resistor

* Load local nets
Cw_ndrain ndrain vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_left_source left_source vss {cwire}
Cw_right_source right_source vss {cwire}
Cw_rightout_source rightout_source vss {cwire}
Cw_leftcopy_source leftcopy_source vss {cwire}
Cw_turn_source turn_source vss {cwire}
Cw_leftout_source leftout_source vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_zero_b zero_b vss {cwire}
Cw_bloadstack0 bloadstack0 vss {cwire}
Cw_bloadstack1 bloadstack1 vss {cwire}
Cw_bloadstack2 bloadstack2 vss {cwire}
Cw_bloadstack3 bloadstack3 vss {cwire}
Cw_bloadstack4 bloadstack4 vss {cwire}
Cw_bloadstack5 bloadstack5 vss {cwire}
Cw_bloadstack6 bloadstack6 vss {cwire}
Cw_bloadstack7 bloadstack7 vss {cwire}
Cw_lpfstack0 lpfstack0 vss {cwire}
Cw_lpfstack1 lpfstack1 vss {cwire}
Cw_lpfstack2 lpfstack2 vss {cwire}
Cw_lpfstack3 lpfstack3 vss {cwire}
Cw_lpfstack4 lpfstack4 vss {cwire}
Cw_lpfstack5 lpfstack5 vss {cwire}
Cw_lpfstack6 lpfstack6 vss {cwire}
Cw_lpfstack7 lpfstack7 vss {cwire}
Cw_bgate bgate vss {cwire}
Cw_copystack copystack vss {cwire}
Cw_diodestack diodestack vss {cwire}
Cw_sinkstack sinkstack vss {cwire}
Cw_tail tail vss {cwire}
Cw_left left vss {cwire}
Cw_right right vss {cwire}
Cw_drive drive vss {cwire}
Cw_turn turn vss {cwire}
Cw_vint vint vss {cwire}
Cw_miller miller vss {cwire}
Cw_pbiasl pbiasl vss {cwire}
Cw_bdrain bdrain vss {cwire}
Cw_bsource bsource vss {cwire}
Cw_trimleft0 trimleft0 vss {cwire}
Cw_trimright0 trimright0 vss {cwire}
Cw_trim0_b trim0_b vss {cwire}
Cw_trimleft1 trimleft1 vss {cwire}
Cw_trimright1 trimright1 vss {cwire}
Cw_trim1_b trim1_b vss {cwire}
Cw_trimleft2 trimleft2 vss {cwire}
Cw_trimright2 trimright2 vss {cwire}
Cw_trim2_b trim2_b vss {cwire}
Cw_trimleft3 trimleft3 vss {cwire}
Cw_trimright3 trimright3 vss {cwire}
Cw_trim3_b trim3_b vss {cwire}
Cw_trimleft4 trimleft4 vss {cwire}
Cw_trimright4 trimright4 vss {cwire}
Cw_trim4_b trim4_b vss {cwire}
Cw_trimleft5 trimleft5 vss {cwire}
Cw_trimright5 trimright5 vss {cwire}
Cw_trim5_b trim5_b vss {cwire}

.ends dcoc

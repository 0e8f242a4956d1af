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
* A 0.1 V drop in every source cuts the mirror errors about four times and keeps the pair out of triode.
Rleft_source vdd left_source {20k*rscale}  $ 0.1 V at the 5 uA side current
Rright_source vdd right_source {20k*rscale}  $ matches Rleft_source
Rrightout_source vdd rightout_source {160k*rscale}  $ eight times the load for the one to eight copy
Rleftcopy_source vdd leftcopy_source {160k*rscale}  $ matches Rrightout_source
Rturn_source turn_source vss {160k*rscale}  $ 0.1 V at the copied 0.63 uA
Rleftout_source leftout_source vss {160k*rscale}  $ matches Rturn_source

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

* Trim the offset with resistor currents
* Each set bit pulls V/R out of one diode load, and trim5 weighs 32 units on the other side, so the code is two's complement.
* The values are scaled for the diode nodes at 0.38 V behind the source degeneration.
Rtrim0 left trimnode0 {2.56meg*rscale}  $ 1 units of 0.14 uA, about 1 mV at the input
Nswitch0 trimnode0 trim0 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim1 left trimnode1 {1.28meg*rscale}  $ 2 units of 0.14 uA, about 2 mV at the input
Nswitch1 trimnode1 trim1 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim2 left trimnode2 {640k*rscale}  $ 4 units of 0.14 uA, about 4 mV at the input
Nswitch2 trimnode2 trim2 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim3 left trimnode3 {320k*rscale}  $ 8 units of 0.14 uA, about 8 mV at the input
Nswitch3 trimnode3 trim3 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim4 left trimnode4 {160k*rscale}  $ 16 units of 0.14 uA, about 16 mV at the input
Nswitch4 trimnode4 trim4 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim5 right trimnode5 {68.8k*rscale}  $ 32 units on the opposite side, trimmed for its switch and the lower node voltage
Nswitch5 trimnode5 trim5 vss vss nmos_lvt nfin=4  $ 4 fins keep its resistance under 2 % of 100k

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
Cw_trimnode0 trimnode0 vss {cwire}
Cw_trimnode1 trimnode1 vss {cwire}
Cw_trimnode2 trimnode2 vss {cwire}
Cw_trimnode3 trimnode3 vss {cwire}
Cw_trimnode4 trimnode4 vss {cwire}
Cw_trimnode5 trimnode5 vss {cwire}

.ends dcoc

* DC offset loop integrator

.subckt dcoc sense_p sense_n zero trim5 trim4 trim3 trim2 trim1 trim0 sink lpf ibias vdd vss

* Low-pass and short the sense inputs
* The LA outputs keep tens of mV of mismatch residual while zeroed, so the integrator is zeroed at its own gates.
* The series resistors carry no current in use, and the pole keeps the data pattern out of the pair.
Rsense_p sense_p gate_p {200k*rscale}  $ 130 MHz with the gate capacitance, far above the loop; drops 0.3 mV of a 41 mV residual while zeroed
Rsense_n sense_n gate_n {200k*rscale}  $ matches Rsense_p
Cgate_p gate_p vss {6f*cscale}  $ keeps the 8 GHz pattern out of the pair, 1/60 of it at the gate
Cgate_n gate_n vss {6f*cscale}  $ matches Cgate_p
Nzero_invert_up zero_b zero vdd vdd pmos_lvt nfin=1  $ drives only switch gates
Nzero_invert_down zero_b zero vss vss nmos_lvt nfin=1  $ drives only switch gates
Nshort_up gate_p zero_b gate_n vdd pmos_lvt nfin=4  $ about 3 kohm at the 0.5 V common mode
Nshort_down gate_p zero gate_n vss nmos_lvt nfin=2  $ helps the pmos where the common mode is low

* Compare the sense pair
* Matched devices are split into 32 parallel instances so that their mismatch averages like one large device.
Ntail tail ibias vss vss nmos_lvt nfin=1  $ 10 uA tail from the bias line
Ninp0 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp1 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp2 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp3 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp4 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp5 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp6 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp7 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp8 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp9 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp10 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp11 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp12 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp13 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp14 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp15 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp16 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp17 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp18 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp19 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp20 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp21 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp22 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp23 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp24 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp25 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp26 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp27 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp28 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp29 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp30 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninp31 left gate_p tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn0 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn1 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn2 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn3 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn4 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn5 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn6 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn7 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn8 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn9 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn10 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn11 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn12 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn13 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn14 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn15 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn16 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn17 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn18 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn19 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn20 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn21 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn22 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn23 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn24 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn25 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn26 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn27 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn28 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn29 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn30 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Ninn31 right gate_n tail vss nmos_lvt nfin=1  $ 0.15 uA each, weak inversion for gm
Nleft0 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft1 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft2 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft3 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft4 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft5 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft6 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft7 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft8 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft9 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft10 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft11 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft12 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft13 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft14 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft15 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft16 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft17 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft18 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft19 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft20 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft21 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft22 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft23 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft24 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft25 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft26 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft27 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft28 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft29 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft30 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nleft31 left left left_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright0 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright1 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright2 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright3 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright4 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright5 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright6 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright7 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright8 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright9 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright10 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright11 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright12 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright13 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright14 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright15 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright16 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright17 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright18 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright19 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright20 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright21 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright22 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright23 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright24 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright25 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright26 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright27 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright28 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright29 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright30 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each
Nright31 right right right_source vdd pmos_lvt nfin=1  $ diode load, 0.15 uA each

* Degenerate the loads and folds
* The folds copy 4 fins of 32 in weak inversion, where each fold device alone gave about 11 mV of input offset
* when it was 2 fins of 16.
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
Nrightout2 drive right rightout_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the right side
Nrightout3 drive right rightout_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the right side
Nleftcopy0 turn left leftcopy_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nleftcopy1 turn left leftcopy_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nleftcopy2 turn left leftcopy_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nleftcopy3 turn left leftcopy_source vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nturn0 turn turn turn_source vss nmos_lvt nfin=1  $ turns the left copy
Nturn1 turn turn turn_source vss nmos_lvt nfin=1  $ turns the left copy
Nturn2 turn turn turn_source vss nmos_lvt nfin=1  $ turns the left copy
Nturn3 turn turn turn_source vss nmos_lvt nfin=1  $ turns the left copy
Nleftout0 drive turn leftout_source vss nmos_lvt nfin=1  $ sinks the left copy from the drive node
Nleftout1 drive turn leftout_source vss nmos_lvt nfin=1  $ sinks the left copy from the drive node
Nleftout2 drive turn leftout_source vss nmos_lvt nfin=1  $ sinks the left copy from the drive node
Nleftout3 drive turn leftout_source vss nmos_lvt nfin=1  $ sinks the left copy from the drive node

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

* Centre the trim range
* With no mismatch the folded pair sits off by the drop between its two fold outputs at the second
* stage's gate, so the right load gives up enough current to centre it.
Rcentre right vss {1.76meg*rscale}  $ about 1.4 units of 0.14 uA, which leaves under 0.2 mV at 20 and 300 uA

* Integrate into the branch gate
* The second stage takes its current from the constant-gm bias below, so its 1/gm tracks the nulling
* resistor at every corner and the zero stays several times above the loop's crossover.
Nintegrate vint drive vss vss nmos_rvt nfin=16  $ 10 uA at 0.63 uA a fin, the bias diode's density, so its gm is about 4 ln(8)/Rgm; regular threshold holds drive near 0.31 V, where the folds balance
Nintegrateload vint pcg loadsource vdd pmos_lvt nfin=16  $ four times the bias mirror, 10 uA
Rloadsource vdd loadsource {1k*rscale}  $ 10 mV keeps the load saturated with vint 0.12 V under the supply
Cint vint miller {32.2p*cscale}  $ sets the loop bandwidth with the pair and the branch, 0.71 MHz at slow and 2.46 MHz at fast
Rzero miller drive {3.0k*rscale}  $ equals 1/gm of the second stage within 0.1 kohm at every corner, so the zero lies beyond 40 MHz

* Make the constant-gm bias
* A beta multiplier in weak inversion runs at n UT ln(8)/Rgm, so a device at its density has a gm of ln(8)/Rgm.
* Matched devices are split into parallel instances so that their mismatch averages like one large device.
Nbeta_diode0 ngate ngate vss vss nmos_rvt nfin=1  $ one of 4, 0.63 uA each in weak inversion, the second stage's type
Nbeta_diode1 ngate ngate vss vss nmos_rvt nfin=1  $ one of 4, 0.63 uA each in weak inversion
Nbeta_diode2 ngate ngate vss vss nmos_rvt nfin=1  $ one of 4, 0.63 uA each in weak inversion
Nbeta_diode3 ngate ngate vss vss nmos_rvt nfin=1  $ one of 4, 0.63 uA each in weak inversion
Nbeta_wide0 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide1 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide2 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide3 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide4 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide5 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide6 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide7 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide8 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide9 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide10 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide11 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide12 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide13 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide14 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide15 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide16 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide17 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide18 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide19 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide20 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide21 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide22 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide23 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide24 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide25 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide26 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide27 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide28 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide29 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide30 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Nbeta_wide31 pcg ngate rgm vss nmos_rvt nfin=1  $ one of 32, eight times the diode's width
Rgm rgm vss {23.8k*rscale}  $ 2.5 uA at the 60 mV of n UT ln(8)
Nbeta_mirror0 ngate pcg betasource_a vdd pmos_lvt nfin=1  $ one of 4, feeds the diode one to one
Nbeta_mirror1 ngate pcg betasource_a vdd pmos_lvt nfin=1  $ one of 4, feeds the diode one to one
Nbeta_mirror2 ngate pcg betasource_a vdd pmos_lvt nfin=1  $ one of 4, feeds the diode one to one
Nbeta_mirror3 ngate pcg betasource_a vdd pmos_lvt nfin=1  $ one of 4, feeds the diode one to one
Nbeta_load0 pcg pcg betasource_b vdd pmos_lvt nfin=1  $ one of 4, pmos diode of the multiplier
Nbeta_load1 pcg pcg betasource_b vdd pmos_lvt nfin=1  $ one of 4, pmos diode of the multiplier
Nbeta_load2 pcg pcg betasource_b vdd pmos_lvt nfin=1  $ one of 4, pmos diode of the multiplier
Nbeta_load3 pcg pcg betasource_b vdd pmos_lvt nfin=1  $ one of 4, pmos diode of the multiplier
Rbetasource_a vdd betasource_a {4k*rscale}  $ 10 mV, the drop of the second stage load, so the load copies four to one
Rbetasource_b vdd betasource_b {4k*rscale}  $ matches Rbetasource_a
Cpcg pcg vdd {100f*cscale}  $ holds the pmos gate against the second stage's swing
* Start the multiplier
* With no current pcg sits at the supply, the copy is off and the kick pulls the diode up. Once the
* multiplier runs, the copy holds startsense at the supply and the kick is off.
Nstart_copy startsense pcg vdd vdd pmos_lvt nfin=1  $ about 2.5 uA once running, far above the resistor's 0.7 uA
Rstart startsense vss {1meg*rscale}  $ pulls startsense to ground with no current
Nstart_kick ngate startsense vdd vdd pmos_lvt nfin=1  $ injects into the diode only while startsense is low

* Filter the branch gate
* The nulling resistor is small, so little of the pattern reaches vint. This pole takes the GHz rest off the
* branch gate and lies far above the loop, where it adds no phase at the crossover.
Rfilter vint bgate {100k*rscale}  $ 400 MHz with Cfilter
Cfilter bgate vss {4f*cscale}  $ sets the pole with Rfilter

* Convert to the branch current
* The branch load and its lpf copy are split into parallel stacks so that their ratio averages like large devices.
Nbranch bdrain bgate bsource vss nmos_rvt nfin=16  $ regular threshold keeps vint above 0.23 V at slow and 2 uA, where the integrator still has gain
Rdegen bsource vss {3k*rscale}  $ 0.15 V at the 50 uA branch maximum, so vint stays 0.1 V under the supply at 300 uA at slow
Nbload0 bdrain bdrain bloadstack0 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop0 bloadstack0 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel
Nbload1 bdrain bdrain bloadstack1 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop1 bloadstack1 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel
Nbload2 bdrain bdrain bloadstack2 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop2 bloadstack2 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel
Nbload3 bdrain bdrain bloadstack3 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop3 bloadstack3 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel
Nbload4 bdrain bdrain bloadstack4 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop4 bloadstack4 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel
Nbload5 bdrain bdrain bloadstack5 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop5 bloadstack5 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel
Nbload6 bdrain bdrain bloadstack6 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop6 bloadstack6 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel
Nbload7 bdrain bdrain bloadstack7 vdd pmos_lvt nfin=8  $ one of 8 stacked diode pairs, 0.8 uA a fin at the branch maximum leaves the branch and lpf copies their headroom at slow
Nbloadtop7 bloadstack7 bdrain vdd vdd pmos_lvt nfin=8  $ stacked for a longer channel

* Mirror into the sink
* Both mirrors are plain diodes, so each always carries the branch current and the sink cannot turn off while the branch conducts.
* The sink drain sits at the TIA input while the diode sits at its own gate voltage. Stacked pairs act as longer channels and reduce the ratio error this leaves, and the transfer table carries the rest.
* The copy, the diode and the sink are split into parallel stacks as well. Single devices let the
* ratio spread by about 20 % and on some seeds ended the sink range below 300 uA.
Nbcopy0 ndrain bdrain copystack0 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop0 copystack0 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nbcopy1 ndrain bdrain copystack1 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop1 copystack1 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nbcopy2 ndrain bdrain copystack2 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop2 copystack2 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nbcopy3 ndrain bdrain copystack3 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop3 copystack3 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nbcopy4 ndrain bdrain copystack4 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop4 copystack4 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nbcopy5 ndrain bdrain copystack5 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop5 copystack5 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nbcopy6 ndrain bdrain copystack6 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop6 copystack6 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nbcopy7 ndrain bdrain copystack7 vdd pmos_lvt nfin=4  $ one of 8 stacked pairs, copies half the branch current to save supply power
Nbcopytop7 copystack7 bdrain vdd vdd pmos_lvt nfin=4  $ stacked like the load
Nndiode0 ndrain ndrain diodestack0 vss nmos_lvt nfin=1  $ one of 4 stacked diode pairs, stacked like the sink
Nndiodebottom0 diodestack0 ndrain vss vss nmos_lvt nfin=1  $ 6.25 uA a fin at the maximum, like the sink
Nndiode1 ndrain ndrain diodestack1 vss nmos_lvt nfin=1  $ one of 4 stacked diode pairs, stacked like the sink
Nndiodebottom1 diodestack1 ndrain vss vss nmos_lvt nfin=1  $ 6.25 uA a fin at the maximum, like the sink
Nndiode2 ndrain ndrain diodestack2 vss nmos_lvt nfin=1  $ one of 4 stacked diode pairs, stacked like the sink
Nndiodebottom2 diodestack2 ndrain vss vss nmos_lvt nfin=1  $ 6.25 uA a fin at the maximum, like the sink
Nndiode3 ndrain ndrain diodestack3 vss nmos_lvt nfin=1  $ one of 4 stacked diode pairs, stacked like the sink
Nndiodebottom3 diodestack3 ndrain vss vss nmos_lvt nfin=1  $ 6.25 uA a fin at the maximum, like the sink
* Filter the sink gate
* The sink copies the diode sixteen times over, and with it the noise of the diode, the copy and the
* branch. This pole takes that noise out of the band while staying well above the loop's crossover.
Rsinkfilter ndrain sgate {10k*rscale}  $ 40 MHz with Csinkfilter, its own noise 0.15 uA at the pad
Csinkfilter sgate vss {400f*cscale}  $ 40 MHz, 16 times the fast bandwidth for its phase, where 20 MHz widened the fast loop by 30 %
Nsink0 sink sgate sinkstack0 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom0 sinkstack0 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink1 sink sgate sinkstack1 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom1 sinkstack1 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink2 sink sgate sinkstack2 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom2 sinkstack2 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink3 sink sgate sinkstack3 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom3 sinkstack3 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink4 sink sgate sinkstack4 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom4 sinkstack4 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink5 sink sgate sinkstack5 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom5 sinkstack5 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink6 sink sgate sinkstack6 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom6 sinkstack6 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink7 sink sgate sinkstack7 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom7 sinkstack7 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink8 sink sgate sinkstack8 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom8 sinkstack8 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink9 sink sgate sinkstack9 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom9 sinkstack9 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink10 sink sgate sinkstack10 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom10 sinkstack10 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink11 sink sgate sinkstack11 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom11 sinkstack11 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink12 sink sgate sinkstack12 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom12 sinkstack12 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink13 sink sgate sinkstack13 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom13 sinkstack13 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink14 sink sgate sinkstack14 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom14 sinkstack14 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin
Nsink15 sink sgate sinkstack15 vss nmos_lvt nfin=4  $ one of 16 stacked pairs, so the TIA input voltage moves the current less
Nsinkbottom15 sinkstack15 sgate vss vss nmos_lvt nfin=4  $ 16 times the diode together, 400 uA at 6.25 uA a fin

* Copy the branch current into lpf
* A current copy is zero at zero current, so lpf has no offset to clamp it near zero. The resistor is the string's type.
Nlpfcopy0 lpf bdrain lpfstack0 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop0 lpfstack0 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Nlpfcopy1 lpf bdrain lpfstack1 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop1 lpfstack1 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Nlpfcopy2 lpf bdrain lpfstack2 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop2 lpfstack2 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Nlpfcopy3 lpf bdrain lpfstack3 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop3 lpfstack3 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Nlpfcopy4 lpf bdrain lpfstack4 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop4 lpfstack4 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Nlpfcopy5 lpf bdrain lpfstack5 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop5 lpfstack5 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Nlpfcopy6 lpf bdrain lpfstack6 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop6 lpfstack6 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Nlpfcopy7 lpf bdrain lpfstack7 vdd pmos_lvt nfin=8  $ one of 8 stacked pairs, copies the branch load one to one
Nlpfcopytop7 lpfstack7 bdrain vdd vdd pmos_lvt nfin=8  $ stacked like the load
Rlpf lpf vss {12.4k*rscale}  $ 12.4 mV per uA of branch, about 1.55 mV per uA of sink
Clpf lpf vss {4p*cscale}  $ holds lpf against comparator kickback, 50 ns with the resistor

* Load local nets
Cw_ndrain ndrain vss {cwire}
Cw_sgate sgate vss {cwire}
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
Cw_copystack0 copystack0 vss {cwire}
Cw_copystack1 copystack1 vss {cwire}
Cw_copystack2 copystack2 vss {cwire}
Cw_copystack3 copystack3 vss {cwire}
Cw_copystack4 copystack4 vss {cwire}
Cw_copystack5 copystack5 vss {cwire}
Cw_copystack6 copystack6 vss {cwire}
Cw_copystack7 copystack7 vss {cwire}
Cw_diodestack0 diodestack0 vss {cwire}
Cw_diodestack1 diodestack1 vss {cwire}
Cw_diodestack2 diodestack2 vss {cwire}
Cw_diodestack3 diodestack3 vss {cwire}
Cw_sinkstack0 sinkstack0 vss {cwire}
Cw_sinkstack1 sinkstack1 vss {cwire}
Cw_sinkstack2 sinkstack2 vss {cwire}
Cw_sinkstack3 sinkstack3 vss {cwire}
Cw_sinkstack4 sinkstack4 vss {cwire}
Cw_sinkstack5 sinkstack5 vss {cwire}
Cw_sinkstack6 sinkstack6 vss {cwire}
Cw_sinkstack7 sinkstack7 vss {cwire}
Cw_sinkstack8 sinkstack8 vss {cwire}
Cw_sinkstack9 sinkstack9 vss {cwire}
Cw_sinkstack10 sinkstack10 vss {cwire}
Cw_sinkstack11 sinkstack11 vss {cwire}
Cw_sinkstack12 sinkstack12 vss {cwire}
Cw_sinkstack13 sinkstack13 vss {cwire}
Cw_sinkstack14 sinkstack14 vss {cwire}
Cw_sinkstack15 sinkstack15 vss {cwire}
Cw_tail tail vss {cwire}
Cw_left left vss {cwire}
Cw_right right vss {cwire}
Cw_drive drive vss {cwire}
Cw_turn turn vss {cwire}
Cw_vint vint vss {cwire}
Cw_miller miller vss {cwire}
Cw_pcg pcg vss {cwire}
Cw_ngate ngate vss {cwire}
Cw_rgm rgm vss {cwire}
Cw_betasource_a betasource_a vss {cwire}
Cw_betasource_b betasource_b vss {cwire}
Cw_loadsource loadsource vss {cwire}
Cw_startsense startsense vss {cwire}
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

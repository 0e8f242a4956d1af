* DC offset loop integrator

.subckt dcoc sense_p sense_n zero trim5 trim4 trim3 trim2 trim1 trim0 sink lpf ibias vdd vss

* Compare the sense pair
* Matched devices are split into 16 parallel instances so that their mismatch averages like one large device.
Ntail tail ibias vss vss nmos_lvt nfin=1  $ 10 uA tail from the bias line
Ninp0 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp1 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp2 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp3 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp4 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp5 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp6 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp7 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp8 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp9 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp10 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp11 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp12 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp13 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp14 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninp15 left sense_p tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn0 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn1 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn2 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn3 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn4 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn5 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn6 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn7 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn8 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn9 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn10 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn11 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn12 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn13 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn14 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Ninn15 right sense_n tail vss nmos_lvt nfin=1  $ 0.3 uA each, weak inversion for gm
Nleft0 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft1 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft2 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft3 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft4 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft5 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft6 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft7 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft8 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft9 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft10 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft11 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft12 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft13 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft14 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nleft15 left left vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright0 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright1 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright2 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright3 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright4 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright5 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright6 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright7 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright8 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright9 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright10 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright11 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright12 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright13 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright14 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each
Nright15 right right vdd vdd pmos_lvt nfin=1  $ diode load, 0.3 uA each

* Fold both sides onto the integrator node
* The folds copy one eighth of each side, so the integrator needs only a few pF and its Miller zero sits far above the crossover.
Nrightout0 drive right vdd vdd pmos_lvt nfin=1  $ 1 to 8 copy of the right side
Nrightout1 drive right vdd vdd pmos_lvt nfin=1  $ 1 to 8 copy of the right side
Nleftcopy0 turn left vdd vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nleftcopy1 turn left vdd vdd pmos_lvt nfin=1  $ 1 to 8 copy of the left side
Nturn0 turn turn vss vss nmos_lvt nfin=1  $ turns the left copy
Nturn1 turn turn vss vss nmos_lvt nfin=1  $ turns the left copy
Nleftout0 drive turn vss vss nmos_lvt nfin=1  $ sinks the left copy from the drive node
Nleftout1 drive turn vss vss nmos_lvt nfin=1  $ sinks the left copy from the drive node

* Trim the offset with resistor currents
* Each set bit pulls V/R out of one diode load, and trim5 weighs 32 units on the other side, so the code is two's complement.
Rtrim0 left trimnode0 {3.2meg*rscale}  $ 1 units of 0.14 uA, about 1 mV at the input
Nswitch0 trimnode0 trim0 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim1 left trimnode1 {1.6meg*rscale}  $ 2 units of 0.14 uA, about 2 mV at the input
Nswitch1 trimnode1 trim1 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim2 left trimnode2 {800k*rscale}  $ 4 units of 0.14 uA, about 4 mV at the input
Nswitch2 trimnode2 trim2 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim3 left trimnode3 {400k*rscale}  $ 8 units of 0.14 uA, about 8 mV at the input
Nswitch3 trimnode3 trim3 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim4 left trimnode4 {200k*rscale}  $ 16 units of 0.14 uA, about 16 mV at the input
Nswitch4 trimnode4 trim4 vss vss nmos_lvt nfin=1  $ on resistance far below the resistor
Rtrim5 right trimnode5 {86k*rscale}  $ 32 units on the opposite side, trimmed for its switch and the lower node voltage
Nswitch5 trimnode5 trim5 vss vss nmos_lvt nfin=4  $ 4 fins keep its resistance under 2 % of 100k

* Integrate into the branch gate
Nintegrate vint drive vss vss nmos_lvt nfin=2  $ second stage for a DC gain above 60 dB
Nintegrateload vint pbiasl vdd vdd pmos_lvt nfin=2  $ 20 uA load
Cint vint miller {8.5p*cscale}  $ sets the crossover near 0.9 MHz at slow
Rzero miller drive {2k*rscale}  $ near the inverse second stage transconductance, cancels the Miller zero

* Make the local pmos bias
Npsource pbiasl ibias vss vss nmos_lvt nfin=1  $ 10 uA
Npdiode pbiasl pbiasl vdd vdd pmos_lvt nfin=1  $ local pmos bias at 10 uA a fin

* Convert to the branch current
Nbranch bdrain vint bsource vss nmos_lvt nfin=16  $ 3 uA a fin at the 50 uA branch maximum, stays saturated at slow
Rdegen bsource vss {4k*rscale}  $ 0.2 V at the 50 uA branch maximum
Nbload bdrain bdrain bloadstack vdd pmos_lvt nfin=32  $ diode load, stacked for a longer channel
Nbloadtop bloadstack bdrain vdd vdd pmos_lvt nfin=32  $ 1.6 uA a fin at the branch maximum

* Mirror into the sink
* Both mirrors are plain diodes, so each always carries the branch current and the sink cannot turn off while the branch conducts.
* The sink drain sits at the TIA input while the diode sits at its own gate voltage. Stacked pairs act as longer channels and reduce the ratio error this leaves, and the transfer table carries the rest.
Nbcopy ndrain bdrain copystack vdd pmos_lvt nfin=32  $ copies the branch current, stacked like the load
Nbcopytop copystack bdrain vdd vdd pmos_lvt nfin=32  $ same as the load
Nndiode ndrain ndrain diodestack vss nmos_lvt nfin=8  $ diode input, stacked like the sink
Nndiodebottom diodestack ndrain vss vss nmos_lvt nfin=8  $ 6.25 uA a fin at the maximum, like the sink
Nsink sink ndrain sinkstack vss nmos_lvt nfin=64  $ stacked so the TIA input voltage moves the current less
Nsinkbottom sinkstack ndrain vss vss nmos_lvt nfin=64  $ 8 times the diode, 400 uA at 6.25 uA a fin

* Amplify the degeneration voltage into lpf
Noptail optail pbiasl vdd vdd pmos_lvt nfin=1  $ 10 uA amplifier tail
Nopin1 opmirror bsource optail vdd pmos_lvt nfin=2  $ pmos pair works down to 0 V
Nopin2 opout tap optail vdd pmos_lvt nfin=2  $ pmos pair works down to 0 V
Nopload1 opmirror opmirror vss vss nmos_slvt nfin=8  $ low threshold keeps the pair in saturation with inputs at 0 V
Nopload2 opout opmirror vss vss nmos_slvt nfin=8  $ mirror load
Nopstage rgate opout vss vss nmos_slvt nfin=16  $ same density as the load for a small systematic offset
Nopstageload rgate pbiasl vdd vdd pmos_lvt nfin=1  $ 10 uA load
Ccompensate rgate opout {1p*cscale}  $ Miller pole splitting for the three stage loop
Nreadout lpf rgate vdd vdd pmos_lvt nfin=4  $ drives lpf to within 60 mV of vdd
Rupper lpf tap {42k*rscale}  $ sets the lpf gain with Rlower
Rlower tap vss {20k*rscale}  $ lpf divider bottom, 10 uA at the top of the range

Cw_ndrain ndrain vss {cwire}
Cw_bloadstack bloadstack vss {cwire}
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
Cw_optail optail vss {cwire}
Cw_opmirror opmirror vss {cwire}
Cw_opout opout vss {cwire}
Cw_rgate rgate vss {cwire}
Cw_tap tap vss {cwire}
Cw_trimnode0 trimnode0 vss {cwire}
Cw_trimnode1 trimnode1 vss {cwire}
Cw_trimnode2 trimnode2 vss {cwire}
Cw_trimnode3 trimnode3 vss {cwire}
Cw_trimnode4 trimnode4 vss {cwire}
Cw_trimnode5 trimnode5 vss {cwire}

.ends dcoc

* SAR comparator

* One group of the first stage's pmos pair
* Every pair device is split into parallel instances so that its mismatch averages like one large device.
.subckt sarcmp_pair inp inn outp outn ibias vdd vss sigma=0
Ntail source ibias vdd vdd pmos_lvt nfin=1  $ 10 uA from the 10 uA a fin bias line
Ninp_0 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_1 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_2 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_3 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_4 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_5 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_6 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_7 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_8 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_9 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_10 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_11 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_12 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_13 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_14 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninp_15 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_0 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_1 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_2 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_3 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_4 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_5 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_6 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_7 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_8 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_9 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_10 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_11 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_12 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_13 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_14 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Ninn_15 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ weak inversion for gain, 64 draws a side give 2.7 mV pair sigma
Cw_source source vss {cwire}
.ends sarcmp_pair

* Resistor-loaded pmos gain stage
.subckt sarcmp_stage inp inn outp outn ibias vdd vss sigma=0
Ntail source ibias vdd vdd pmos_lvt nfin=2  $ 20 uA from the 10 uA a fin bias line
Ninp_0 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_1 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_2 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_3 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_4 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_5 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_6 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_7 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_8 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_9 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_10 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_11 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_12 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_13 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_14 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninp_15 outn inp source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_0 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_1 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_2 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_3 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_4 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_5 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_6 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_7 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_8 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_9 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_10 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_11 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_12 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_13 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_14 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Ninn_15 outp inn source vdd pmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ 16 draws, divided by the gain ahead of the stage
Rloadn outn vss {18k*rscale}  $ output near 0.18 V feeds the next pmos pair
Rloadp outp vss {18k*rscale}  $ output near 0.18 V feeds the next pmos pair
Cw_source source vss {cwire}
.ends sarcmp_stage

* StrongARM latch, evaluates while clock_n is low
.subckt sarcmp_latch inp inn clock_n decide_p decide_n vdd vss sigma=0
Ntail tail clock_n vdd vdd pmos_lvt nfin=8  $ tail switch
Ninp_0 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninp_1 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninp_2 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninp_3 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninp_4 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninp_5 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninp_6 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninp_7 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_0 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_1 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_2 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_3 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_4 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_5 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_6 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ninn_7 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ 8 draws, divided by the preamplifier gain
Ncross_p_up_0 decide_p decide_n drain_p vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_p_up_1 decide_p decide_n drain_p vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_p_up_2 decide_p decide_n drain_p vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_p_up_3 decide_p decide_n drain_p vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_n_up_0 decide_n decide_p drain_n vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_n_up_1 decide_n decide_p drain_n vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_n_up_2 decide_n decide_p drain_n vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_n_up_3 decide_n decide_p drain_n vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled pmos
Ncross_p_down_0 decide_p decide_n vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos
Ncross_p_down_1 decide_p decide_n vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos
Ncross_p_down_2 decide_p decide_n vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos
Ncross_p_down_3 decide_p decide_n vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos
Ncross_n_down_0 decide_n decide_p vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos
Ncross_n_down_1 decide_n decide_p vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos
Ncross_n_down_2 decide_n decide_p vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos
Ncross_n_down_3 decide_n decide_p vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross-coupled nmos

* Discharge the latch while clock_n is high
Nreset_decide_p decide_p clock_n vss vss nmos_lvt nfin=2  $ clears within the 1 ns low phase of clk
Nreset_decide_n decide_n clock_n vss vss nmos_lvt nfin=2  $ clears within the 1 ns low phase of clk
Nreset_drain_p drain_p clock_n vss vss nmos_lvt nfin=2  $ clears the pair drains
Nreset_drain_n drain_n clock_n vss vss nmos_lvt nfin=2  $ clears the pair drains
Cw_tail tail vss {cwire}
Cw_drain_p drain_p vss {cwire}
Cw_drain_n drain_n vss {cwire}
.ends sarcmp_latch

.subckt sarcmp inp inn clk out ibias vdd vss sigma=0
* sigma is the threshold sigma of every matched device, left at 0 outside mismatch runs

* Filter the lpf side
* The filter capacitor absorbs the charge that the first stage couples back at each code step,
* so lpf itself never sees it. The 100 ns constant is short against the loop's 3 us step wait.
Rfilter inp sense {50k*rscale}  $ 100 ns with the filter capacitor
Cfilter sense vss {2p*cscale}  $ 0.2 fC of coupled charge moves it by 0.1 mV

* First gain stage
* A pmos pair reads inputs down to 0 V. Resistor loads carry no threshold mismatch.
* The pair is built as four groups, each with its own tail, because Newton needed 30 iterations a
* time point with all 64 instances on one source node.
Xfirst0 sense inn first_p first_n ibias vdd vss sarcmp_pair sigma={sigma}
Xfirst1 sense inn first_p first_n ibias vdd vss sarcmp_pair sigma={sigma}
Xfirst2 sense inn first_p first_n ibias vdd vss sarcmp_pair sigma={sigma}
Xfirst3 sense inn first_p first_n ibias vdd vss sarcmp_pair sigma={sigma}
Rload1n first_n vss {4k*rscale}  $ output near 80 mV keeps the pair saturated with lpf near 0 V
Rload1p first_p vss {4k*rscale}  $ output near 80 mV keeps the pair saturated with lpf near 0 V

* Second and third gain stages
* The latch offset is divided by the gain of all three stages.
Xsecond first_n first_p second_n second_p ibias vdd vss sarcmp_stage sigma={sigma}
Xthird second_p second_n third_p third_n ibias vdd vss sarcmp_stage sigma={sigma}

* Invert the clock for the pmos tail
Nclockp clock_n clk vdd vdd pmos_lvt nfin=2  $ drives the tail and reset gates
Nclockn clock_n clk vss vss nmos_lvt nfin=2  $ drives the tail and reset gates

* Decide while clk is high
Xlatch third_n third_p clock_n decide_p decide_n vdd vss sarcmp_latch sigma={sigma}

* Hold the decision through the reset phase
* Both latch nodes rise together before they split, so the buffers trip high and only the
* winner sets the hold latch.
Nbuffer_p_up set_n decide_p vdd vdd pmos_lvt nfin=2  $ strong pullup, high trip point
Nbuffer_p_down set_n decide_p vss vss nmos_lvt nfin=1  $ weak pulldown, sets on a full rise
Nbuffer_n_up reset_n decide_n vdd vdd pmos_lvt nfin=2  $ strong pullup, high trip point
Nbuffer_n_down reset_n decide_n vss vss nmos_lvt nfin=1  $ weak pulldown, sets on a full rise
Nstate_up_a state set_n vdd vdd pmos_lvt nfin=1  $ nand pullup
Nstate_up_b state state_bar vdd vdd pmos_lvt nfin=1  $ nand pullup
Nstate_down_a state set_n state_mid vss nmos_lvt nfin=2  $ series nand pulldown
Nstate_down_b state_mid state_bar vss vss nmos_lvt nfin=2  $ series nand pulldown
Nstate_bar_up_a state_bar reset_n vdd vdd pmos_lvt nfin=1  $ nand pullup
Nstate_bar_up_b state_bar state vdd vdd pmos_lvt nfin=1  $ nand pullup
Nstate_bar_down_a state_bar reset_n state_bar_mid vss nmos_lvt nfin=2  $ series nand pulldown
Nstate_bar_down_b state_bar_mid state vss vss nmos_lvt nfin=2  $ series nand pulldown

* Drive the logic input
Noutput_up out state_bar vdd vdd pmos_lvt nfin=2  $ logic input and wire
Noutput_down out state_bar vss vss nmos_lvt nfin=2  $ logic input and wire

* Load the local nets with their wire
Cw_sense sense vss {cwire}
Cw_first_n first_n vss {cwire}
Cw_first_p first_p vss {cwire}
Cw_second_p second_p vss {cwire}
Cw_second_n second_n vss {cwire}
Cw_third_n third_n vss {cwire}
Cw_third_p third_p vss {cwire}
Cw_clock_n clock_n vss {cwire}
Cw_decide_p decide_p vss {cwire}
Cw_decide_n decide_n vss {cwire}
Cw_state_mid state_mid vss {cwire}
Cw_state_bar_mid state_bar_mid vss {cwire}
Cw_set_n set_n vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_state state vss {cwire}
Cw_state_bar state_bar vss {cwire}

.ends sarcmp

# Receive lane logic constraints
# Times in ps and capacitances in fF, the units of the asap7 Liberty.

set word_period 2000
set des_period 500

# Clocks with common rising edges
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_des -period $des_period [get_ports clk_des]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {addr[*] wdata[*] we cmp rst_n}]
set_load 2 [all_outputs]

# Demux outputs, measured against the 2 GHz source edge
source [file join $::env(LOGIC_FLOW_DIR) demux_delays.sdc]

# Word clock port budgets, from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival clk_word]

# Register bus from a host register on clk_word. The read data is a mux of addr, so the
# host's 30 % in and 30 % out leave 40 % of the cycle for the read.
set_input_delay {*}$word_clock -max [expr {0.3 * $word_period}] [get_ports {addr[*] wdata[*] we}]
set_input_delay {*}$word_clock -min 0 [get_ports {addr[*] wdata[*] we}]

# SAR comparator decision, after the string settles on the code sent at the edge
set_input_delay {*}$word_clock -max [expr {0.7 * $word_period}] [get_ports cmp]
set_input_delay {*}$word_clock -min 0 [get_ports cmp]

# Reset release, synchronous to clk_word at its reset synchroniser
set_input_delay {*}$word_clock -max [expr {0.5 * $word_period}] [get_ports rst_n]
set_input_delay {*}$word_clock -min 0 [get_ports rst_n]

# Leave the release at the deserialiser's reset synchroniser untimed. Its two falling clk_des
# stages take rst_n asynchronously, and no other clk_des register sees the port.
set_false_path -from [get_ports rst_n] -to [get_clocks clk_des]

# Outputs to the host and the analog trims, with 30 % of the cycle left outside
set_output_delay {*}$word_clock -max [expr {0.3 * $word_period}] [all_outputs]
set_output_delay {*}$word_clock -min 0 [all_outputs]

# Routed logic at one corner

set out $::env(REPORT_FILE)
proc section {name} {
    set handle [open $::env(REPORT_FILE) a]
    puts $handle "== $name"
    close $handle
}
proc append_report {args} {
    sta::redirect_file_append_begin $::env(REPORT_FILE)
    set failed [catch {uplevel 1 $args} message]
    sta::redirect_file_end
    if {$failed} {
        error $message
    }
}
close [open $out w]

# Load the layout, the corner's Liberty and the routed parasitics
read_db $::env(ROUTED_ODB)
foreach file $::env(REPORT_LIBS) {
    read_liberty $file
}
read_spef $::env(ROUTED_SPEF)

# Read the constraints on the built tree. The parasitics are read again because a port load
# set after them is timed without them.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $::env(ROUTED_SPEF)

section "corner $::env(REPORT_CORNER)"
section units
append_report report_units

# Worst endpoint of each path group
section setup
append_report report_checks -path_delay max -group_path_count 1 -format end
section hold
append_report report_checks -path_delay min -group_path_count 1 -format end

# Unclocked registers and unconstrained endpoints
section unconstrained
append_report check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks

# Power with a stated activity: each register bus, cmp and reset input makes 0.1 transitions
# a clk_word cycle and each demux input 0.5 a clk_des cycle, as random data does
set_power_activity -input -density [expr {0.1 / 2000.0}]
set_power_activity -input_ports [get_ports {demux0[*] demux1[*]}] -density [expr {0.5 / 500.0}]
section power
append_report report_power

# Count the cells that carry logic, leaving out taps, fillers and decaps, and any logic cell
# that this corner's Liberty leaves without a timing model
set logic 0
set physical 0
set unmapped 0
foreach instance [get_cells *] {
    set master [[ord::get_db] findMaster [[$instance cell] name]]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
        incr physical
    } else {
        incr logic
        if {[$instance liberty_cell] eq "NULL"} {
            incr unmapped
        }
    }
}
section cells
set handle [open $out a]
puts $handle "cells $logic"
puts $handle "physical $physical"
puts $handle "unmapped $unmapped"
close $handle

# Worst paths for reading
section paths
append_report report_checks -path_delay max -fields {slew cap fanout}
append_report report_checks -path_delay min -fields {slew cap fanout}

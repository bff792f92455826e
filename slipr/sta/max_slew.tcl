# ------------------------------------------------------------------------------
# slipr/sta/max_slew.tcl  Slew limit report of one pad design
# ------------------------------------------------------------------------------

# Inputs
foreach name {SLIPR_LIBERTY SLIPR_NETLIST SLIPR_TOP SLIPR_PORT SLIPR_SLEW SLIPR_LOAD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "max_slew.tcl: $name is not set"
    }
}

# Design
read_liberty $::env(SLIPR_LIBERTY)
read_verilog $::env(SLIPR_NETLIST)
link_design  $::env(SLIPR_TOP)

# Input slew
set port [get_ports -quiet $::env(SLIPR_PORT)]
if {[llength $port] != 1} {
    error "max_slew.tcl: design $::env(SLIPR_TOP) has no port $::env(SLIPR_PORT)"
}
set_input_transition $::env(SLIPR_SLEW) $port

# Output load
set_load $::env(SLIPR_LOAD) [all_outputs]

# Report
# Without -violators the worst pin is printed when met too, so a report
# that names no pin means the limit was never checked.
report_check_types -max_slew -verbose -digits 4

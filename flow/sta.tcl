# ============================================================================
# flow/sta.tcl    Derated slack of the routed sequencer at each corner
# ============================================================================

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design and corners
# ----------------------------------------------------------------------------

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db $::env(FLOW_ODB)

# The project's SDC carries the 5 % derates, early and late, on cells and nets.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# Setup includes recovery and hold includes removal, since the reset is
# asynchronous to the registers. check_setup returns 1 when it finds nothing.
puts "endpoints [llength [sta::endpoints]]"
puts "constraints_clean [check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]"
foreach corner {slow fast} {
    puts [format "slack %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "slack %s hold %.4f"  $corner [sta::worst_slack -corner $corner -min]]
}

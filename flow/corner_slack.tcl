#==============================================================================
# corner_slack.tcl  Worst slack of each corner alone after the final report
#==============================================================================

# The constraints are sourced again with each corner's own figures. A load
# set after the parasitics is timed wrongly, so the SPEF is read again.
set constraints [file join [file dirname [info script]] constraint.sdc]
set parasitics  [file join $::env(RESULTS_DIR) 6_final.spef]

foreach timed $::env(CORNERS) {
    set ::timing_corner $timed
    read_sdc $constraints
    set_propagated_clock [all_clocks]
    read_spef $parasitics
    foreach {check bound} {setup -max hold -min} {
        puts [format "corner_slack %s %s %.4f" $timed $check [worst_slack -corner $timed $bound]]
    }
}

#!/usr/bin/env tclsh
#==============================================================================
# decoder_flow_test.tcl  Known-answer tests of the decoder flow's report readers
#==============================================================================

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases decoder_flow]
set work  [file join $root build tests decoder_flow]
source [file join $root flow flow.tcl]

source [file join $root tests harness.tcl]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the recorded run's logs and reports, with one file replaced
# (or left out when the text is "missing")
proc variant {name {file {}} {text {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases logs] [file join $folder logs]
    file copy [file join $::cases reports] [file join $folder reports]
    if {$file ne {}} {
        set path [file join $folder $file]
        file delete $path
        if {$text ne "missing"} {
            spill $path $text
        }
    }
    return [list [file join $folder logs] [file join $folder reports]]
}

proc outcome {folders} {
    lassign $folders logs reports
    set status [catch {figures $logs $reports} result]
    return [list $status $result]
}

# The final log with its corner slack lines replaced
proc with_slacks {lines} {
    set text [slurp [file join $::cases logs 6_report.log]]
    regsub -all -line {^corner_slack .*\n} $text {} text
    return "$text[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Known answers from the recorded run
#------------------------------------------------------------------------------

lassign [outcome [variant recorded]] status values
check "recorded run reads" {$status == 0} $values
if {$status == 0} {
    check "setup slack is the slow corner's" {[near [dict get $values setup_slack_ns] 0.0916 1e-6]} $values
    check "hold slack is the slow corner's" {[near [dict get $values hold_slack_ns] 0.0921 1e-6]} $values
    check "fast corner slacks kept apart" {[near [dict get $values setup_slack_fast_ns] 0.3524 1e-6] && [near [dict get $values hold_slack_fast_ns] 0.2433 1e-6]} $values
    check "clean route reads no violation" {[dict get $values violations] == 0} $values
    check "power is the fast corner's, in mW" {[near [dict get $values power_mw] 0.359 1e-6]} $values
    check "power of the slow corner" {[near [dict get $values power_slow_mw] 0.243 1e-6]} $values
    check "cell count without fill and tap cells" {[dict get $values cell_count] == 34} $values
    check "standard cell area" {[near [dict get $values area_um2] 359 1e-6]} $values
}

#------------------------------------------------------------------------------
# Worst of two corners, in both orders
#------------------------------------------------------------------------------

set slow_worse [with_slacks {
    "corner_slack slow setup 0.2500" "corner_slack slow hold 0.1000"
    "corner_slack fast setup 0.9000" "corner_slack fast hold 0.3000"}]
set fast_worse [with_slacks {
    "corner_slack slow setup 0.9000" "corner_slack slow hold 0.3000"
    "corner_slack fast setup 0.2500" "corner_slack fast hold -0.1000"}]
lassign [outcome [variant slow_worse logs/6_report.log $slow_worse]] status values
check "slow corner worse" {$status == 0 && [near [dict get $values setup_slack_ns] 0.25 1e-6] && [near [dict get $values hold_slack_ns] 0.1 1e-6]} $values
lassign [outcome [variant fast_worse logs/6_report.log $fast_worse]] status values
check "fast corner worse, negative hold" {$status == 0 && [near [dict get $values setup_slack_ns] 0.25 1e-6] && [near [dict get $values hold_slack_ns] -0.1 1e-6]} $values

#------------------------------------------------------------------------------
# Violations
#------------------------------------------------------------------------------

set route "violation type: Short\n\tsrcs: net12 net14\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
append route "violation type: Metal Spacing\n\tsrcs: net3 PIN/VPWR\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n"
lassign [outcome [variant route reports/5_route_drc.rpt $route]] status values
check "two route markers" {$status == 0 && [dict get $values violations] == 2} $values

# The last antenna count stands, whichever way the counts run
set route_log [slurp [file join $cases logs 5_2_route.log]]
set counts {}
foreach count {2 0 0 3} {
    append counts "\[INFO ANT-0002\] Found $count net violations.\n"
}
lassign [outcome [variant antenna_last logs/5_2_route.log "$route_log$counts"]] status values
check "last antenna count of three" {$status == 0 && [dict get $values violations] == 3} $values

set counts {}
foreach count {3 2 0 0} {
    append counts "\[INFO ANT-0002\] Found $count net violations.\n"
}
lassign [outcome [variant antenna_repaired logs/5_2_route.log "$route_log$counts"]] status values
check "antennas repaired to zero" {$status == 0 && [dict get $values violations] == 0} $values

set counts "\[INFO ANT-0002\] Found 1 net violations.\n"
set folders [variant both reports/5_route_drc.rpt $route]
spill [file join [lindex $folders 0] 5_2_route.log] "$route_log$counts"
lassign [outcome $folders] status values
check "route and antenna add up" {$status == 0 && [dict get $values violations] == 3} $values

#------------------------------------------------------------------------------
# Missing or garbled input must fail
#------------------------------------------------------------------------------

foreach file {logs/6_report.log logs/5_2_route.log reports/6_finish.rpt reports/5_route_drc.rpt reports/drt_antennas.log} {
    lassign [outcome [variant missing_[string map {/ _} $file] $file missing]] status values
    check "missing $file fails" {$status != 0} $values
}

set one_corner [with_slacks {"corner_slack slow setup 0.5" "corner_slack slow hold 0.1"}]
lassign [outcome [variant one_corner logs/6_report.log $one_corner]] status values
check "a corner without slack fails" {$status != 0} $values

set garbled [with_slacks {
    "corner_slack slow setup 0.5" "corner_slack slow hold abc"
    "corner_slack fast setup 0.5" "corner_slack fast hold 0.1"}]
lassign [outcome [variant garbled logs/6_report.log $garbled]] status values
check "a garbled slack fails" {$status != 0} $values

set unconstrained [with_slacks {
    "corner_slack slow setup 0.5" "corner_slack slow hold 0.1"
    "corner_slack fast setup 1e+30" "corner_slack fast hold 0.1"}]
lassign [outcome [variant unconstrained logs/6_report.log $unconstrained]] status values
check "an unconstrained corner fails" {$status != 0} $values

set finish [slurp [file join $cases reports 6_finish.rpt]]
regsub -all -line {^Total .*$} $finish {} finish
lassign [outcome [variant no_power reports/6_finish.rpt $finish]] status values
check "a power report without Total fails" {$status != 0} $values

regsub -all {Found \d+ net violations} $route_log {} no_count
lassign [outcome [variant no_antenna logs/5_2_route.log $no_count]] status values
check "a route log without the antenna count fails" {$status != 0} $values

finish decoder_flow

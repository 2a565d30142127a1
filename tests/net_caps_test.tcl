#!/usr/bin/env tclsh
#==============================================================================
# net_caps_test.tcl  Known-answer tests of the data net capacitance script
#==============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts net_caps.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests net_caps]
file mkdir $work

source [file join $root tests harness.tcl]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc run_script {path} {
    set status [catch {exec tclsh $::script $path 2>@1} output]
    set nets [dict create]
    set spread {}
    foreach line [split $output "\n"] {
        if {[regexp {^(SW[PN]\d+)\s+(\S+) fF$} $line -> net value]} {
            dict set nets $net $value
        }
        if {[regexp {^spread (\S+) fF \((\S+) to (\S+)\)$} $line -> width low high]} {
            set spread [list $width $low $high]
        }
    }
    return [list $status $nets $spread]
}

# Twenty data nets at 80 fF to VSS, with the lines given after them
proc write_netlist {name {extra {}} {skip {}}} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel ".subckt khavo_array SWP1 SWN1 VSS"
    set index 0
    foreach pole {SWP SWN} {
        for {set number 1} {$number <= 10} {incr number} {
            if {"$pole$number" eq $skip} continue
            puts $channel "C$index $pole$number VSS 80f"
            incr index
        }
    }
    foreach line $extra {puts $channel $line}
    puts $channel ".ends"
    close $channel
    return $path
}

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

# A coupling capacitor counts on both nets, and 0.5p is 500 fF, not 0.5 fF.
set path [write_netlist known {"Cx SWP3 SWN3 2.5f" "Cy SWN7 VSS 0.0005p" "Cz SWP9 VSS 1e-15"}]
lassign [run_script $path] status nets spread
check "known answer runs" {$status == 0} "exit status $status"
check "plain net" {[near [dict get $nets SWP1] 80.0 0.006]} "SWP1 read [dict get $nets SWP1]"
check "coupling on first net" {[near [dict get $nets SWP3] 82.5 0.006]} "SWP3 read [dict get $nets SWP3]"
check "coupling on second net" {[near [dict get $nets SWN3] 82.5 0.006]} "SWN3 read [dict get $nets SWN3]"
check "pico suffix" {[near [dict get $nets SWN7] 80.5 0.006]} "SWN7 read [dict get $nets SWN7]"
check "bare value in farads" {[near [dict get $nets SWP9] 81.0 0.006]} "SWP9 read [dict get $nets SWP9]"
check "spread over every net" {[near [lindex $spread 0] 2.5 0.006] && [near [lindex $spread 2] 82.5 0.006]} "spread read $spread"

#------------------------------------------------------------------------------
# Extremes in both orders
#------------------------------------------------------------------------------

# The highest and lowest nets trade places, and the spread must not move.
set forward [write_netlist forward {"Cp SWP1 VSS 6f" "Cn SWN10 VSS -3f"}]
set reverse [write_netlist reverse {"Cp SWP1 VSS -3f" "Cn SWN10 VSS 6f"}]
lassign [run_script $forward] status nets spread_forward
check "highest first" {$status == 0 && [near [lindex $spread_forward 0] 9.0 0.006]} "spread read $spread_forward"
lassign [run_script $reverse] status nets spread_reverse
check "highest last" {$status == 0 && [near [lindex $spread_reverse 0] 9.0 0.006]} "spread read $spread_reverse"
check "both orders agree" {[lrange $spread_forward 1 2] eq [lrange $spread_reverse 1 2]} \
    "$spread_forward against $spread_reverse"

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

lassign [run_script [write_netlist missing {} SWN7]] status
check "missing data net fails" {$status != 0} "exit status $status"

lassign [run_script [file join $cases net_caps_garbled.spice]] status
check "garbled value fails" {$status != 0} "exit status $status"

lassign [run_script [file join $work no_such_file.spice]] status
check "missing file fails" {$status != 0} "exit status $status"

set empty [file join $work empty.spice]
close [open $empty w]
lassign [run_script $empty] status
check "empty file fails" {$status != 0} "exit status $status"

finish net_caps

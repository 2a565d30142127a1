#!/usr/bin/env tclsh
#==============================================================================
# logic_bench.tcl  Compile and run an Icarus testbench
#==============================================================================
#
# Usage: tclsh scripts/logic_bench.tcl -out DIR -top MODULE -figure NAME SOURCE...

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

#------------------------------------------------------------------------------
# Arguments
#------------------------------------------------------------------------------

set out    {}
set top    {}
set figure {}
set sources {}
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        -out    {set argv [lassign $argv out]}
        -top    {set argv [lassign $argv top]}
        -figure {set argv [lassign $argv figure]}
        default {lappend sources $option}
    }
}
if {$out eq {} || $top eq {} || $figure eq {} || ![llength $sources]} {
    fail "usage: logic_bench.tcl -out DIR -top MODULE -figure NAME SOURCE..."
}

set paths {}
foreach source $sources {
    if {![file isfile $source]} {fail "no source $source"}
    lappend paths [file normalize $source]
}

#------------------------------------------------------------------------------
# Compile
#------------------------------------------------------------------------------

file mkdir $out
set image [file normalize [file join $out $top.vvp]]
file delete $image

# Warnings go to stderr, so that only the run's own lines reach the figures.
if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} output]} {
    puts stderr $output
    fail "$top does not compile"
}
if {$output ne {}} {puts stderr $output}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

cd $out
set status [catch {exec vvp -n $image 2>@1} output]
puts $output
if {$status} {fail "$top ended with an error"}

# The figure must appear exactly once as a whole number, and any error
# report voids the run even when vvp exits cleanly.
set count 0
foreach line [split $output "\n"] {
    if {[regexp {^(ERROR|FATAL)} $line]} {fail "$top reported an error"}
    if {[regexp "^\\s*$figure\\s*=" $line]} {
        if {![regexp "^$figure = \\d+\$" $line]} {fail "unreadable figure: $line"}
        incr count
    }
}
if {$count != 1} {fail "$top printed $figure $count times"}

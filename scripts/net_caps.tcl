#!/usr/bin/env tclsh
#===============================================================================
# net_caps.tcl  Total extracted capacitance of the array's data nets
#===============================================================================

set path build/extracted/khavo_array.spice
if {$argc > 0} {set path [lindex $argv 0]}

set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}

proc value {text} {
    global scale
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        if {$suffix eq ""} {return $number}
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "unreadable capacitance $text"
}

# A coupling capacitor counts in full on both of its nets
set total [dict create]
set file [open $path]
while {[gets $file line] >= 0} {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b text]} continue
    set farads [value $text]
    foreach net [list $a $b] {
        set sum [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]
        dict set total $net [expr {$sum + $farads}]
    }
}
close $file

# A data net with no capacitor means a renamed or missing port, never 0 fF.
set lowest {}
set highest {}
foreach pole {SWP SWN} {
    for {set number 1} {$number <= 10} {incr number} {
        set net $pole$number
        if {![dict exists $total $net]} {
            puts stderr "net_caps: no capacitance on $net in $path"
            exit 1
        }
        set femto [expr {[dict get $total $net] * 1e15}]
        puts [format "%-6s %8.2f fF" $net $femto]
        if {$lowest eq {} || $femto < $lowest} {set lowest $femto}
        if {$highest eq {} || $femto > $highest} {set highest $femto}
    }
}
puts [format "spread %.2f fF (%.2f to %.2f)" [expr {$highest - $lowest}] $lowest $highest]

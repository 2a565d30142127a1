#!/usr/bin/env tclsh
#==============================================================================
# stimulus.tcl  Code sequences for the whole-DAC benches
#==============================================================================
#
# Usage: tclsh scripts/stimulus.tcl ramp|sfdr_lf|sfdr_nyq|settle|linearity > FILE
#
# Writes PWL sources DS5..DS0 (data) and RSTS (active-low reset) for the
# bench clock, whose rising edges cross 50% at 1 ns + n * 2 ns. A code in
# slot n is captured at edge n and reaches the output after edge n + 1.

#------------------------------------------------------------------------------
# Timing
#------------------------------------------------------------------------------

set period    2e-9
set first     1e-9
set edge      50e-12
set setup     0.3e-9
set hold      0.5e-9
set reset_low {2.4e-9 30.4e-9}
set idle_code 0

proc edge_time {slot} {
    expr {$::first + $slot * $::period}
}

#------------------------------------------------------------------------------
# Sequences
#------------------------------------------------------------------------------

proc tone_code {k n} {
    expr {int(floor(31.5 + 31.5 * sin(2.0 * acos(-1.0) * $k * $n / 128.0) + 0.5))}
}

# Each entry is {slot code launch}, launch being the time of the data edge
# before or after the slot's capturing edge.
proc ramp_sequence {} {
    set start 24
    set sequence {}
    for {set code 0} {$code < 64} {incr code} {
        set slot [expr {$start + $code}]
        lappend sequence [list $slot $code [expr {[edge_time $slot] - $::setup}]]
    }

    # The way down launches each code at the hold limit after the edge before.
    for {set code 63} {$code >= 0} {incr code -1} {
        set slot [expr {$start + 127 - $code}]
        lappend sequence [list $slot $code [expr {[edge_time [expr {$slot - 1}]] + $::hold}]]
    }
    return $sequence
}

# Sixteen warm-up periods, then 128 measured ones that start at tone index 0.
proc tone_sequence {k} {
    set start 24
    set sequence {}
    for {set i 0} {$i < 145} {incr i} {
        set slot [expr {$start + $i}]
        set code [tone_code $k [expr {($i - 16) % 128}]]
        lappend sequence [list $slot $code [expr {[edge_time $slot] - $::setup}]]
    }
    return $sequence
}

# Code 0 held for 40 periods, then 63 held for 50 periods (100 ns).
proc settle_sequence {} {
    set sequence {}
    foreach {slot code} {16 0 56 63} {
        lappend sequence [list $slot $code [expr {[edge_time $slot] - $::setup}]]
    }
    return $sequence
}

# Segment bits for the core without the register: code c is launched at the
# CLK falling edge before edge 1 + c and reaches the output after that edge.
proc segment_bits {code} {
    set bits {}
    foreach k {1 2 3 4 5 6 7} {
        lappend bits TS$k [expr {$code >= 8 * $k}]
    }
    foreach {name weight} {BS2 4 BS1 2 BS0 1} {
        lappend bits $name [expr {($code / $weight) % 2}]
    }
    return $bits
}

proc write_segment_sources {} {
    foreach {node unused} [segment_bits 0] {
        set points [list 0 0]
        set state 0
        for {set code 1} {$code < 64} {incr code} {
            set next [dict get [segment_bits $code] $node]
            if {$next != $state} {
                set launch [expr {[edge_time [expr {1 + $code}]] - $::period / 2}]
                lappend points $launch [level $state]
                lappend points [expr {$launch + $::edge}] [level $next]
                set state $next
            }
        }
        puts [pwl_source V$node $node $points]
    }
}

#------------------------------------------------------------------------------
# PWL writer
#------------------------------------------------------------------------------

proc pwl_source {name node points} {
    set text "$name $node 0 PWL("
    set count 0
    foreach {time level} $points {
        if {$count && $count % 4 == 0} {
            append text "\n+ "
        } elseif {$count} {
            append text " "
        }
        append text [format "%.6gn %s" [expr {$time * 1e9}] $level]
        incr count
    }
    return "$text)"
}

proc level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

proc write_sources {sequence} {
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set state [expr {($::idle_code >> $bit) & 1}]
        set points [list 0 [level $state]]
        foreach entry $sequence {
            lassign $entry slot code launch
            set next [expr {($code >> $bit) & 1}]
            if {$next != $state} {
                lappend points $launch [level $state]
                lappend points [expr {$launch + $::edge}] [level $next]
                set state $next
            }
        }
        puts [pwl_source VD$bit DS$bit $points]
    }

    # The reset is a pulse after time zero, because a level held from zero
    # reaches the logic only at its first event.
    lassign $::reset_low fall rise
    puts [pwl_source VRST RSTS [list 0 {{vdd}} $fall {{vdd}} [expr {$fall + $::edge}] 0 \
        $rise 0 [expr {$rise + $::edge}] {{vdd}}]]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    linearity {
        puts "* Generated by scripts/stimulus.tcl linearity; do not edit"
        write_segment_sources
        exit 0
    }
    ramp     {set sequence [ramp_sequence]}
    sfdr_lf  {set sequence [tone_sequence 5]}
    sfdr_nyq {set sequence [tone_sequence 61]}
    settle   {set sequence [settle_sequence]}
    default {
        puts stderr "usage: stimulus.tcl ramp|sfdr_lf|sfdr_nyq|settle|linearity"
        exit 1
    }
}
puts "* Generated by scripts/stimulus.tcl [lindex $argv 0]; do not edit"
write_sources $sequence

#!/usr/bin/env tclsh
#==============================================================================
# stimulus.tcl  Code sequences for the whole-DAC benches
#==============================================================================
#
# Usage: tclsh scripts/stimulus.tcl [-codes] SEQUENCE > FILE
#        SEQUENCE is ramp, sfdr_lf, sfdr_nyq, settle or tone K PERIODS
#
# Writes PWL sources DS5..DS0 (data) and RSTS (active-low reset) for the
# bench clock, whose rising edges cross 50% at 1 ns + n * 2 ns. A code in
# slot n is captured at edge n and reaches the output after edge n + 1.
# With -codes it writes each code and its launch time in seconds instead,
# for the model's testbench.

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
    set start 18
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

# The tone starts at the first edge out of reset with its last four codes as
# warm-up, so the 128 measured periods that follow start at tone index 0 in
# periodic steady state.
proc tone_sequence {k {periods 128}} {
    set start 15
    set warmup 4
    set sequence {}
    for {set i 0} {$i < $warmup + $periods} {incr i} {
        set slot [expr {$start + $i}]
        set code [tone_code $k [expr {($i - $warmup) % 128}]]
        lappend sequence [list $slot $code [expr {[edge_time $slot] - $::setup}]]
    }
    return $sequence
}

# Code 0 from reset, then 63 and 0 again, each held for 50 periods (100 ns).
proc settle_sequence {} {
    set sequence {}
    foreach {slot code} {19 63 69 0} {
        lappend sequence [list $slot $code [expr {[edge_time $slot] - $::setup}]]
    }
    return $sequence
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

proc write_codes {sequence} {
    foreach entry $sequence {
        lassign $entry slot code launch
        puts [format "%d %.6e" $code $launch]
    }
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc usage {} {
    puts stderr "usage: stimulus.tcl \[-codes\] ramp|sfdr_lf|sfdr_nyq|settle|tone K PERIODS"
    exit 1
}

set codes [expr {[lindex $argv 0] eq "-codes"}]
if {$codes} {
    set argv [lrange $argv 1 end]
}
switch -- [lindex $argv 0] {
    ramp     {set sequence [ramp_sequence]}
    sfdr_lf  {set sequence [tone_sequence 5]}
    sfdr_nyq {set sequence [tone_sequence 61]}
    settle   {set sequence [settle_sequence]}
    tone {
        lassign [lrange $argv 1 end] k periods
        if {[llength $argv] != 3 || ![string is integer -strict $k] || ![string is integer -strict $periods]
                || $k < 1 || $periods < 2 || 2 * $k > $periods} {
            usage
        }
        set sequence [tone_sequence $k $periods]
    }
    default usage
}
if {$codes} {
    write_codes $sequence
} else {
    puts "* Generated by scripts/stimulus.tcl [lindex $argv 0]; do not edit"
    write_sources $sequence
}

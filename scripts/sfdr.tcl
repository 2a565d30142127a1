#!/usr/bin/env tclsh
#==============================================================================
# sfdr.tcl  Box-averaged SFDR of a DAC output waveform
#==============================================================================
#
# Usage: tclsh scripts/sfdr.tcl -file WAVE -start T0 -period T -bin K
#                               [-periods 128] [-boxes 32]
#
# WAVE holds two columns, time and the differential output, as ngspice's
# wrdata writes them, with an optional header line. A relative WAVE is taken
# from $SIGNOFF_DIR when that is set.

proc fail {message} {
    puts stderr "sfdr: $message"
    exit 1
}

#------------------------------------------------------------------------------
# Arguments
#------------------------------------------------------------------------------

proc parse_arguments {argv} {
    array set options {-periods 128 -boxes 32}
    if {[llength $argv] % 2} {
        fail "arguments come in option and value pairs"
    }
    foreach {key value} $argv {
        if {$key ni {-file -start -period -bin -periods -boxes}} {
            fail "unknown option $key"
        }
        set options($key) $value
    }
    foreach key {-file -start -period -bin} {
        if {![info exists options($key)]} {
            fail "missing option $key"
        }
    }
    foreach key {-start -period} {
        if {![string is double -strict $options($key)]} {
            fail "$key is not a number: $options($key)"
        }
    }
    foreach key {-bin -periods -boxes} {
        if {![string is integer -strict $options($key)] || $options($key) < 1} {
            fail "$key is not a positive integer: $options($key)"
        }
    }
    if {$options(-period) <= 0} {
        fail "-period must be positive"
    }
    if {$options(-bin) > $options(-periods) / 2} {
        fail "bin $options(-bin) lies above the Nyquist bin [expr {$options(-periods) / 2}]"
    }
    return [array get options]
}

#------------------------------------------------------------------------------
# Waveform reader
#------------------------------------------------------------------------------

proc read_waveform {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {![file readable $path]} {
        fail "cannot read waveform file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set times {}
    set values {}
    set number 0
    set first 1
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            fail "$path line $number: expected two columns, found [llength $fields]"
        }
        lassign $fields time value
        set numeric [expr {[string is double -strict $time] && [string is double -strict $value]}]

        # Only the first line with text may be wrdata's header.
        if {!$numeric && $first} {
            set first 0
            continue
        }
        set first 0
        if {!$numeric} {
            fail "$path line $number: not a number: $line"
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            fail "$path line $number: time does not increase"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        fail "$path holds no waveform"
    }
    return [list $times $values]
}

#------------------------------------------------------------------------------
# Box averages
#------------------------------------------------------------------------------

# Integrates the piecewise-linear waveform over each box exactly, so that
# switching transients count by their area whatever their phase to the boxes.
proc box_averages {times values start width count} {
    set stop [expr {$start + $width * $count}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        fail [format "waveform spans %.4g to %.4g s, window needs %.4g to %.4g s" \
            [lindex $times 0] [lindex $times end] $start $stop]
    }

    set averages {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set box 0} {$box < $count} {incr box} {
        set left  [expr {$start + $width * $box}]
        set right [expr {$start + $width * ($box + 1)}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $left} {
            incr index
        }
        set area 0.0
        set segment $index
        while {$segment < $last} {
            set t0 [lindex $times $segment]
            set t1 [lindex $times [expr {$segment + 1}]]
            if {$t0 >= $right} {
                break
            }
            set v0 [lindex $values $segment]
            set v1 [lindex $values [expr {$segment + 1}]]
            set a [expr {max($t0, $left)}]
            set b [expr {min($t1, $right)}]
            if {$b > $a} {
                set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
                set va [expr {$v0 + $slope * ($a - $t0)}]
                set vb [expr {$v0 + $slope * ($b - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
            incr segment
        }
        lappend averages [expr {$area / $width}]
    }
    return $averages
}

#------------------------------------------------------------------------------
# Spectrum and SFDR
#------------------------------------------------------------------------------

proc bin_phasor {samples bin cosines sines} {
    set length [llength $samples]
    set real 0.0
    set imaginary 0.0
    set phase 0
    foreach sample $samples {
        set real      [expr {$real + $sample * [lindex $cosines $phase]}]
        set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
        set phase [expr {($phase + $bin) % $length}]
    }
    return [list [expr {2.0 * $real / $length}] [expr {2.0 * $imaginary / $length}]]
}

# Radix-2 transform, in the same sign and scale as bin_phasor. Long records
# (1024 periods of 32 boxes) take minutes bin by bin and seconds this way.
proc fft_phasors {samples cosines sines} {
    set length [llength $samples]
    set real $samples
    set imaginary [lrepeat $length 0.0]

    # Bit-reversed order
    set reversed 0
    for {set i 0} {$i < $length - 1} {incr i} {
        if {$i < $reversed} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $reversed]
            lset real $reversed $swap
        }
        set bit [expr {$length >> 1}]
        while {$reversed & $bit} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # Butterflies
    for {set span 1} {$span < $length} {set span [expr {2 * $span}]} {
        set stride [expr {$length / (2 * $span)}]
        for {set k 0} {$k < $span} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [expr {-[lindex $sines [expr {$k * $stride}]]}]
            for {set i $k} {$i < $length} {incr i [expr {2 * $span}]} {
                set j [expr {$i + $span}]
                set xr [lindex $real $j]
                set xi [lindex $imaginary $j]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imaginary $i]
                lset real $i [expr {$ur + $tr}]
                lset imaginary $i [expr {$ui + $ti}]
                lset real $j [expr {$ur - $tr}]
                lset imaginary $j [expr {$ui - $ti}]
            }
        }
    }

    set phasors {}
    foreach x $real y $imaginary {
        lappend phasors [list [expr {2.0 * $x / $length}] [expr {2.0 * $y / $length}]]
    }
    return $phasors
}

proc main {argv} {
    array set options [parse_arguments $argv]
    lassign [read_waveform $options(-file)] times values

    set periods $options(-periods)
    set boxes   $options(-boxes)
    set count   [expr {$periods * $boxes}]
    set width   [expr {$options(-period) / $boxes}]
    set samples [box_averages $times $values $options(-start) $width $count]

    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend cosines [expr {cos(2.0 * $pi * $i / $count)}]
        lappend sines   [expr {sin(2.0 * $pi * $i / $count)}]
    }

    # Bins 1 to periods/2 of the record are the first Nyquist zone of the
    # clock, because the record spans exactly that many clock periods.
    set tone $options(-bin)
    set spur_bin 0
    set spur 0.0
    set radix2 [expr {($count & ($count - 1)) == 0}]
    if {$radix2} {
        set phasors [fft_phasors $samples $cosines $sines]
    }
    for {set bin 1} {$bin <= $periods / 2} {incr bin} {
        if {$radix2} {
            lassign [lindex $phasors $bin] real imaginary
        } else {
            lassign [bin_phasor $samples $bin $cosines $sines] real imaginary
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$bin == $tone} {
            set fundamental $magnitude
            set tone_real $real
            set tone_imaginary $imaginary
        } elseif {$magnitude > $spur} {
            set spur $magnitude
            set spur_bin $bin
        }
    }
    if {$fundamental <= 0.0 || $spur <= 0.0} {
        fail "the spectrum is flat, so SFDR is undefined"
    }

    # The tone's phase against a sine that starts at the window, delayed by
    # half a clock period as a held sample is, gives the output's delay. A
    # sign flip of the output reads as polarity -1 instead of a delay.
    set expected [expr {-$pi / 2.0 - $pi * $tone / $periods + $pi * $tone / $count}]
    set lag [expr {$expected - atan2($tone_imaginary, $tone_real)}]
    set lag [expr {atan2(sin($lag), cos($lag))}]
    set polarity 1
    if {abs($lag) > $pi / 2.0} {
        set polarity -1
        set lag [expr {atan2(sin($lag + $pi), cos($lag + $pi))}]
    }
    set delay [expr {$lag * $periods * $options(-period) / (2.0 * $pi * $tone)}]

    puts [format "sfdr_dbc = %.3f" [expr {20.0 * log10($fundamental / $spur)}]]
    puts [format "fundamental_mv = %.4f" [expr {1e3 * $fundamental}]]
    puts [format "spur_bin = %d" $spur_bin]
    puts [format "polarity = %d" $polarity]
    puts [format "tone_delay_ps = %.2f" [expr {1e12 * $delay}]]
}

# The model bench sources this file for its waveform reader and box
# averages, so main runs only when the file is the script itself.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}

#!/usr/bin/env tclsh
#==============================================================================
# sfdr_test.tcl  Known-answer tests of the SFDR script
#==============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts sfdr.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests sfdr]
file mkdir $work

set pi      [expr {acos(-1.0)}]
set period  2e-9
set lsb     5e-3
source [file join $root tests harness.tcl]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc run_script {arguments} {
    set status [catch {exec tclsh $::script {*}$arguments 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $output $figures]
}

proc figure {figures name unused} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return x
}

proc write_wave {name points} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel "time v(ioutp,ioutn)"
    foreach {time value} $points {
        puts $channel [format "%.15e %.12e" $time $value]
    }
    close $channel
    return $path
}

proc tone_code {k n} {
    expr {int(floor(31.5 + 31.5 * sin(2.0 * $::pi * $k * $n / 128.0) + 0.5))}
}

# Held tone, one code per period, edges of the given width after the given
# delay. The record starts one period early so that the window is covered.
proc held_tone {k delay edge {periods 128}} {
    set points {}
    set previous [tone_code $k -1]
    for {set n -1} {$n <= $periods + 1} {incr n} {
        set code [tone_code $k [expr {$n % 128}]]
        set start [expr {($n + 1) * $::period + $delay}]
        lappend points $start [expr {(2 * $previous - 63) * $::lsb / 2.0}]
        lappend points [expr {$start + $edge}] [expr {(2 * $code - 63) * $::lsb / 2.0}]
        set previous $code
    }
    return $points
}

# Sum of sines on a 10 ps grid, plus triangular glitches of 40 ps base
# whose areas follow a sine sequence. Each term is {bin amplitude}; a glitch
# term of amplitude g stands for an average of g over its clock period.
# Times are kept in whole femtoseconds so that grid and glitch corners merge.
proc composed {sines glitch_bin glitch_amplitude delay} {
    set step 10000
    set span [expr {131 * 2000000}]
    set shift [expr {round($delay * 1e15)}]
    set times {}
    for {set time 0} {$time <= $span} {incr time $step} {
        lappend times $time
    }
    if {$glitch_amplitude != 0} {
        for {set n 0} {$n < 131} {incr n} {
            set base [expr {$n * 2000000 + $shift}]
            lappend times $base [expr {$base + 20000}] [expr {$base + 40000}]
        }
    }
    set times [lsort -integer -unique $times]

    set points {}
    foreach femtoseconds $times {
        set time [expr {$femtoseconds * 1e-15}]
        set value 0.0
        foreach term $sines {
            lassign $term bin amplitude
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $bin * ($time - $::period) / (128 * $::period))}]
        }
        if {$glitch_amplitude != 0} {
            set n [expr {($femtoseconds - $shift) / 2000000}]
            set offset [expr {$femtoseconds - $shift - $n * 2000000}]
            if {$offset > 0 && $offset < 40000} {
                set area [expr {$glitch_amplitude * $::period * sin(2.0 * $::pi * $glitch_bin * ($n - 1) / 128.0)}]
                set height [expr {$area / 20e-12}]
                set value [expr {$value + $height * (1.0 - abs($offset - 20000) / 20000.0)}]
            }
        }
        lappend points $time $value
    }
    return $points
}

proc window {path k} {
    list -file $path -start $::period -period $::period -bin $k
}

#------------------------------------------------------------------------------
# Ideal held tones
#------------------------------------------------------------------------------

# Known answers of the 6-bit held test tone (Khavo datasheet, section on
# measurement definitions): 47.1 dBc at bin 5 with its largest spur on bin 29,
# and 43.2 dBc at bin 61 with its largest spur on bin 21.
foreach {k sfdr spur} {5 47.1 29 61 43.2 21} {
    set path [write_wave held_$k.txt [held_tone $k 0.0 1e-12]]
    lassign [run_script [window $path $k]] status output figures
    check "held tone bin $k reads $sfdr dBc" \
        [expr {$status == 0 && [near [figure $figures sfdr_dbc x] $sfdr 0.05]}] $output
    check "held tone bin $k spur on bin $spur" \
        [expr {[figure $figures spur_bin x] == $spur}] $output
}

# The held tone's fundamental at bin 5 is 157.64 mV: the codes' own
# amplitude of 31.53 LSB, times 5 mV, less the hold's sinc loss.
set expected 157.64
set path [write_wave held_5.txt [held_tone 5 0.0 1e-12]]
lassign [run_script [window $path 5]] status output figures
check "held tone amplitude" [near [figure $figures fundamental_mv x] $expected 0.5] $output

#------------------------------------------------------------------------------
# Amplitude and sign
#------------------------------------------------------------------------------

set doubled {}
set inverted {}
foreach {time value} [held_tone 5 0.0 1e-12] {
    lappend doubled $time [expr {2.0 * $value}]
    lappend inverted $time [expr {-$value}]
}
lassign [run_script [window [write_wave doubled.txt $doubled] 5]] status output figures
check "doubled amplitude reads double" \
    [near [figure $figures fundamental_mv x] [expr {2.0 * $expected}] 1.0] $output
check "doubled amplitude keeps SFDR" [near [figure $figures sfdr_dbc x] 47.1 0.05] $output
lassign [run_script [window $path 5]] status output figures
check "held tone reads polarity +1 and no delay" \
    [expr {[figure $figures polarity x] == 1 && [near [figure $figures tone_delay_ps x] 0.0 1.0]}] $output
lassign [run_script [window [write_wave inverted.txt $inverted] 5]] status output figures
check "inverted output reads polarity -1" \
    [expr {[figure $figures polarity x] == -1 && [near [figure $figures tone_delay_ps x] 0.0 1.0]}] $output

# Edges 150 ps late at bin 61 must read as 150 ps of delay, not as a change
# of amplitude or sign.
set path [write_wave late.txt [held_tone 61 150e-12 20e-12]]
lassign [run_script [window $path 61]] status output figures
check "late edges read as delay" \
    [expr {[figure $figures polarity x] == 1 && [near [figure $figures tone_delay_ps x] 160.0 2.0] \
        && [near [figure $figures sfdr_dbc x] 43.22 0.05]}] $output

#------------------------------------------------------------------------------
# Worst spur in both orders
#------------------------------------------------------------------------------

set amplitude 0.1575
set high [expr {$amplitude * pow(10, -40 / 20.0)}]
set low  [expr {$amplitude * pow(10, -43 / 20.0)}]
foreach {first second larger} [list $high $low 21 $low $high 29] {
    set path [write_wave spurs_$larger.txt [composed [list [list 5 $amplitude] [list 21 $first] [list 29 $second]] 0 0 0]]
    lassign [run_script [window $path 5]] status output figures
    check "larger spur on bin $larger is the one read" \
        [expr {[figure $figures spur_bin x] == $larger && [near [figure $figures sfdr_dbc x] 40.0 0.02]}] $output
}

#------------------------------------------------------------------------------
# Edge-phase sweep
#------------------------------------------------------------------------------

# Glitches of 40 ps whose areas carry a -40 dBc tone on bin 21 are moved
# across one box. A point-sampled DFT reads them by phase; box averages read
# their area, so every phase must give 40 dBc.
foreach delay {0 8e-12 16e-12 24e-12 31e-12 39e-12 47e-12 55e-12} {
    set path [write_wave phase.txt [composed [list [list 61 $amplitude]] 21 $high $delay]]
    lassign [run_script [window $path 61]] status output figures
    check "glitch spur at edge delay $delay" \
        [expr {[figure $figures spur_bin x] == 21 && [near [figure $figures sfdr_dbc x] 40.0 0.05]}] $output
}

# Twice the glitch area must read 6 dB worse.
set path [write_wave phase_double.txt [composed [list [list 61 $amplitude]] 21 [expr {2 * $high}] 24e-12]]
lassign [run_script [window $path 61]] status output figures
check "doubled glitch reads 34 dBc" [near [figure $figures sfdr_dbc x] 33.98 0.05] $output

#------------------------------------------------------------------------------
# Record lengths
#------------------------------------------------------------------------------

# 128 periods of 24 boxes make 3072 samples, which the script transforms bin
# by bin instead of by the radix-2 transform. Both must give the held tone's
# known answer.
set path [file join $work held_61.txt]
lassign [run_script [window $path 61]] status output figures
set nyquist_mv [figure $figures fundamental_mv x]
lassign [run_script [concat [window $path 61] -boxes 24]] status output figures
check "held tone bin 61 bin by bin" \
    [expr {$status == 0 && [near [figure $figures sfdr_dbc x] 43.22 0.05] \
        && [figure $figures spur_bin x] == 21}] $output

# A record of 1024 periods puts the tone at k/128 fs on bin 8 k, and the
# held tone repeats every 128 periods, so its spurs move to bin 8 times
# theirs and its SFDR stays.
set path [write_wave held_long.txt [held_tone 61 0.0 1e-12 1024]]
lassign [run_script [concat [window $path 488] -periods 1024]] status output figures
check "1024-period held tone reads 43.2 dBc on bin 168" \
    [expr {$status == 0 && [near [figure $figures sfdr_dbc x] 43.22 0.05] \
        && [figure $figures spur_bin x] == 168 \
        && [near [figure $figures fundamental_mv x] $nyquist_mv 0.01]}] $output
lassign [run_script [concat [window $path 61] -periods 1024]] status output figures
check "1024-period held tone off its bin reads no tone" \
    [expr {$status != 0 || [figure $figures sfdr_dbc x] < 0}] $output

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

proc must_fail {name arguments pattern} {
    lassign [run_script $arguments] status output figures
    check "$name fails" [expr {$status != 0 && [regexp -nocase $pattern $output] \
        && ![dict exists $figures sfdr_dbc]}] $output
}

set good [file join $work held_5.txt]
must_fail "missing file"      [window [file join $work absent.txt] 5] {cannot read}
must_fail "empty file"        [window [file join $cases sfdr_empty.txt] 5] {no waveform}
must_fail "garbled line"      [window [file join $cases sfdr_garbled.txt] 5] {not a number}
must_fail "three columns"     [window [file join $cases sfdr_columns.txt] 5] {two columns}
must_fail "time reversed"     [window [file join $cases sfdr_reversed.txt] 5] {does not increase}
must_fail "single point"      [window [file join $cases sfdr_single.txt] 5] {no waveform}
must_fail "window past end"   [list -file $good -start 10e-9 -period $period -bin 5] {window needs}
must_fail "missing option"    [list -file $good -period $period -bin 5] {missing option -start}
must_fail "bin above Nyquist" [list -file $good -start $period -period $period -bin 65] {Nyquist}
must_fail "bad number"        [list -file $good -start 2n -period $period -bin 5] {not a number}

finish sfdr

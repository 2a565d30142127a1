#!/usr/bin/env tclsh
#==============================================================================
# model_test.tcl  Known-answer tests of the DAC model
#==============================================================================

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work  [file join $root build tests model]
file mkdir $work

set period 2e-9
source [file join $root tests harness.tcl]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

set image [file join $work model.vvp]
exec iverilog -g2012 -o $image [file join $root model khavo_dac_model.sv] \
    [file join $root rtl khavo_decoder.sv] [file join $root benches khavo_model_tb.sv]

# Codes from slot 18 on, each launched 0.3 ns before its capturing edge
proc write_codes {name codes} {
    set path [file join $::work $name.codes]
    set channel [open $path w]
    set slot 18
    foreach code $codes {
        puts $channel [format "%d %.6e" $code [expr {1e-9 + $::period * $slot - 0.3e-9}]]
        incr slot
    }
    close $channel
    return $path
}

proc write_params {name text} {
    set path [file join $::work $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Returns {status output times values}
proc run_model {name codes {params {}}} {
    set wave [file join $::work $name.txt]
    file delete $wave
    set arguments [list +codes=[write_codes $name $codes] +stop=[expr {1e-9 + $::period * (20 + [llength $codes])}] +wave=$wave]
    if {$params ne {}} {
        lappend arguments +params=$params
    }
    set status [catch {exec vvp -n $::image {*}$arguments 2>@1} output]
    set times {}
    set values {}
    if {[file exists $wave]} {
        set channel [open $wave r]
        while {[gets $channel line] >= 0} {
            lassign $line time value
            lappend times $time
            lappend values $value
        }
        close $channel
    }
    return [list $status $output $times $values]
}

# Value at a time, from the piecewise-linear waveform
proc sample {times values time} {
    set index 0
    while {$index < [llength $times] - 1 && [lindex $times [expr {$index + 1}]] <= $time} {
        incr index
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

proc area {times values start stop} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $start || $t0 >= $stop} continue
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set total [expr {$total + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $total
}

proc edge {n} {
    expr {1e-9 + $::period * $n}
}

#------------------------------------------------------------------------------
# Ideal levels, latency and polarity
#------------------------------------------------------------------------------

# With the ideal defaults code c reads 2.5 mV (2 c - 63): 100 uA cells into
# 25 ohm per side. The code in slot n is captured at edge n and shows after
# edge n + 1, so it holds just before edge n + 2 and not yet 0.3 ns after
# edge n + 1.
set codes {0 63 32 31 1 62 17 46}
lassign [run_model ideal $codes] status output times values
check "ideal run ends cleanly" [expr {$status == 0}] $output
set worst 0.0
set early_ok 1
foreach code $codes previous [concat 0 [lrange $codes 0 end-1]] slot {18 19 20 21 22 23 24 25} {
    set level [sample $times $values [expr {[edge [expr {$slot + 2}]] - 1e-12}]]
    set worst [expr {max($worst, abs($level - 2.5e-3 * (2 * $code - 63)))}]
    set early [sample $times $values [expr {[edge [expr {$slot + 1}]] + 0.3e-9}]]
    if {$slot > 18 && abs($early - 2.5e-3 * (2 * $previous - 63)) > 1e-9} {
        set early_ok 0
    }
}
check "ideal levels exact one period after capture" [expr {$worst < 1e-12}] "worst error $worst V"
check "no level moves before its edge" $early_ok "a level moved within 0.3 ns of edge n + 1"

# The default clock-to-output is 0.6 ns for the current step, and the 12.5 ps
# pole adds 8.7 ps to the 50% crossing.
set start [edge 20]
set mid [expr {(2.5e-3 * 63 + 2.5e-3 * -63) / 2.0}]
set crossing ""
foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
    if {$t0 >= $start && $v0 < $mid && $v1 >= $mid} {
        set crossing [expr {$t0 + ($mid - $v0) * ($t1 - $t0) / ($v1 - $v0) - $start}]
        break
    }
}
check "clock-to-output crossing 608.7 ps" [near $crossing 608.66e-12 0.5e-12] "crossing $crossing s"

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

# B2 at 500 uA instead of 400 uA puts 100 uA more into IOUTN at code 4 and
# into IOUTP at code 0, so code 4 reads -135 mV and code 0 -160 mV.
set params [write_params weight "weight_8_ua = 500\n"]
lassign [run_model weight {4 0} $params] status output times values
set level [sample $times $values [expr {[edge 20] - 1e-12}]]
check "weight of B2 moves code 4 to -135 mV" [near $level -0.135 1e-12] "level $level V"
set level [sample $times $values [expr {[edge 21] - 1e-12}]]
check "weight of B2 moves code 0 to -160 mV" [near $level -0.160 1e-12] "level $level V"

# A 10 fC turn-on glitch on T7 adds 25 ohm times 10 fC of differential area.
set clean [run_model clean {48 56 48}]
set params [write_params glitch "glitch_on_7_fc = 10\n"]
set glitched [run_model glitch {48 56 48} $params]
set start [edge 20]
set stop [edge 21]
set difference [expr {[area {*}[lrange $glitched 2 3] $start $stop] - [area {*}[lrange $clean 2 3] $start $stop]}]
check "turn-on glitch area 250 fVs" [near $difference 2.5e-13 2.5e-15] "area $difference V s"
set stop [edge 22]
set start [edge 21]
set difference [expr {[area {*}[lrange $glitched 2 3] $start $stop] - [area {*}[lrange $clean 2 3] $start $stop]}]
check "no glitch on turn-off" [near $difference 0.0 1e-16] "area $difference V s"

# A turn-off glitch counts in the step's direction too, so it lowers the
# output's area as T7 steers back to IOUTP.
set params [write_params glitch_off "glitch_off_7_fc = 10\n"]
set glitched [run_model glitch_off {48 56 48} $params]
set difference [expr {[area {*}[lrange $glitched 2 3] $start $stop] - [area {*}[lrange $clean 2 3] $start $stop]}]
check "turn-off glitch area -250 fVs" [near $difference -2.5e-13 2.5e-15] "area $difference V s"

# T1 turning on 100 ps late loses 100 ps of its 40 mV step.
set params [write_params late "delay_on_1_ps = 700\n"]
set late [run_model late {0 8 0} $params]
set clean [run_model clean_t1 {0 8 0}]
set start [edge 20]
set stop [edge 21]
set difference [expr {[area {*}[lrange $late 2 3] $start $stop] - [area {*}[lrange $clean 2 3] $start $stop]}]
check "late turn-on loses 4 pVs" [near $difference -4e-12 4e-14] "area $difference V s"

# The pole is read in ps: 50 ps moves the area of a step by 37.5 ps.
set params [write_params pole "tau_out_ps = 50\n"]
set slow [run_model pole {0 8 0} $params]
set difference [expr {[area {*}[lrange $slow 2 3] $start $stop] - [area {*}[lrange $clean 2 3] $start $stop]}]
check "pole of 50 ps delays the step's area by 37.5 ps" [near $difference -1.5e-12 2e-14] "area $difference V s"

#------------------------------------------------------------------------------
# Bad parameter files
#------------------------------------------------------------------------------

proc must_fail {name params pattern} {
    lassign [run_model bad {0 63} $params] status output
    check "$name fails" [expr {$status != 0 && [regexp -nocase $pattern $output]}] $output
}

must_fail "missing parameter file" [file join $work absent.params] {cannot read}
must_fail "unknown parameter"      [file join $cases model_unknown.params] {unknown parameter weight_11_ua}
must_fail "name without unit"      [file join $cases model_no_unit.params] {unknown parameter weight_3}
must_fail "garbled line"           [file join $cases model_garbled.params] {expected name = value}
must_fail "negative delay"         [file join $cases model_negative.params] {negative delay}

finish model

#!/usr/bin/env tclsh
#==============================================================================
# model.tcl  Model parameters from block simulations, model SFDR and latency
#==============================================================================

# The waveform reader and box averages of the SFDR script
source [file join [pwd] scripts sfdr.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run the bench through signoff"
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

set root   [pwd]
set run    $::env(SIGNOFF_DIR)
set period 2e-9

#------------------------------------------------------------------------------
# Block simulations
#------------------------------------------------------------------------------

# The corner's header and the cells' netlist go right after the title line.
proc write_deck {name} {
    set channel [open [file join $::root benches $name.sp] r]
    set text [read $channel]
    close $channel

    set newline [string first "\n" $text]
    set title [string range $text 0 $newline]
    set body [string range $text [expr {$newline + 1}] end]
    set body [string map [list {$ROOT} $::root {$PDK_ROOT} $::env(PDK_ROOT)] $body]

    set path [file join $::run $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $title
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts -nonewline $channel $body
    close $channel
    return $path
}

# Runs one deck and returns the figures it echoed, name to value.
proc simulate {name} {
    set deck [write_deck $name]
    set log [file join $::run $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice failed on $name (see $log): $message"
    }
    set channel [open $log r]
    set lines [split [read $channel] "\n"]
    close $channel

    set figures [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            fail "$name: ngspice reported: $line"
        }
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                fail "$name: $key is not a number: $value"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc value {figures key} {
    if {![dict exists $figures $key]} {
        fail "the block simulation printed no $key"
    }
    dict get $figures $key
}

set static [simulate model_static]
set switch [simulate model_switch]

#------------------------------------------------------------------------------
# Load line, output conductance and currents
#------------------------------------------------------------------------------

# Cells per segment: T1..T7, B2, B1, B0
set cells {0 8 8 8 8 8 8 8 4 2 1}
set total 63

foreach point {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
    foreach side {p n} {
        set v($point,$side) [value $static point${point}_v$side]
        set i($point,$side) [value $static point${point}_i$side]
    }
}

# Point 0 is code 0, 11 is code 63, and 12 and 13 are the full sides with
# a 1 kohm far end.
set r_n [expr {($v(0,n) - $v(11,n)) / ($i(11,n) - $i(0,n))}]
set r_p [expr {($v(11,p) - $v(0,p)) / ($i(0,p) - $i(11,p))}]
set r_load [expr {($r_n + $r_p) / 2.0}]
set vdd [expr {($v(11,n) + $r_n * $i(11,n) + $v(0,p) + $r_p * $i(0,p)) / 2.0}]
set v_ref [expr {($v(0,n) + $v(11,n) + $v(0,p) + $v(11,p)) / 4.0}]

set g_n [expr {($i(12,n) - $i(11,n)) / ($v(12,n) - $v(11,n))}]
set g_p [expr {($i(13,p) - $i(0,p)) / ($v(13,p) - $v(0,p))}]
set gout [expr {($g_n + $g_p) / (2.0 * $total)}]

set idle_n $i(0,n)
set idle_p $i(11,p)

# Each weight is the current that segment k alone adds to IOUTN and takes
# from IOUTP, less what the cell conductance moves at the side's voltage.
for {set k 1} {$k <= 10} {incr k} {
    set count [lindex $cells $k]
    set from_n [expr {$i($k,n) - $idle_n - $gout * $count * ($v($k,n) - $v_ref)}]
    set from_p [expr {$i(0,p) - $i($k,p) - $gout * $count * ($v(0,p) - $v_ref) \
        - $gout * ($total - $count) * ($v(0,p) - $v($k,p))}]
    set weight($k) [expr {($from_n + $from_p) / 2.0}]
}

#------------------------------------------------------------------------------
# Output pole
#------------------------------------------------------------------------------

# The impedance at low frequency is the load line's slope.
set corner [value $static corner_hz]
if {$corner <= 0} {
    fail "the output impedance has no -3 dB point"
}
if {abs([value $static low_ohm] / $r_load - 1.0) > 0.01} {
    fail "output impedance [value $static low_ohm] ohm disagrees with the load line's $r_load ohm"
}
set pi [expr {acos(-1.0)}]
set tau [expr {1.0 / (2.0 * $pi * $corner)}]

#------------------------------------------------------------------------------
# Delays and glitch charges
#------------------------------------------------------------------------------

# Every edge adds the area of the clock's own feedthrough, whatever the
# code, so the area of the quiet edge 15 is taken from each toggle's.
proc level {figures key} {
    set level [value $figures $key]
    if {abs($level) >= 1.0} {
        fail "measure $key failed"
    }
    return $level
}

set clock_area [expr {[value $switch edge15_area] - [level $switch edge15_before] * $period}]

# Segment k toggles at edges 14 + 2 k and 15 + 2 k. Segments 1 to 4 are on
# at code 32, so their first toggle turns them off.
for {set k 1} {$k <= 10} {incr k} {
    foreach edge_number [list [expr {14 + 2 * $k}] [expr {15 + 2 * $k}]] {
        set edge [expr {1e-9 + $period * $edge_number}]
        set before [level $switch edge${edge_number}_before]
        set after [level $switch edge${edge_number}_after]
        set crossing [value $switch edge${edge_number}_crossing]
        set area [value $switch edge${edge_number}_area]
        if {abs($area) > 1e-6} {
            fail "area measure of edge $edge_number failed"
        }
        if {$crossing <= $edge - 0.3e-9} {
            fail "segment $k has no crossing after edge $edge_number"
        }

        set turning_on [expr {($edge_number % 2 == 0) == ($k > 4)}]
        set direction [expr {$turning_on ? "on" : "off"}]
        set step [expr {$after - $before}]
        if {abs($step) < 1e-3} {
            fail "segment $k moves the output by only [format %.3g $step] V"
        }

        # The model's current step at the delay, through the pole, crosses
        # 50% tau ln 2 later, and its area deficit is delay plus tau. The
        # rest of the measured area is the glitch, counted in the step's own
        # direction.
        set delay [expr {$crossing - $edge - $tau * log(2.0)}]
        set area_delay [expr {($after * $period - ($area - $clock_area)) / $step}]
        set delays($direction,$k) $delay
        set glitches($direction,$k) [expr {($delay + $tau - $area_delay) * abs($step) / $r_load}]
    }
}

#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

set parameters [list \
    vdd_v              [format %.6f $vdd] \
    r_load_ohm         [format %.5f $r_load] \
    tau_out_ps         [format %.4f [expr {1e12 * $tau}]] \
    v_ref_v            [format %.6f $v_ref] \
    gout_cell_ua_per_v [format %.6g [expr {1e6 * $gout}]] \
    idle_p_ua          [format %.5f [expr {1e6 * $idle_p}]] \
    idle_n_ua          [format %.5f [expr {1e6 * $idle_n}]]]
for {set k 1} {$k <= 10} {incr k} {
    lappend parameters weight_${k}_ua [format %.5f [expr {1e6 * $weight($k)}]]
}
foreach direction {on off} {
    for {set k 1} {$k <= 10} {incr k} {
        lappend parameters delay_${direction}_${k}_ps [format %.3f [expr {1e12 * $delays($direction,$k)}]]
    }
}
foreach direction {on off} {
    for {set k 1} {$k <= 10} {incr k} {
        lappend parameters glitch_${direction}_${k}_fc [format %.5f [expr {1e15 * $glitches($direction,$k)}]]
    }
}

set params_path [file join $run model.params]
set channel [open $params_path w]
foreach {name number} $parameters {
    puts $channel [format "%-20s = %s" $name $number]
}
close $channel

#------------------------------------------------------------------------------
# Model runs
#------------------------------------------------------------------------------

set image [file join $run model.vvp]
if {[catch {exec iverilog -g2012 -o $image \
        [file join $root model khavo_dac_model.sv] \
        [file join $root rtl khavo_decoder.sv] \
        [file join $root benches khavo_model_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}

# Writes a code sequence from the stimulus script, runs the model on it,
# and returns the waveform file.
proc run_model {name stop sequence} {
    set codes [file join $::run $name.codes]
    set wave [file join $::run $name.txt]
    if {[catch {exec tclsh [file join $::root scripts stimulus.tcl] -codes {*}$sequence > $codes} message]} {
        fail "stimulus.tcl failed: $message"
    }
    file delete $wave
    if {[catch {exec vvp -n $::image +params=$::params_path +codes=$codes +stop=$stop \
            +wave=$wave > [file join $::run $name.log] 2>@1} message]} {
        fail "the model failed on $name (see $name.log): $message"
    }
    return $wave
}

#------------------------------------------------------------------------------
# Tone at 61/128 fs
#------------------------------------------------------------------------------

set tone [run_model model_tone 298e-9 sfdr_nyq]
if {[catch {exec tclsh [file join $root scripts sfdr.tcl] -file $tone \
        -start 41e-9 -period $period -bin 61 2>@1} output]} {
    fail "sfdr.tcl failed: $output"
}
set spectrum [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> key number]} {
        dict set spectrum $key $number
    }
}
foreach key {sfdr_dbc fundamental_mv spur_bin polarity tone_delay_ps} {
    if {![dict exists $spectrum $key]} {
        fail "sfdr.tcl printed no $key"
    }
}

#------------------------------------------------------------------------------
# Ramp: latency and polarity
#------------------------------------------------------------------------------

# Slot 18 + i carries ramp step i, codes 0 to 63 and back. Each latency of
# 0, 1 or 2 periods is scored by its code error against the endpoint line.
# The windows are the 0.2 ns boxes before each edge 19 to 148, so one pass
# of 0.2 ns boxes from edge 19 serves them all.
lassign [read_waveform [run_model model_ramp 300e-9 ramp]] times values
set window 0.2e-9
set per_period [expr {round($period / $window)}]
set boxes [box_averages $times $values [expr {1e-9 + $period * 19 - $window}] $window \
    [expr {129 * $per_period + 1}]]
set best {}
for {set latency 0} {$latency < 3} {incr latency} {
    set levels {}
    for {set step 0} {$step < 128} {incr step} {
        lappend levels [lindex $boxes [expr {($step + $latency) * $per_period}]]
    }
    set up [lrange $levels 0 63]
    set down [lreverse [lrange $levels 64 127]]
    set lsb_up [expr {([lindex $up 63] - [lindex $up 0]) / 63.0}]
    set lsb_down [expr {([lindex $down 63] - [lindex $down 0]) / 63.0}]
    set error 1e9
    if {$lsb_up != 0 && $lsb_down != 0} {
        set error 0.0
        for {set code 0} {$code < 64} {incr code} {
            set error [expr {max($error, \
                abs(([lindex $up $code] - [lindex $up 0]) / $lsb_up - $code), \
                abs(([lindex $down $code] - [lindex $down 0]) / $lsb_down - $code))}]
        }
    }
    if {$best eq "" || $error < [lindex $best 1]} {
        set fullscale [expr {abs([lindex $up 63] - [lindex $up 0]) / 2.0}]
        set best [list $latency $error [expr {$lsb_up > 0 ? 1 : -1}] $fullscale]
    }
}
lassign $best latency code_error polarity fullscale

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

foreach {name number} $parameters {
    puts "$name = $number"
}
puts "sfdr_dbc = [dict get $spectrum sfdr_dbc]"
puts "fundamental_mv = [dict get $spectrum fundamental_mv]"
puts "spur_bin = [dict get $spectrum spur_bin]"
puts "tone_polarity = [dict get $spectrum polarity]"
puts "tone_delay_ps = [dict get $spectrum tone_delay_ps]"
puts "latency_cycles = $latency"
puts "polarity = $polarity"
puts [format "code_error_lsb = %.4f" $code_error]
puts [format "fullscale_mv = %.3f" [expr {1e3 * $fullscale}]]

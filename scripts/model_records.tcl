#!/usr/bin/env tclsh
#==============================================================================
# model_records.tcl  Model SFDR over the first Nyquist zone
#==============================================================================
#
# Usage: tclsh scripts/model_records.tcl [-jobs 2] [-periods 1024]
#        tclsh scripts/model_records.tcl -tone PARAMS K PERIODS
#
# Runs the model bench at each corner and for the 20 mismatch samples at tt,
# then the model on every tone k/128 fs, k = 1 to 63, with each set of
# parameters. Writes build/model_records/records.csv and summary.csv. -jobs
# sets the cores of each signoff sim and the tones run side by side.

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

set self    [file normalize [info script]]
set root    [file dirname [file dirname $self]]
set work    [file join $root build model_records]
set image   [file join $work model.vvp]
set period  2e-9
set corners {tt ss_cold ff_hot}
set samples 20

#------------------------------------------------------------------------------
# One tone
#------------------------------------------------------------------------------

# Prints one CSV row: k, SFDR, spur bin and fundamental. The window starts
# at the output of tone index 0 (edge 20), as in the whole-DAC benches.
proc run_tone {params k periods} {
    set name [file rootname [file tail $params]]_$k
    set codes [file join $::work tones $name.codes]
    set wave [file join $::work tones $name.txt]
    file mkdir [file dirname $codes]
    exec tclsh [file join $::root scripts stimulus.tcl] -codes tone $k $periods > $codes
    set stop [expr {41e-9 + ($periods + 1) * $::period}]
    exec vvp -n $::image +params=$params +codes=$codes +stop=$stop +wave=$wave > $wave.log 2>@1
    set output [exec tclsh [file join $::root scripts sfdr.tcl] -file $wave -start 41e-9 \
        -period $::period -bin [expr {$k * $periods / 128}] -periods $periods 2>@1]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {sfdr_dbc spur_bin fundamental_mv} {
        if {![dict exists $figures $key]} {
            fail "sfdr.tcl printed no $key for tone $k: $output"
        }
    }
    file delete $codes $wave $wave.log
    puts [join [list $k [dict get $figures sfdr_dbc] [dict get $figures spur_bin] \
        [dict get $figures fundamental_mv]] ,]
}

if {[lindex $argv 0] eq "-tone"} {
    lassign [lrange $argv 1 end] params k periods
    run_tone $params $k $periods
    exit 0
}

#------------------------------------------------------------------------------
# Arguments
#------------------------------------------------------------------------------

array set options {-jobs 2 -periods 1024}
if {[llength $argv] % 2} {
    fail "arguments come in option and value pairs"
}
foreach {key value} $argv {
    if {$key ni {-jobs -periods} || ![string is integer -strict $value] || $value < 1} {
        fail "bad option $key $value"
    }
    set options($key) $value
}
if {$options(-periods) % 128} {
    fail "-periods must be a multiple of 128"
}

#------------------------------------------------------------------------------
# Parameters from the model bench
#------------------------------------------------------------------------------

# Each signoff sim empties its own folder, so every set keeps its own. The
# sampled run also holds the nominal tt run, and its samples use the seeds
# of the linearity bench's samples.
# A run whose model misses its row still leaves its parameters, so a failed
# signoff sim is reported and its runs are looked for one by one.
proc bench {label arguments} {
    set out [file join $::work sim $label]
    puts "model_records: signoff sim model $arguments"
    if {[catch {exec signoff sim signoff/khavo.toml model {*}$arguments -j $::options(-jobs) \
            --out $out > [file join $::work sim $label.log] 2>@1} message]} {
        puts stderr "model_records: signoff sim for $label ended in failure (see sim/$label.log)"
    }
    return $out
}

proc keep {out run name} {
    set found [glob -nocomplain -directory $out -join spec model $run model.params]
    if {[llength $found] != 1} {
        puts stderr "model_records: no parameter file from run $run"
        lappend ::missing $name
        return
    }
    file copy -force [lindex $found 0] [file join $::work params $name.params]
    lappend ::sets $name
}

cd $root
file mkdir [file join $work sim] [file join $work params]
set sets {}
set missing {}
set out [bench tt [list --corner tt --samples $samples]]
keep $out tt tt
foreach corner [lrange $corners 1 end] {
    keep [bench $corner [list --corner $corner --samples 0]] $corner $corner
}
for {set sample 1} {$sample <= $samples} {incr sample} {
    keep $out tt_sample_$sample tt_sample_$sample
}

#------------------------------------------------------------------------------
# Tones
#------------------------------------------------------------------------------

if {[catch {exec iverilog -g2012 -o $image [file join $root model khavo_dac_model.sv] \
        [file join $root rtl khavo_decoder.sv] [file join $root benches khavo_model_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}

set queue {}
foreach set_name $sets {
    for {set k 1} {$k <= 63} {incr k} {
        lappend queue [list $set_name $k]
    }
}

set running 0
set results [dict create]
set failures 0

proc launch {} {
    global queue running options
    while {$running < $options(-jobs) && [llength $queue]} {
        lassign [lindex $queue 0] set_name k
        set queue [lrange $queue 1 end]
        set params [file join $::work params $set_name.params]
        set channel [open [list | tclsh $::self -tone $params $k $options(-periods) 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list check $channel $set_name $k]
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc check {channel set_name k} {
    append ::pending($channel) [read $channel]
    if {[eof $channel]} {
        finish $channel $set_name $k
    }
}

proc finish {channel set_name k} {
    global running results failures pending
    set line [string trim $pending($channel)]
    unset pending($channel)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message] || ![regexp {^\d+,[-0-9.]+,\d+,[-0-9.]+$} $line]} {
        dict set results $set_name $k [list $k failed "" ""]
        puts stderr "model_records: $set_name tone $k failed: $line $message"
        incr failures
    } else {
        dict set results $set_name $k [split $line ,]
    }
    incr running -1
    launch
}

set done 0
launch
vwait done

#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

set records [open [file join $work records.csv] w]
puts $records "set,k,sfdr_dbc,spur_bin,fundamental_mv"
set summary [open [file join $work summary.csv] w]
puts $summary "set,worst_sfdr_dbc,worst_k,sfdr_k61_dbc,failed_tones"
foreach set_name $sets {
    set worst ""
    set worst_k ""
    set failed 0
    for {set k 1} {$k <= 63} {incr k} {
        lassign [dict get $results $set_name $k] kk sfdr spur fundamental
        puts $records [join [list $set_name $k $sfdr $spur $fundamental] ,]
        if {$sfdr eq "failed"} {
            incr failed
        } elseif {$worst eq "" || $sfdr < $worst} {
            set worst $sfdr
            set worst_k $k
        }
    }
    set nyquist [lindex [dict get $results $set_name 61] 1]
    puts $summary [join [list $set_name $worst $worst_k $nyquist $failed] ,]
    puts [format "%-14s worst %s dBc at k = %s, k = 61 %s dBc, %d failed" \
        $set_name $worst $worst_k $nyquist $failed]
}
close $records

foreach name $missing {
    puts $summary "$name,,,,63"
    puts [format "%-14s no parameters, not run" $name]
}
close $summary

if {$failures || [llength $missing]} {
    fail "$failures tones failed, [llength $missing] parameter sets missing"
}

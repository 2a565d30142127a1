#!/usr/bin/env tclsh
#==============================================================================
# flow.tcl  Decoder through the stock flow, with its sign-off figures
#==============================================================================

set flow_folder [file normalize [file dirname [info script]]]

#------------------------------------------------------------------------------
# Report readers
#------------------------------------------------------------------------------

proc read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Worst slack of each corner in ns, from the lines "corner_slack CORNER CHECK
# VALUE" that corner_slack.tcl adds to the final log
proc corner_slacks {text corners} {
    set slacks [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^corner_slack\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> corner check value]} {
            if {$corner ni $corners || $check ni {setup hold}} {
                error "unexpected slack line '$line'"
            }
            set value [number $value "$check slack at $corner"]
            if {abs($value) >= 1e6} {
                error "no constrained $check path at corner $corner"
            }
            dict set slacks $corner $check $value
        }
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack for corner $corner"
            }
        }
    }
    return $slacks
}

proc worst {slacks check} {
    set result {}
    dict for {corner checks} $slacks {
        set value [dict get $checks $check]
        if {$result eq {} || $value < $result} {
            set result $value
        }
    }
    return $result
}

# Detailed routing writes one entry per marker, each opened by
# "violation type:". A clean route leaves the report empty.
proc route_violations {text} {
    return [regexp -all -line {^\s*violation type:} $text]
}

# The route log counts the nets that break the antenna rule, after each
# repair and once more at the end, and the last count stands. The antenna
# report itself is empty on a clean route, but it must be there.
proc antenna_violations {text} {
    set counts [regexp -all -inline -line {Found\s+(\d+)\s+net violations} $text]
    if {![llength $counts]} {
        error "no antenna count in the route log"
    }
    return [lindex $counts end]
}

# report_power, once for each corner under a "Corner: NAME" line, in the
# report's power section. Path reports above it name corners too. The Total
# row holds internal, switching, leakage and total power in W.
proc corner_power {text corner} {
    set section [string first "report_power\n" $text]
    if {$section < 0} {
        error "no power section in the final report"
    }
    set start [string first "Corner: $corner\n" $text $section]
    if {$start < 0} {
        error "no power report for corner $corner"
    }
    set rest [string range $text $start end]
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $rest -> internal switching leakage total]} {
        error "no Total row in the power report of corner $corner"
    }
    return [expr {1e3 * [number $total "power at $corner"]}]
}

proc design_area {text} {
    if {![regexp {Design area\s+(\S+)\s+um\^2\s+(\S+)%\s+utilization} $text -> area utilization]} {
        error "no design area in the final log"
    }
    return [number $area "design area"]
}

# Placed cells from report_cell_usage, without fill and tap cells
proc cell_count {text} {
    set start [string first "Cell type report:" $text]
    if {$start < 0} {
        error "no cell usage report in the final log"
    }
    set count 0
    foreach line [lrange [split [string range $text $start end] "\n"] 1 end] {
        if {![regexp {^\s+(\S.*?)\s+(\d+)\s+(\S+)\s*$} $line -> kind number area]} {
            error "unread cell usage line '$line'"
        }
        if {$kind eq "Total"} {
            return $count
        }
        if {$kind ni {"Fill cell" "Tap cell"}} {
            incr count $number
        }
    }
    error "no cell total in the final log"
}

# Every figure of one finished run, from its logs and reports
proc figures {logs reports} {
    set final [read_report [file join $logs 6_report.log]]
    set slacks [corner_slacks $final {slow fast}]
    set finish [read_report [file join $reports 6_finish.rpt]]
    set route [read_report [file join $reports 5_route_drc.rpt]]
    read_report [file join $reports drt_antennas.log]
    set antenna [read_report [file join $logs 5_2_route.log]]

    set result [dict create]
    dict for {corner checks} $slacks {
        dict for {check value} $checks {
            dict set result ${check}_slack_${corner}_ns $value
        }
    }
    dict set result setup_slack_ns [worst $slacks setup]
    dict set result hold_slack_ns [worst $slacks hold]
    dict set result route_violations [route_violations $route]
    dict set result antenna_violations [antenna_violations $antenna]
    dict set result violations [expr {[dict get $result route_violations] + [dict get $result antenna_violations]}]
    dict set result power_slow_mw [corner_power $finish slow]
    dict set result power_mw [corner_power $finish fast]
    dict set result cell_count [cell_count $final]
    dict set result area_um2 [design_area $final]
    return $result
}

#------------------------------------------------------------------------------
# Flow run
#------------------------------------------------------------------------------

proc run_flow {work} {
    global env flow_folder
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq {}} {
            puts stderr "decoder_flow: $name is not set"
            exit 1
        }
    }

    # Every run starts empty, so no stale report can be read.
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # make runs from the run folder, so nothing lands in the flow's own tree.
    cd $work
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $flow_folder config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $log}]} {
        puts stderr "decoder_flow: the flow failed, see $log"
        exit 1
    }

    set base [file join sky130hd khavo_decoder base]
    return [list [file join $work logs $base] [file join $work reports $base]]
}

proc main {} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        set work [file normalize [file join $::flow_folder .. build flow]]
    }
    lassign [run_flow $work] logs reports
    if {[catch {figures $logs $reports} values]} {
        puts stderr "decoder_flow: $values"
        exit 1
    }
    dict for {name value} $values {
        puts "$name = $value"
    }
    puts "power_mw: fast corner (ff_n40C_1v95), the larger of the two"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}

#!/usr/bin/env tclsh
#==============================================================================
# logic_bench_test.tcl  Tests of the logic bench runner
#==============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts logic_bench.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests logic_bench]
file mkdir $work

source [file join $root tests harness.tcl]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc run_bench {top {source logic_benches.sv}} {
    set status [catch {
        exec tclsh $::script -out $::work -top $top -figure count [file join $::cases $source] 2>@1
    } output]
    set values {}
    foreach line [split $output "\n"] {
        if {[regexp {^count = (\S+)$} $line -> value]} {lappend values $value}
    }
    return [list $status $values]
}

#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------

lassign [run_bench logic_known] status values
check "known answer runs" {$status == 0} "exit status $status"
check "figure passed on once" {$values eq {3}} "read $values"

#------------------------------------------------------------------------------
# Bad runs
#------------------------------------------------------------------------------

foreach {top name} {
    logic_silent   "missing figure fails"
    logic_twice    "repeated figure fails"
    logic_garbled  "garbled figure fails"
    logic_negative "negative count fails"
    logic_fatal    "fatal stop fails"
    logic_error    "error report fails"
} {
    lassign [run_bench $top] status
    check $name {$status != 0} "exit status $status"
}

lassign [run_bench logic_broken logic_broken.sv] status
check "compile error fails" {$status != 0} "exit status $status"

lassign [run_bench logic_known no_such_file.sv] status
check "missing source fails" {$status != 0} "exit status $status"

lassign [run_bench no_such_module] status
check "missing top fails" {$status != 0} "exit status $status"

finish logic_bench

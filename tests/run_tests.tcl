#!/usr/bin/env tclsh
# Measurement test runner

set tests_dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach test_file [lsort [glob -directory $tests_dir *.test]] {
    puts "running [file tail $test_file]"
    set totals ""
    set channel [open |[list [info nameofexecutable] $test_file 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts "  $line"
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $line -> total pass fail]} {
            set totals [list $pass $fail]
        }
    }
    set crashed [catch {close $channel}]

    # Count a file that stopped before its summary as one failure
    if {$totals eq ""} {
        puts "  [file tail $test_file] gave no summary"
        incr failed
        continue
    }
    lassign $totals pass fail
    incr passed $pass
    incr failed $fail
    if {$crashed && !$fail} {
        puts "  [file tail $test_file] exited with an error"
        incr failed
    }
}

puts "meas: $passed passed, $failed failed"
exit [expr {$failed > 0}]

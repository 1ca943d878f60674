#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# all.tcl  Run every test file in tests
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh. A file that stops before its summary,
# and every skipped test, counts as failed, because a check that cannot
# run must not pass.
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
             $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } else {
        puts "$name: no summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

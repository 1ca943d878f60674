#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bounce.tcl  Die VDD bounce after each clock edge
# ------------------------------------------------------------------
# Usage: tclsh bench/bounce.tcl FILE
# FILE is the bounce bench's wrdata output (wr_singlescale, wr_vecnames)
# with the columns v(clkk) v(vddk) v(clkc) v(vddc). The bounce is the
# largest deviation of die VDD from its mean over the clock cycle,
# within 10 ns after any clock edge of the last microsecond. The time of
# each netlist's largest deviation over the whole cycle is printed after
# the clock edge before it, so that a peak outside the window is seen.

source [file join [file dirname [info script]] waveform.tcl]

set window   1e-6
set after    10e-9

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
if {[llength $argv] != 1} {
    waveform::fail "usage: tclsh bench/bounce.tcl FILE"
}
set columns [waveform::read [lindex $argv 0]]
set time [dict get $columns time]
set start [expr {[lindex $time end] - $window}]
foreach {name clock supply} {kordo v(clkk) v(vddk) conventional v(clkc) v(vddc)} {
    set result($name) [waveform::bounce $time [waveform::column $columns $clock] \
                           [waveform::column $columns $supply] $start $after]
}
lassign $result(kordo) kordo - kordo_cycle kordo_peak
lassign $result(conventional) conventional - conventional_cycle conventional_peak
if {$conventional <= 0 || $conventional_cycle <= 0} {
    waveform::fail "the conventional netlist shows no bounce"
}
puts [format "bounce_mv = %.4f" [expr {$kordo * 1e3}]]
puts [format "bounce_cycle_mv = %.4f" [expr {$kordo_cycle * 1e3}]]
puts [format "bounce_conventional_mv = %.4f" [expr {$conventional * 1e3}]]
puts [format "bounce_conventional_cycle_mv = %.4f" [expr {$conventional_cycle * 1e3}]]
puts [format "peak_ns = %.3f" [expr {$kordo_peak * 1e9}]]
puts [format "peak_conventional_ns = %.3f" [expr {$conventional_peak * 1e9}]]
puts [format "ratio = %.4f" [expr {$kordo / $conventional}]]
puts [format "ratio_cycle = %.4f" [expr {$kordo_cycle / $conventional_cycle}]]

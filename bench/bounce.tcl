#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bounce.tcl  Die VDD bounce after each clock edge
# ------------------------------------------------------------------
# Usage: tclsh bench/bounce.tcl FILE
# FILE is the bounce bench's wrdata output (wr_singlescale, wr_vecnames)
# with the columns v(clkk) v(vddk) v(clkc) v(vddc). The bounce is the
# largest deviation of die VDD from its mean over the clock cycle,
# within 10 ns after any clock edge of the last microsecond.

source [file join [file dirname [info script]] waveform.tcl]

set window   1e-6
set after    10e-9

# ------------------------------------------------------------------
# Bounce of one netlist
# ------------------------------------------------------------------
# Returns {windowed whole-cycle} in volts. Each cycle runs from one
# rising clock edge to the next, and its mean is the time average of
# VDD over it.
proc bounce {time clock supply} {
    global window after
    set edges [waveform::edges $time $clock]
    set rising {}
    foreach {at direction} $edges {
        if {$direction > 0} { lappend rising $at }
    }
    set start [expr {[lindex $time end] - $window}]
    set worst 0.0
    set worst_cycle 0.0
    set cycles 0
    for {set i 0} {$i < [llength $rising] - 1} {incr i} {
        set begin [lindex $rising $i]
        set end [lindex $rising [expr {$i + 1}]]
        if {$begin < $start - 1e-12} continue
        incr cycles
        set mean [expr {[waveform::integral $time $supply $begin $end] / ($end - $begin)}]
        lassign [waveform::extremes $time $supply $begin $end] low high
        set worst_cycle [expr {max($worst_cycle, $high - $mean, $mean - $low)}]
        foreach {at direction} $edges {
            if {$at < $begin || $at >= $end} continue
            lassign [waveform::extremes $time $supply $at [expr {$at + $after}]] low high
            set worst [expr {max($worst, $high - $mean, $mean - $low)}]
        }
    }
    if {$cycles == 0} {
        waveform::fail "no whole clock cycle in the last microsecond"
    }
    return [list $worst $worst_cycle]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
if {[llength $argv] != 1} {
    waveform::fail "usage: tclsh bench/bounce.tcl FILE"
}
set columns [waveform::read [lindex $argv 0]]
set time [dict get $columns time]
foreach {name clock supply} {kordo v(clkk) v(vddk) conventional v(clkc) v(vddc)} {
    set result($name) [bounce $time [waveform::column $columns $clock] \
                           [waveform::column $columns $supply]]
}
lassign $result(kordo) kordo kordo_cycle
lassign $result(conventional) conventional conventional_cycle
if {$conventional <= 0} {
    waveform::fail "the conventional netlist shows no bounce"
}
puts [format "bounce_mv = %.4f" [expr {$kordo * 1e3}]]
puts [format "bounce_cycle_mv = %.4f" [expr {$kordo_cycle * 1e3}]]
puts [format "bounce_conventional_mv = %.4f" [expr {$conventional * 1e3}]]
puts [format "bounce_conventional_cycle_mv = %.4f" [expr {$conventional_cycle * 1e3}]]
puts [format "ratio = %.4f" [expr {$kordo / $conventional}]]

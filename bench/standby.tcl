#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# standby.tcl  VOUT recovery after EN rises
# ------------------------------------------------------------------
# Usage: tclsh bench/standby.tcl FILE
# FILE is the standby bench's wrdata output (wr_singlescale,
# wr_vecnames) with the columns v(clk) v(en) v(vout).

source [file join [file dirname [info script]] waveform.tcl]

# band and drift bound (V), cycles in each settling window
set band      0.010
set drift_max 0.001
set window    5

namespace eval standby {}

# Whole clock cycles, rising edge to rising edge, as a flat list of
# begin, end and the mean of the signal over the cycle.
proc standby::cycles {time clock signal} {
    set rising {}
    foreach {at direction} [waveform::edges $time $clock] {
        if {$direction > 0} { lappend rising $at }
    }
    set result {}
    foreach begin [lrange $rising 0 end-1] end [lrange $rising 1 end] {
        set mean [expr {[waveform::integral $time $signal $begin $end] / ($end - $begin)}]
        lappend result $begin $end $mean
    }
    return $result
}

# Time average over a run of whole cycles.
proc standby::mean {cycles} {
    set sum 0.0
    foreach {begin end mean} $cycles {
        set sum [expr {$sum + $mean * ($end - $begin)}]
    }
    expr {$sum / ([lindex $cycles end-1] - [lindex $cycles 0])}
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
if {[llength $argv] != 1} {
    waveform::fail "usage: tclsh bench/standby.tcl FILE"
}
set columns [waveform::read [lindex $argv 0]]
set time   [dict get $columns time]
set clock  [waveform::column $columns v(clk)]
set enable [waveform::column $columns v(en)]
set vout   [waveform::column $columns v(vout)]

# wake: the last EN rising edge, after EN has been low
set wake ""
set asleep 0
foreach {at direction} [waveform::edges $time $enable] {
    if {$direction < 0} {
        set asleep 1
        set wake ""
    } elseif {$asleep} {
        set wake $at
    }
}
if {$wake eq ""} { waveform::fail "EN does not fall and then rise" }

# The cycle in progress at the wake is the first one judged, so a
# wake that never leaves the band reads 0.
set after {}
foreach {begin end mean} [standby::cycles $time $clock $vout] {
    if {$end > $wake && $begin <= $wake} { set after [list $begin $end $mean] }
    if {$begin > $wake} {
        if {[llength $after] == 0} {
            waveform::fail "no clock rising edge before the wake at $wake s"
        }
        lappend after $begin $end $mean
    }
}
set count [expr {[llength $after] / 3}]
if {$count < 2 * $window + 1} {
    waveform::fail "only $count clock cycles after the wake, [expr {2 * $window + 1}] needed"
}

# settled value over the last cycles, against the cycles before them
set span [expr {3 * $window}]
set settled [standby::mean [lrange $after end-[expr {$span - 1}] end]]
set previous [standby::mean [lrange $after end-[expr {2 * $span - 1}] end-$span]]
set last_end [lindex $after end-1]
set drift [expr {abs($settled - $previous)}]
puts [format "vout_wake_drift_mv = %.4f" [expr {$drift * 1e3}]]
if {$drift > $drift_max} {
    waveform::fail [format "VOUT moved %.4f mV between the last two windows, not settled" \
                        [expr {$drift * 1e3}]]
}

# last cycle whose mean lies outside the band
set recovered $wake
foreach {begin end mean} $after {
    if {abs($mean - $settled) > $band} { set recovered $end }
}
if {$recovered >= $last_end} {
    waveform::fail "VOUT is still outside the band in the last cycle"
}

lassign [waveform::extremes $time $vout $wake [lindex $time end]] lowest
puts [format "vout_settled = %.5f" $settled]
puts [format "vout_at_wake = %.5f" [waveform::at $time $vout $wake]]
puts [format "vout_wake_min = %.5f" $lowest]
puts [format "t_wake_us = %.4f" [expr {($recovered - $wake) * 1e6}]]

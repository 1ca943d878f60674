#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# substrate_charge.tcl  Substrate current and charge per clock edge
# ------------------------------------------------------------------
# Usage: tclsh bench/records/substrate_charge.tcl FILE [FROM]
# FILE is wrdata output (wr_singlescale, wr_vecnames) holding v(clk),
# v(vout) and i(vsubstrate). Only the part of the substrate current
# that flows out of the collectors (positive) is integrated. Each edge
# line gives the edge time, VOUT at the edge and the charge over the
# half period after it. FROM (s) drops earlier edges and samples.

source [file join [file dirname [info script]] .. waveform.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    waveform::fail "usage: tclsh bench/records/substrate_charge.tcl FILE \[FROM\]"
}
set from 0.0
if {[llength $argv] == 2} {
    set from [lindex $argv 1]
    if {![string is double -strict $from]} { waveform::fail "bad start time '$from'" }
}

set columns [waveform::read [lindex $argv 0]]
set time [dict get $columns time]
set clock [waveform::column $columns v(clk)]
set vout [waveform::column $columns v(vout)]
set current [waveform::column $columns i(vsubstrate)]

# ------------------------------------------------------------------
# Clock edges and half period
# ------------------------------------------------------------------
set edges {}
set rising {}
foreach {at direction} [waveform::edges $time $clock] {
    lappend edges $at
    if {$direction > 0} { lappend rising $at }
}
if {[llength $rising] < 2} { waveform::fail "v(clk) has fewer than two rising edges" }
set half [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1) / 2.0}]
set end [lindex $time end]

# ------------------------------------------------------------------
# Positive part of the current, integrated
# ------------------------------------------------------------------
# Integral of the positive part of a straight segment, split at its
# zero crossing where its ends differ in sign.
proc positive {t0 t1 y0 y1} {
    if {$y0 >= 0 && $y1 >= 0} { return [expr {($y0 + $y1) / 2.0 * ($t1 - $t0)}] }
    if {$y0 > 0} { return [expr {$y0 / 2.0 * ($t1 - $t0) * $y0 / ($y0 - $y1)}] }
    if {$y1 > 0} { return [expr {$y1 / 2.0 * ($t1 - $t0) * $y1 / ($y1 - $y0)}] }
    return 0.0
}

set cumulative [list 0.0]
set sum 0.0
foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
        y0 [lrange $current 0 end-1] y1 [lrange $current 1 end] {
    set sum [expr {$sum + [positive $t0 $t1 $y0 $y1]}]
    lappend cumulative $sum
}

# Charge from the first sample up to time t
proc charge_at {t} {
    global time cumulative current
    if {$t <= [lindex $time 0]} { return 0.0 }
    if {$t >= [lindex $time end]} { return [lindex $cumulative end] }
    set lower 0
    set upper [expr {[llength $time] - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $time $middle] <= $t} { set lower $middle } else { set upper $middle }
    }
    set t0 [lindex $time $lower]
    set t1 [lindex $time $upper]
    if {$t1 == $t0} { return [lindex $cumulative $lower] }
    set y0 [lindex $current $lower]
    set y1 [lindex $current $upper]
    set yt [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $cumulative $lower] + [positive $t0 $t $y0 $yt]}]
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
set peak 0.0
foreach t $time y $current {
    if {$t >= $from && $y > $peak} { set peak $y }
}
set total [expr {[charge_at $end] - [charge_at $from]}]

set lines {}
set worst 0.0
set worst_vout 0.0
set counted 0
foreach edge $edges {
    if {$edge < $from || $edge + $half > $end * (1 + 1e-9)} continue
    set charge [expr {[charge_at [expr {min($edge + $half, $end)}]] - [charge_at $edge]}]
    set level [waveform::at $time $vout $edge]
    lappend lines [format "edge %.4f %.4f %.4f" [expr {$edge * 1e6}] $level [expr {$charge * 1e12}]]
    if {$charge > $worst} {
        set worst $charge
        set worst_vout $level
    }
    incr counted
}
if {$counted == 0} { waveform::fail "no whole half period after a clock edge from $from s" }

foreach line $lines { puts $line }
puts [format "edges = %d" $counted]
puts [format "substrate_peak_ma = %.5f" [expr {$peak * 1e3}]]
puts [format "substrate_edge_max_pc = %.4f" [expr {$worst * 1e12}]]
puts [format "substrate_edge_max_vout = %.4f" $worst_vout]
puts [format "substrate_total_nc = %.5f" [expr {$total * 1e9}]]

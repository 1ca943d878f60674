# ------------------------------------------------------------------
# substrate_charge.test  Known answers for substrate_charge.tcl
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases substrate_wave.tcl]
set scratch [file join $root build tests substrate]
file delete -force $scratch
file mkdir $scratch

proc measure {path args} {
    global root
    set status [catch {exec tclsh [file join $root bench records substrate_charge.tcl] \
                           $path {*}$args 2>@1} output]
    set figures [dict create]
    set edges {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^edge (\S+) (\S+) (\S+)$} $line -> at vout charge]} {
            lappend edges [list $at $vout $charge]
        }
    }
    return [list $status $figures $edges]
}

proc near {value expected {tolerance 0.01}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc case {name pulses args} {
    global scratch
    set path [file join $scratch $name.txt]
    substrate_wave $path $pulses
    return [measure $path {*}$args]
}

# Clock edges at 100.5 ns, 200.5 ns and so on, 8 whole half periods.
# 2 mA for 5 ns is 10 pC.

test one-edge {10 pC after the third edge, read at VOUT of that edge} -body {
    lassign [case one {{305e-9 5e-9 2e-3}}] status figures edges
    list $status [dict get $figures edges] \
        [near [dict get $figures substrate_edge_max_pc] 10] \
        [near [dict get $figures substrate_edge_max_vout] 0.3005 0.001] \
        [near [dict get $figures substrate_peak_ma] 2] \
        [near [dict get $figures substrate_total_nc] 0.010] \
        [near [lindex $edges 2 2] 10] [near [lindex $edges 1 2] 0 0]
} -result {0 8 1 1 1 1 1 1}

test worst-either-order {the larger of two edges wins in either order} -body {
    lassign [case early {{205e-9 5e-9 2e-3} {405e-9 5e-9 1e-3}}] s1 first
    lassign [case late {{205e-9 5e-9 1e-3} {405e-9 5e-9 2e-3}}] s2 second
    list $s1 $s2 [near [dict get $first substrate_edge_max_pc] 10] \
        [near [dict get $first substrate_edge_max_vout] 0.2005 0.001] \
        [near [dict get $second substrate_edge_max_pc] 10] \
        [near [dict get $second substrate_edge_max_vout] 0.4005 0.001] \
        [near [dict get $first substrate_total_nc] 0.015]
} -result {0 0 1 1 1 1 1}

test negative-ignored {current into the collectors is not counted} -body {
    lassign [case sign {{305e-9 5e-9 2e-3} {505e-9 5e-9 -4e-3}}] status figures
    list $status [near [dict get $figures substrate_edge_max_pc] 10] \
        [near [dict get $figures substrate_total_nc] 0.010] \
        [near [dict get $figures substrate_peak_ma] 2]
} -result {0 1 1 1}

test split-by-edge {a pulse across an edge is shared between the two} -body {
    lassign [case across {{298e-9 5e-9 2e-3}}] status figures edges
    list $status [near [lindex $edges 1 2] 5 0.03] [near [lindex $edges 2 2] 5 0.03]
} -result {0 1 1}

test start-time {FROM drops earlier edges and charge} -body {
    lassign [case from {{205e-9 5e-9 2e-3} {705e-9 5e-9 1e-3}} 500e-9] status figures
    list $status [dict get $figures edges] [near [dict get $figures substrate_edge_max_pc] 5] \
        [near [dict get $figures substrate_total_nc] 0.005]
} -result {0 4 1 1}

test missing-file {a missing table fails} -body {
    lindex [measure [file join $scratch none.txt]] 0
} -result 1

test missing-column {a table without the substrate current fails} -body {
    set path [file join $scratch column.txt]
    set handle [open $path w]
    puts $handle "time v(clk) v(vout)\n0 0 0\n1e-9 2.5 0\n2e-9 0 0"
    close $handle
    lindex [measure $path] 0
} -result 1

test garbled-row {a garbled number fails} -body {
    set path [file join $scratch garbled.txt]
    substrate_wave $path {{305e-9 5e-9 2e-3}}
    set handle [open $path a]
    puts $handle "1.0e-6 2.5 1.0 0 0 x3"
    close $handle
    lindex [measure $path] 0
} -result 1

test bad-start {a start time that is not a number fails} -body {
    set path [file join $scratch start.txt]
    substrate_wave $path {}
    lindex [measure $path later] 0
} -result 1

cleanupTests

# ------------------------------------------------------------------
# bounce.test  Known answers for bench/bounce.tcl
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases bounce_wave.tcl]
set scratch [file join $root build tests bounce]
file delete -force $scratch
file mkdir $scratch

# Runs the measurement on a table and returns {status figures}.
proc measure {path} {
    global root
    set status [catch {exec tclsh [file join $root bench bounce.tcl] $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures]
}

proc near {value expected {tolerance 0.01}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Bumps sit 3 ns after a rising edge, inside the window, unless stated.
# A 1 ns triangle of height h moves the cycle mean by h x 0.5 ns / 200 ns.
proc case {name bumps} {
    global scratch
    set path [file join $scratch $name.txt]
    bounce_wave $path $bumps
    return [measure $path]
}

test known-ratio {30 mV against 60 mV gives one half} -body {
    lassign [case ratio {{k 6 3e-9 0.030} {c 6 3e-9 0.060}}] status figures
    list $status [near [dict get $figures bounce_mv] [expr {30 * (1 - 0.0025)}]] \
        [near [dict get $figures bounce_conventional_mv] [expr {60 * (1 - 0.0025)}]] \
        [near [dict get $figures ratio] 0.5]
} -result {0 1 1 1}

test dip-counts {a dip counts as much as a bump} -body {
    lassign [case dip {{k 6 3e-9 -0.030} {c 6 3e-9 0.060}}] status figures
    list $status [near [dict get $figures ratio] 0.5]
} -result {0 1}

test falling-edge {a bump after the falling edge is inside the window} -body {
    lassign [case falling {{k 6 103e-9 0.030} {c 6 3e-9 0.060}}] status figures
    list $status [near [dict get $figures ratio] 0.5]
} -result {0 1}

test outside-window {a bump 20 ns after the edge counts only over the cycle} -body {
    lassign [case late {{k 6 3e-9 0.010} {k 6 20e-9 0.040} {c 6 3e-9 0.060}}] status figures
    list $status [near [dict get $figures bounce_mv] 10 0.02] \
        [near [dict get $figures bounce_cycle_mv] 40 0.02]
} -result {0 1 1}

test before-edge {a bump 5 ns before an edge is outside its window} -body {
    lassign [case before {{k 6 -5e-9 0.040} {k 6 3e-9 0.010} {c 6 3e-9 0.060}}] status figures
    list $status [near [dict get $figures bounce_mv] 10 0.02]
} -result {0 1}

test worst-first {the larger of two bumps wins when it comes first} -body {
    lassign [case first {{k 5 3e-9 0.040} {k 7 3e-9 0.020} {c 6 3e-9 0.080}}] status figures
    list $status [near [dict get $figures ratio] 0.5]
} -result {0 1}

test worst-last {the larger of two bumps wins when it comes last} -body {
    lassign [case last {{k 5 3e-9 0.020} {k 7 3e-9 0.040} {c 6 3e-9 0.080}}] status figures
    list $status [near [dict get $figures ratio] 0.5]
} -result {0 1}

test early-ignored {a bump before the last microsecond is ignored} -body {
    lassign [case early {{k 1 3e-9 0.090} {k 6 3e-9 0.030} {c 6 3e-9 0.060}}] status figures
    list $status [near [dict get $figures ratio] 0.5]
} -result {0 1}

# The clock crosses mid-swing 0.5 ns into each edge, so a bump placed
# 3 ns into a cycle peaks 2.5 ns after its edge.
test peak-time {the time of the largest deviation follows its edge} -body {
    lassign [case peak {{k 6 3e-9 0.030} {k 6 20e-9 0.040} {c 6 7e-9 0.060}}] status figures
    list $status [near [dict get $figures peak_ns] 19.5 0.01] \
        [near [dict get $figures peak_conventional_ns] 6.5 0.01]
} -result {0 1 1}

test peak-time-falling {a peak after the falling edge is timed from that edge} -body {
    lassign [case peakfall {{k 6 106e-9 0.030} {c 6 3e-9 0.060}}] status figures
    list $status [near [dict get $figures peak_ns] 5.5 0.01] \
        [near [dict get $figures peak_conventional_ns] 2.5 0.01]
} -result {0 1 1}

test peak-time-order {the larger bump sets the time, in either order} -body {
    lassign [case peakfirst {{k 5 4e-9 0.040} {k 7 9e-9 0.020} {c 6 3e-9 0.060}}] status first
    lassign [case peaklast {{k 5 9e-9 0.020} {k 7 4e-9 0.040} {c 6 3e-9 0.060}}] status2 last
    list $status $status2 [near [dict get $first peak_ns] 3.5 0.01] \
        [near [dict get $last peak_ns] 3.5 0.01]
} -result {0 0 1 1}

test cycle-ratio {the whole-cycle ratio takes the late bump} -body {
    lassign [case cycleratio {{k 6 3e-9 0.010} {k 6 20e-9 0.040} {c 6 3e-9 0.080}}] status figures
    list $status [near [dict get $figures ratio_cycle] 0.5 0.02] \
        [near [dict get $figures ratio] 0.125 0.02]
} -result {0 1 1}

test missing-file {a missing table fails} -body {
    lassign [measure [file join $scratch absent.txt]] status figures
    list $status [dict size $figures]
} -result {1 0}

test garbled-line {a garbled line fails} -body {
    set path [file join $scratch garbled.txt]
    bounce_wave $path {{k 6 3e-9 0.030} {c 6 3e-9 0.060}}
    set handle [open $path a]
    puts $handle "1.7e-06 2.5 x 2.5 2.5"
    close $handle
    lassign [measure $path] status figures
    list $status [dict size $figures]
} -result {1 0}

test missing-column {a table without the conventional supply fails} -body {
    set path [file join $scratch short.txt]
    set handle [open $path w]
    puts $handle "time v(clkk) v(vddk)"
    foreach t {0 1e-9 2e-9 3e-9} { puts $handle "$t 0 2.5" }
    close $handle
    lassign [measure $path] status figures
    list $status [dict size $figures]
} -result {1 0}

test empty-file {an empty table fails} -body {
    set path [file join $scratch empty.txt]
    close [open $path w]
    lassign [measure $path] status figures
    list $status [dict size $figures]
} -result {1 0}

cleanupTests

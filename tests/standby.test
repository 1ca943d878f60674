# ------------------------------------------------------------------
# standby.test  Known answers for bench/standby.tcl
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases standby_wave.tcl]
set scratch [file join $root build tests standby]
file delete -force $scratch
file mkdir $scratch

# Runs the measurement on a file and returns {status figures output}.
proc measure {path} {
    global root
    set status [catch {exec tclsh [file join $root bench standby.tcl] $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc case {name args} {
    global scratch
    set path [file join $scratch $name.txt]
    standby_wave::write $path {*}$args
    return [measure $path]
}

proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance}
}

# EN rises 30 ns after a rising edge, so the cycle in progress ends
# 0.17 us after the wake and each later one 0.2 us after that. VOUT
# sits 0.2 V up before the wake, which puts the first cycle out.

test known-wake {the last cycle out of the band ends 0.57 us after the wake} -body {
    lassign [case known -offsets {0.080 0.030 0.012 0.006 0.006}] status figures
    list $status [near [dict get $figures t_wake_us] 0.57] \
        [near [dict get $figures vout_settled] 3.2] \
        [near [dict get $figures vout_at_wake] 3.4 1e-3] \
        [near [dict get $figures vout_wake_drift_mv] 0 1e-3]
} -result {0 1 1 1 1}

test below-counts {a cycle 12 mV below counts as much as one above} -body {
    lassign [case below -offsets {0.080 -0.030 -0.012 -0.006 0.006}] status figures
    list $status [near [dict get $figures t_wake_us] 0.57]
} -result {0 1}

test later-wins {the later of two cycles out of the band sets the time} -body {
    lassign [case later -offsets {0.012 0.006 0.012 0.006 0.006}] status figures
    list $status [near [dict get $figures t_wake_us] 0.57]
} -result {0 1}

test earlier-only {one cycle out right after the wake gives 0.37 us} -body {
    lassign [case earlier -offsets {0.006 0.012 0.006 0.006 0.006}] status figures
    list $status [near [dict get $figures t_wake_us] 0.37]
} -result {0 1}

test cycle-in-progress {only the cycle in progress out gives 0.17 us} -body {
    lassign [case progress -offsets {0.006}] status figures
    list $status [near [dict get $figures t_wake_us] 0.17]
} -result {0 1}

test never-leaves {a VOUT that never leaves the band reads 0} -body {
    lassign [case never -sleep 0.004 -offsets {0.008 -0.009}] status figures
    list $status [near [dict get $figures t_wake_us] 0]
} -result {0 1}

test ripple-ignored {a 50 mV ripple of zero mean moves no cycle out} -body {
    lassign [case ripple -ripple 0.05 -offsets {0.006}] status figures
    list $status [near [dict get $figures t_wake_us] 0.17] \
        [near [dict get $figures vout_settled] 3.2 2e-4]
} -result {0 1 1}

test lowest-last {the deeper of two dips after the wake wins when it comes last} -body {
    lassign [case lowest-last -offsets {0.080 0.030 0.012} \
                 -dips {0.6e-6 0.8 1.6e-6 0.2 2.4e-6 0.3}] status figures
    list $status [near [dict get $figures vout_wake_min] 2.9 1e-3]
} -result {0 1}

test lowest-first {the deeper of two dips after the wake wins when it comes first} -body {
    lassign [case lowest-first -offsets {0.080 0.030 0.012} \
                 -dips {0.6e-6 0.8 1.6e-6 0.3 2.4e-6 0.2}] status figures
    list $status [near [dict get $figures vout_wake_min] 2.912 1e-3]
} -result {0 1}

test slow-drift {a drift of 0.7 mV/us over the end still passes} -body {
    lassign [case slow -offsets {0.080} -drift 700] status figures
    list $status [near [dict get $figures vout_wake_drift_mv] 0.7 0.02]
} -result {0 1}

test not-settled {a drift of 1.5 mV/us over the end fails} -body {
    lassign [case drift -offsets {0.080} -drift 1500] status - output
    list $status [string match "*not settled*" $output]
} -result {1 1}

test out-at-end {a last cycle out of the band fails} -body {
    set offsets [lrepeat 13 0.0]
    lappend offsets -0.02 0.02
    lassign [case end -offsets $offsets] status - output
    list $status [string match "*still outside*" $output]
} -result {1 1}

test too-short {a record of eight cycles after the wake fails} -body {
    lassign [case short -offsets {0.080} -cycles 8] status - output
    list $status [string match "*cycles after the wake*" $output]
} -result {1 1}

test no-wake {EN that falls and never rises fails} -body {
    lassign [case asleep -enable low] status - output
    list $status [string match "*does not fall and then rise*" $output]
} -result {1 1}

test no-standby {EN that never falls fails} -body {
    lassign [case awake -enable high] status - output
    list $status [string match "*does not fall and then rise*" $output]
} -result {1 1}

test missing-column {a table without v(en) fails} -body {
    lassign [case column -columns {time v(clk) v(enable) v(vout)}] status - output
    list $status [string match "*no column v(en)*" $output]
} -result {1 1}

test missing-file {a missing table fails} -body {
    lassign [measure [file join $scratch absent.txt]] status - output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test garbled {a garbled line fails} -body {
    set path [file join $scratch garbled.txt]
    standby_wave::write $path -offsets {0.080}
    set handle [open $path a]
    puts $handle "4.2e-06 0.0 1.7 3.2x"
    close $handle
    lassign [measure $path] status - output
    list $status [string match "*not a number*" $output]
} -result {1 1}

cleanupTests

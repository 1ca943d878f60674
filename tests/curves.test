# ------------------------------------------------------------------
# curves.test  Figures read back from a steady run's log
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set case    [file join $root tests cases curves_run.log]
set scratch [file join $root build tests curves]
file delete -force $scratch
file mkdir $scratch

set ::curves_sweep_library 1
source [file join $root scripts curves_sweep.tcl]

proc write_log {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
test figures-known "meas lines and echoed figures are both read" -body {
    set found [read_figures $case {vout_late efficiency iin vout_drift_mv}]
    list [dict get $found vout_late] [dict get $found efficiency] \
        [dict get $found iin] [dict get $found vout_drift_mv]
} -result {3.998120e+00 76.5 1.2444 0.02}

test figures-names "a figure is never taken from a longer or shorter name" -body {
    set found [read_figures $case {vout_early vout_late}]
    list [dict get $found vout_early] [dict get $found vout_late]
} -result {3.998100e+00 3.998120e+00}

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
test figures-missing "a figure absent from the log fails" -body {
    read_figures $case {vout_late ma_charge}
} -returnCodes error -match glob -result {*no figure ma_charge}

test figures-garbled "a value that is not a number fails" -body {
    set log [write_log garbled.log "vout_late = 3.99x\nefficiency = failed\n"]
    read_figures $log {vout_late}
} -returnCodes error -match glob -result {*no figure vout_late}

test figures-failed-measure "a failed measure fails" -body {
    set log [write_log failed.log "vout_late = 3.99\nefficiency = failed\n"]
    read_figures $log {vout_late efficiency}
} -returnCodes error -match glob -result {*no figure efficiency}

test figures-no-file "a missing log fails" -body {
    read_figures [file join $scratch absent.log] {vout_late}
} -returnCodes error -match glob -result {*no such file*}

cleanupTests

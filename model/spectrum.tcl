#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# spectrum.tcl  Output spectrum of the model at 0.5 mA
# ------------------------------------------------------------------
# Usage: tclsh model/spectrum.tcl CORNER ...
# Reads build/model/CORNER.param and, where the model bench left it,
# build/model/CORNER_transistors.txt (VOUT of the 0.5 mA transistor
# run). Writes build/model/spectrum.md and doc/plots/spectrum.png, where
# the transistor harmonics are marked as points.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here run.tcl]
cd $root

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh model/spectrum.tcl CORNER ..."
    exit 2
}
set out [file join build model]

# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
# The model's record holds 32 clock cycles, 8192 samples of 200 ns / 256,
# so that the ripple at twice the clock falls on bin 64 with no leakage.
# The transistor run holds its last microsecond, five cycles, in 1024
# samples, with the ripple on bin 10.
set load      0.5e-3
set start     10e-6
set count     8192
set interval  [expr {200e-9 / 256}]
set harmonics 8

# A bin below -200 dBV is rounding noise of the FFT, not a level.
proc level {amplitude} {
    set value [measure::dbv $amplitude]
    if {$value < -200} { return "below -200" }
    return [format "%.1f" $value]
}

set commit [exec git rev-parse --short HEAD]
set status 0
set rows {}
set plots {}
set points {}
foreach corner $argv {
    set parameters [file join $out $corner.param]
    if {![file exists $parameters]} {
        waveform::fail "no $parameters; run the model bench at $corner first (make model)"
    }
    set table [file join $out spectrum_$corner.txt]
    set stop [expr {$start + $count * $interval + 10e-9}]
    if {[catch {
        model::run $parameters [file join $out build] [list [list 0 $load]] \
            $stop $table [expr {$start - 5e-9}]
    } message]} {
        puts stderr "spectrum: $corner: $message"
        lappend rows [list $corner failed $message]
        set status 1
        continue
    }
    set columns [waveform::read $table]
    set samples [measure::resample [dict get $columns time] [dict get $columns vout] \
                     $start $interval $count]
    set amplitudes [measure::spectrum $samples]
    set resolution [expr {1.0 / ($count * $interval)}]

    set data [file join $out spectrum_$corner.dat]
    set handle [open $data w]
    for {set k 1} {$k <= $count / 2} {incr k} {
        puts $handle [format "%.4f %.3f" [expr {$k * $resolution / 1e6}] \
                          [expr {max(-200.0, [measure::dbv [lindex $amplitudes $k]])}]]
    }
    close $handle
    lappend plots $corner $data

    # transistor ripple on the same harmonics, where its run was kept
    set transistor {}
    set wave [file join $out ${corner}_transistors.txt]
    if {[file exists $wave]} {
        set columns [waveform::read $wave]
        set short [measure::spectrum [measure::resample [dict get $columns time] \
                       [dict get $columns v(vout)] 3e-6 [expr {1e-6 / 1024}] 1024]]
        set marks [file join $out spectrum_${corner}_transistors.dat]
        set handle [open $marks w]
        for {set n 1} {$n <= $harmonics} {incr n} {
            set amplitude [lindex $short [expr {10 * $n}]]
            lappend transistor $amplitude
            puts $handle [format "%d %.3f" [expr {10 * $n}] [measure::dbv $amplitude]]
        }
        close $handle
        lappend points $corner $marks
    }

    set row [list $corner [level [lindex $amplitudes 32]]]
    for {set n 1} {$n <= $harmonics} {incr n} {
        set cell [level [lindex $amplitudes [expr {64 * $n}]]]
        if {$transistor ne ""} {
            append cell " ([level [lindex $transistor [expr {$n - 1}]]])"
        }
        lappend row $cell
    }
    lappend rows $row
}

# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------
set record [file join $out spectrum.md]
set handle [open $record w]
puts $handle "VOUT spectrum at 0.5 mA, `make spectrum`, commit $commit, in dBV (RMS)."
puts $handle "Model figures first, transistor figures in parentheses from the 0.5 mA run of the model bench."
puts $handle ""
set header "| Corner | 5 MHz |"
set rule "|--------|------:|"
for {set n 1} {$n <= $harmonics} {incr n} {
    append header " [expr {10 * $n}] MHz |"
    append rule "------:|"
}
puts $handle $header
puts $handle $rule
foreach row $rows {
    if {[lindex $row 1] eq "failed"} {
        puts $handle "| [lindex $row 0] | failed: [lindex $row 2] |"
    } else {
        puts $handle "| [join $row { | }] |"
    }
}
close $handle
set handle [open $record]
puts [read $handle]
close $handle

# ------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------
if {[llength $plots] > 0} {
    exec gnuplot -e "files='$plots'" -e "marks='$points'" \
        -e "note='generated by model/spectrum.tcl (make spectrum) from model runs, commit $commit'" \
        -e "output='doc/plots/spectrum.png'" [file join $here spectrum.gp]
}
exit $status

# ------------------------------------------------------------------
# measure.tcl  Cycle mean, bounce, ripple and spectrum of tables
# ------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. bench waveform.tcl]

namespace eval measure {}

# ------------------------------------------------------------------
# Window of a table
# ------------------------------------------------------------------
# Rows from one time to another, with one row either side kept so that
# interpolation at the ends still works. Returns a list of columns.
proc measure::window {time from to args} {
    set first [lsearch -sorted -real -bisect $time $from]
    set last [lsearch -sorted -real -bisect $time $to]
    set first [expr {max($first - 1, 0)}]
    set last [expr {min($last + 1, [llength $time] - 1)}]
    set result [list [lrange $time $first $last]]
    foreach column $args {
        lappend result [lrange $column $first $last]
    }
    return $result
}

# ------------------------------------------------------------------
# Cycle mean
# ------------------------------------------------------------------
# Mean of a signal over each whole clock cycle (rising edge to rising
# edge) between two times, in one pass, as a flat list of begin, end
# and mean. The clock's edges are its crossings of the midpoint between
# its extremes, interpolated.
proc measure::cycle_means {time signal clock from to} {
    set result {}
    foreach {begin end integral} [edge_integrals $time $signal $clock $from $to rise] {
        lappend result $begin $end [expr {$integral / ($end - $begin)}]
    }
    return $result
}

# Integral of a signal between successive clock edges (rising ones, or
# both with "both") between two times, as a flat list of begin, end and
# integral.
proc measure::edge_integrals {time signal clock from to edges} {
    lassign [window $time $from $to $signal $clock] time signal clock
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    set mid [expr {($low + $high) / 2.0}]
    set result {}
    set started 0
    set t0 [lindex $time 0]
    set v0 [lindex $signal 0]
    set c0 [lindex $clock 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $signal 1 end] c1 [lrange $clock 1 end] {
        if {$edges eq "both"} {
            set edge [expr {($c0 < $mid) != ($c1 < $mid)}]
        } else {
            set edge [expr {$c0 < $mid && $c1 >= $mid}]
        }
        if {$edge} {
            set crossing [expr {$t0 + ($mid - $c0) * ($t1 - $t0) / ($c1 - $c0)}]
            if {$crossing > $to + 1e-12} break
            if {$crossing >= $from - 1e-12} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($crossing - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
                if {$started} {
                    set sum [expr {$sum + 0.5 * ($previous + $value) * ($crossing - $last)}]
                    lappend result $begin $crossing $sum
                }
                set started 1
                set begin $crossing
                set last $crossing
                set previous $value
                set sum 0.0
            }
        }
        if {$started} {
            set sum [expr {$sum + 0.5 * ($previous + $v1) * ($t1 - $last)}]
            set last $t1
            set previous $v1
        }
        set t0 $t1
        set v0 $v1
        set c0 $c1
    }
    return $result
}

# Time average of a signal over the whole clock cycles between two times.
proc measure::cycle_mean {time signal clock from to} {
    set cycles [cycle_means $time $signal $clock $from $to]
    if {[llength $cycles] == 0} {
        waveform::fail "no whole clock cycle between $from s and $to s"
    }
    set sum 0.0
    foreach {begin end mean} $cycles {
        set sum [expr {$sum + $mean * ($end - $begin)}]
    }
    return [expr {$sum / ([lindex $cycles end-1] - [lindex $cycles 0])}]
}

# ------------------------------------------------------------------
# Bounce
# ------------------------------------------------------------------
# Largest deviation of a supply from its mean over the clock cycle,
# within a window after any clock edge of the cycles that start at or
# after a given time. Returns {deviation seconds-after-edge}.
proc measure::bounce {time supply clock from {after 10e-9}} {
    lassign [window $time [expr {$from - 1e-9}] [lindex $time end] $supply $clock] \
        time supply clock
    return [lrange [waveform::bounce $time $clock $supply $from $after] 0 1]
}

# ------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------
# Peak-to-peak swing between two times.
proc measure::ripple {time signal from to} {
    lassign [window $time $from $to $signal] time signal
    lassign [waveform::extremes $time $signal $from $to] low high
    return [expr {$high - $low}]
}

# ------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------
# Radix-2 FFT of a real record of 2^n samples. Returns the RMS amplitude
# of each bin from 0 to N/2, so a sine of peak A on a bin reads A/sqrt(2),
# and the mean reads as itself in bin 0.
proc measure::spectrum {samples} {
    set count [llength $samples]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        waveform::fail "a spectrum needs 2^n samples, not $count"
    }
    set bits 0
    while {(1 << $bits) < $count} { incr bits }

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set j 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} { set j [expr {$j | (1 << ($bits - 1 - $b))}] }
        }
        lset re $j [expr {double([lindex $samples $i])}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }

    set amplitudes [list [expr {abs([lindex $re 0]) / $count}]]
    for {set k 1} {$k < $count / 2} {incr k} {
        set magnitude [expr {hypot([lindex $re $k], [lindex $im $k])}]
        lappend amplitudes [expr {sqrt(2.0) * $magnitude / $count}]
    }
    lappend amplitudes [expr {abs([lindex $re [expr {$count / 2}]]) / $count}]
    return $amplitudes
}

# RMS volts in dBV; a zero reads as -400 dBV rather than failing.
proc measure::dbv {amplitude} {
    if {$amplitude <= 1e-20} { return -400.0 }
    return [expr {20.0 * log10($amplitude)}]
}

# Samples of a signal at a fixed interval, by linear interpolation.
proc measure::resample {time signal from interval count} {
    lassign [window $time $from [expr {$from + $interval * $count}] $signal] time signal
    set samples {}
    set index 0
    set last [expr {[llength $time] - 1}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$from + $i * $interval}]
        while {$index < $last - 1 && [lindex $time [expr {$index + 1}]] < $t} { incr index }
        set t0 [lindex $time $index]
        set t1 [lindex $time [expr {$index + 1}]]
        set v0 [lindex $signal $index]
        set v1 [lindex $signal [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend samples $v1
        } else {
            lappend samples [expr {$v0 + ($t - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

# ------------------------------------------------------------------
# Load steps
# ------------------------------------------------------------------
# For a step at a given time, the largest excursion of the signal from
# its settled value before the step, against the direction of the new
# settled value, and the time after the step at which the signal's
# cycle mean last lies outside a band about that new value. Returns
# {excursion settling}.
proc measure::step {time signal clock at before after final band} {
    set stop [expr {$at + $after}]
    set cycles [cycle_means $time $signal $clock $at $stop]
    if {[llength $cycles] == 0} {
        waveform::fail "no whole clock cycle after the step at $at s"
    }
    lassign [window $time $at $stop $signal] times values
    lassign [waveform::extremes $times $values $at $stop] low high
    set excursion [expr {$final < $before ? $before - $low : $high - $before}]
    set settled $at
    foreach {begin end mean} $cycles {
        if {abs($mean - $final) > $band} { set settled $end }
    }
    return [list $excursion [expr {$settled - $at}]]
}

# Means over one clock period starting at every clock edge, rising and
# falling, between two times, as a flat list of begin, end and mean:
# one entry a half period. Each mean covers both halves of the cycle,
# so a difference between the two pump sides cancels in it.
proc measure::period_means {time signal clock from to} {
    set halves [edge_integrals $time $signal $clock $from $to both]
    set result {}
    foreach {begin middle first} [lrange $halves 0 end-3] {next end second} [lrange $halves 3 end] {
        lappend result $begin $end [expr {($first + $second) / ($end - $begin)}]
    }
    return $result
}

# Time after a step at which the period mean last lies more than a band
# from its final value. Fails when the last period is still outside.
proc measure::settling {time signal clock at final band} {
    set periods [period_means $time $signal $clock $at [lindex $time end]]
    if {[llength $periods] == 0} {
        waveform::fail "no whole clock period after the step at $at s"
    }
    if {abs([lindex $periods end] - $final) > $band} {
        waveform::fail [format "the signal is not within %g of %g by the end of the record" \
                            $band $final]
    }
    set settled $at
    foreach {begin end mean} $periods {
        if {abs($mean - $final) > $band} { set settled $end }
    }
    return [expr {$settled - $at}]
}

# Factor by which the error of the period mean shrinks each half period
# after a step, by a least-squares fit of its logarithm. The fit takes
# the periods from the first after the step while the error keeps its
# sign and stays above a floor.
proc measure::decay {time signal clock at final floor} {
    set periods [period_means $time $signal $clock $at [lindex $time end]]
    set errors {}
    foreach {begin end mean} $periods {
        set error [expr {$mean - $final}]
        if {abs($error) < $floor} break
        if {[llength $errors] > 0 && $error * [lindex $errors 0] < 0} break
        lappend errors $error
    }
    set count [llength $errors]
    if {$count < 3} {
        waveform::fail "fewer than three periods after the step at $at s lie $floor or more from $final"
    }

    set sum_k 0.0
    set sum_y 0.0
    set sum_kk 0.0
    set sum_ky 0.0
    set k 0
    foreach error $errors {
        set y [expr {log(abs($error))}]
        set sum_k [expr {$sum_k + $k}]
        set sum_y [expr {$sum_y + $y}]
        set sum_kk [expr {$sum_kk + $k * $k}]
        set sum_ky [expr {$sum_ky + $k * $y}]
        incr k
    }
    set slope [expr {($count * $sum_ky - $sum_k * $sum_y) / ($count * $sum_kk - $sum_k * $sum_k)}]
    set factor [expr {exp($slope)}]
    if {$factor >= 1.0} {
        waveform::fail [format "the error after the step at %g s grows by %.3f each half period" \
                            $at $factor]
    }
    return $factor
}

# ------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------
# Capacitance of a node charged by a constant current, from its voltage
# at two times.
proc measure::capacitance {time voltage current from to} {
    if {$from < [lindex $time 0] || $to > [lindex $time end] || $to <= $from} {
        waveform::fail "the window $from s to $to s is not inside the record"
    }
    lassign [window $time $from $to $voltage] times values
    set rise [expr {[waveform::at $times $values $to] - [waveform::at $times $values $from]}]
    if {$rise * $current <= 0} {
        waveform::fail [format "the probe moved %g V against its charging current" $rise]
    }
    return [expr {$current * ($to - $from) / $rise}]
}

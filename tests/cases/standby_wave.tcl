# ------------------------------------------------------------------
# standby_wave.tcl  Synthetic wake tables for standby.tcl
# ------------------------------------------------------------------
# Writes a wrdata-style table with a 5 MHz clock (1 ns edges, rising
# from 100 ns on) and EN falling at 130 ns and rising 30 ns after the
# rising edge of cycle 5. VOUT sits at the final level plus -sleep
# before the wake, then plus one value of -offsets a clock cycle, from
# the cycle in which EN rises. A cosine ripple of zero mean over each
# half period, 2 ns triangular dips ({time depth} pairs) and a drift
# over the last 2 us (V/s) can be added.

namespace eval standby_wave {
    variable period 200e-9
    variable first  100e-9
    variable step   0.5e-9
}

# Mid-swing time of the rising clock edge of cycle k.
proc standby_wave::edge {k} {
    variable period
    variable first
    expr {$first + $k * $period + 0.5e-9}
}

# EN starts to rise half a nanosecond before its mid-swing crossing.
proc standby_wave::wake {} { expr {[edge 5] + 30e-9} }

proc standby_wave::ramp {t start low high} {
    if {$t <= $start} { return $low }
    if {$t >= $start + 1e-9} { return $high }
    expr {$low + ($high - $low) * ($t - $start) / 1e-9}
}

proc standby_wave::clock_level {t} {
    variable period
    variable first
    if {$t < $first} { return 0.0 }
    set phase [expr {fmod($t - $first, $period)}]
    if {$phase < 1e-9} { return [expr {1.7 * $phase / 1e-9}] }
    if {$phase < $period / 2} { return 1.7 }
    if {$phase < $period / 2 + 1e-9} { return [expr {1.7 * (1 - ($phase - $period / 2) / 1e-9)}] }
    return 0.0
}

proc standby_wave::write {path args} {
    variable period
    variable step
    set defaults {-final 3.2 -sleep 0.2 -offsets {} -ripple 0 -dips {} -drift 0
        -cycles 15 -enable wake -columns {time v(clk) v(en) v(vout)}}
    foreach {name value} [dict merge $defaults $args] {
        set [string range $name 1 end] $value
    }

    set wake [wake]
    set rise [expr {$wake - 0.5e-9}]
    set stop [expr {[edge [expr {5 + $cycles}]] + 20e-9}]
    set half [expr {$period / 2}]
    set handle [open $path w]
    puts $handle $columns
    for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {
        set t [expr {$i * $step}]

        switch -- $enable {
            high { set level 1.7 }
            low { set level [ramp $t 130e-9 1.7 0.0] }
            default {
                set level [expr {$t < $rise ? [ramp $t 130e-9 1.7 0.0] : [ramp $t $rise 0.0 1.7]}]
            }
        }

        # offset of the cycle in progress, counted from the wake's
        set index [expr {int(floor(($t - [edge 0]) / $period + 1e-9)) - 5}]
        if {$t <= $wake + 1e-13} {
            set vout [expr {$final + $sleep}]
        } elseif {$index < [llength $offsets]} {
            set vout [expr {$final + [lindex $offsets $index]}]
        } else {
            set vout $final
        }

        set phase [expr {fmod($t - [edge 0] + 100 * $period, $half) / $half}]
        set vout [expr {$vout + $ripple * cos(2 * acos(-1) * $phase)}]

        foreach {at depth} $dips {
            set distance [expr {abs($t - $at)}]
            if {$distance < 1e-9} { set vout [expr {$vout - $depth * (1 - $distance / 1e-9)}] }
        }

        set from [expr {$stop - 2e-6}]
        if {$t > $from} { set vout [expr {$vout + $drift * ($t - $from)}] }

        puts $handle [format "%.6e %.6f %.6f %.9f" $t [clock_level $t] $level $vout]
    }
    close $handle
}

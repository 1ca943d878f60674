# ------------------------------------------------------------------
# enable_wave.tcl  Synthetic EN sequence tables for enable.tcl
# ------------------------------------------------------------------
# Writes the three files of a finished enable run into a folder: the
# plate table, the transfer pin table and the schedule. The clock is
# 0 V to 2.5 V with 1 ns edges, rising at 100 ns + k x 200 ns, so its
# edges cross mid-swing 0.5 ns later. Rows are 0.25 ns apart up to 3 us.
#
# Each plate is {initial switches}: its level at 0 (0 or 1) and the
# times at which it crosses mid-swing, each the centre of a 2 ns ramp.
# Each pin is a list of {edge charge}: a 2 ns triangle of reverse current
# of that charge starting 2 ns after the mid-swing of clock edge number
# edge (0 for the rising edge at 100 ns, 1 for the falling one after it).
# Every edge also carries 100 pC of forward current on both pins, which
# the reverse charge must leave out.

namespace eval enable_wave {
    variable period 200e-9
    variable step   0.25e-9
    variable stop   3e-6
    variable slots {
        rise_before 1.0e-6 1.6e-6
        fall_after  1.6e-6 2.2e-6
        aperture    2.2e-6 3.0e-6
    }
}

# Mid-swing time of clock edge number k.
proc enable_wave::edge {k} {
    variable period
    return [expr {$period / 2 + $k * $period / 2 + 0.5e-9}]
}

# Switch times of a plate that switches 'rising' after every rising
# clock edge and 'falling' after every falling one.
proc enable_wave::switches {rising falling} {
    set times {}
    for {set k 0} {$k <= 28} {incr k} {
        lappend times [expr {[edge $k] + ($k % 2 ? $falling : $rising)}]
    }
    return $times
}

proc enable_wave::clock {t} {
    variable period
    if {$t < $period / 2} { return 0.0 }
    set phase [expr {fmod($t - $period / 2, $period)}]
    if {$phase < 1e-9} { return [expr {2.5 * $phase / 1e-9}] }
    if {$phase < $period / 2} { return 2.5 }
    if {$phase < $period / 2 + 1e-9} { return [expr {2.5 * (1 - ($phase - $period / 2) / 1e-9)}] }
    return 0.0
}

proc enable_wave::plate {t initial switches} {
    set level [expr {$initial ? 2.5 : 0.0}]
    foreach at $switches {
        if {$t <= $at - 1e-9} break
        set rising [expr {$level < 1.25}]
        if {$t >= $at + 1e-9} {
            set level [expr {$rising ? 2.5 : 0.0}]
            continue
        }
        set fraction [expr {($t - $at + 1e-9) / 2e-9}]
        return [expr {$rising ? 2.5 * $fraction : 2.5 * (1 - $fraction)}]
    }
    return $level
}

proc enable_wave::pin {t pulses} {
    set current 0.0
    foreach pulse $pulses {
        lassign $pulse k charge
        set start [expr {[edge $k] + 2e-9}]
        set distance [expr {abs($t - $start - 1e-9)}]
        if {$distance < 1e-9} {
            set current [expr {$current + $charge / 1e-9 * (1 - $distance / 1e-9)}]
        }
    }
    for {set k 0} {$k <= 28} {incr k} {
        set begin [expr {[edge $k] + 10e-9}]
        if {$t > $begin && $t < $begin + 20e-9} {
            set current [expr {$current - 5e-3}]
        }
    }
    return $current
}

# Writes the folder. Charges are in coulombs.
proc enable_wave::write {dir left right outl outr} {
    variable step
    variable stop
    variable slots
    file mkdir $dir
    set plates [open [file join $dir enable_plates.txt] w]
    set pins [open [file join $dir enable_pins.txt] w]
    puts $plates " time v(clk) v(en) v(platel) v(plater) v(xnonoverlap.enq)"
    puts $pins " time v(clk) xtransfer:outl#branch xtransfer:outr#branch"
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set clock [clock $t]
        puts $plates [format "%.6e %.6f %.6f %.9f %.9f %.6f" $t $clock 2.5 \
                          [plate $t {*}$left] [plate $t {*}$right] 2.5]
        puts $pins [format "%.6e %.6f %.9e %.9e" $t $clock [pin $t $outl] [pin $t $outr]]
    }
    close $plates
    close $pins

    set schedule [open [file join $dir enable_schedule.txt] w]
    puts $schedule "# placement from to fall rise (s)"
    foreach {name from to} $slots {
        puts $schedule [format "%-12s %.15g %.15g %.15g %.15g" $name $from $to \
                            [expr {$from + 25e-9}] [expr {$from + 225e-9}]]
    }
    close $schedule
}

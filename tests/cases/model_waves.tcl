# ------------------------------------------------------------------
# model_waves.tcl  Synthetic tables for tests/model.test
# ------------------------------------------------------------------
# Every table has the columns time, v(clk), v(sig), on a 0.1 ns grid,
# with a 5 MHz clock that rises at 100 ns and every 200 ns after.

proc clock_at {t} {
    set phase [expr {fmod($t - 100e-9 + 1e-3, 200e-9)}]
    return [expr {$phase < 100e-9 ? 1.0 : 0.0}]
}

# Writes a table of a signal given as a Tcl expression of t from 0 to stop.
proc wave_table {path stop expression} {
    set handle [open $path w]
    puts $handle "time v(clk) v(sig)"
    set count [expr {int(round($stop / 0.1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 0.1e-9}]
        puts $handle [format "%.6e %.3f %.9e" $t [clock_at $t] [expr $expression]]
    }
    close $handle
}

# A decaying bump of a given height a given time after a clock edge
# (edge index counts rising and falling edges from 100 ns).
proc bump {t edge delay height} {
    set start [expr {100e-9 + $edge * 100e-9 + $delay}]
    if {$t < $start} { return 0.0 }
    return [expr {$height * exp(-($t - $start) / 1e-9)}]
}

# A 50 mV sawtooth at twice the clock frequency, with no mean over any
# half period between clock edges.
proc sawtooth {t} {
    set phase [expr {fmod($t - 100e-9 + 1e-3, 100e-9) / 100e-9}]
    return [expr {0.050 * ($phase - 0.5)}]
}

# A load step at 0.15 us, from one level towards another, whose error
# shrinks by a given factor each 100 ns, with the sawtooth on top.
proc settle {t from to factor} {
    if {$t < 0.15e-6} { return [expr {$from + [sawtooth $t]}] }
    return [expr {$to + ($from - $to) * pow($factor, ($t - 0.15e-6) / 100e-9) + [sawtooth $t]}]
}

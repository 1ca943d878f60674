# ------------------------------------------------------------------
# bounce_wave.tcl  Synthetic die supply tables for bounce.tcl
# ------------------------------------------------------------------
# Writes a wrdata-style table of two netlists, each with a 5 MHz clock
# (1 ns edges) and a 2.5 V supply carrying triangular bumps of 1 ns base.
# Each bump is {netlist cycle delay height}: cycle counts rising edges
# from 0 at 100 ns, and delay is taken after that cycle's rising edge.

proc bounce_wave {path bumps {cycles 9}} {
    set period 200e-9
    set first 100e-9
    set step 0.25e-9
    set stop [expr {$first + $cycles * $period}]
    set handle [open $path w]
    puts $handle "time v(clkk) v(vddk) v(clkc) v(vddc)"
    for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {
        set t [expr {$i * $step}]
        set clock [clock_level $t $first $period]
        set supply(k) 2.5
        set supply(c) 2.5
        foreach bump $bumps {
            lassign $bump netlist cycle delay height
            set centre [expr {$first + $cycle * $period + $delay}]
            set distance [expr {abs($t - $centre)}]
            if {$distance < 0.5e-9} {
                set supply($netlist) [expr {$supply($netlist) + $height * (1 - $distance / 0.5e-9)}]
            }
        }
        puts $handle [format "%.6e %.6f %.9f %.6f %.9f" $t $clock $supply(k) $clock $supply(c)]
    }
    close $handle
}

# Trapezoidal clock of 0 V to 2.5 V with 1 ns edges, rising at 'first'.
proc clock_level {t first period} {
    if {$t < $first} { return 0.0 }
    set phase [expr {fmod($t - $first, $period)}]
    set half [expr {$period / 2}]
    if {$phase < 1e-9} { return [expr {2.5 * $phase / 1e-9}] }
    if {$phase < $half} { return 2.5 }
    if {$phase < $half + 1e-9} { return [expr {2.5 * (1 - ($phase - $half) / 1e-9)}] }
    return 0.0
}

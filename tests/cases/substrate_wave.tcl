# ------------------------------------------------------------------
# substrate_wave.tcl  Synthetic substrate current tables
# ------------------------------------------------------------------
# Writes a wrdata-style table with a 5 MHz clock (1 ns edges from
# 100 ns), VOUT rising 1 V a microsecond from 0 V, and a substrate
# current made of rectangular pulses. Each pulse is {start width
# amplitude} in seconds and amperes, sampled every 0.1 ns.

proc substrate_wave {path pulses {stop 1e-6}} {
    set handle [open $path w]
    puts $handle "time v(clk) v(vout) v(pumpl) v(pumpr) i(vsubstrate)"
    set step 0.1e-9
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t - 100e-9 + 400e-9, 200e-9)}]
        if {$t < 100e-9} {
            set clock 0.0
        } elseif {$phase < 1e-9} {
            set clock [expr {2.5 * $phase / 1e-9}]
        } elseif {$phase < 100e-9} {
            set clock 2.5
        } elseif {$phase < 101e-9} {
            set clock [expr {2.5 * (1 - ($phase - 100e-9) / 1e-9)}]
        } else {
            set clock 0.0
        }
        set current 0.0
        foreach pulse $pulses {
            lassign $pulse start width amplitude
            # half-open interval, so a pulse of n steps holds n steps
            if {$t >= $start - 1e-15 && $t < $start + $width - 1e-15} {
                set current [expr {$current + $amplitude}]
            }
        }
        puts $handle [format "%.12e %.6f %.6f 0 0 %.6e" $t $clock [expr {$t * 1e6}] $current]
    }
    close $handle
}

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# lead_sweep.tcl  Back-conduction against the plate lead
# ------------------------------------------------------------------
# Usage: tclsh scripts/lead_sweep.tcl CORNER GAP START [START ...]
# Runs bench/blocks/lead_sweep.sp at one corner, at VDD 2.5 V and 1.7 V,
# for each start of the rising plate after the falling one, and prints
# one row a point: vdd, start, measured lead, ramps, reverse charge and
# booster back-conduction per edge (worst edge of the last microsecond).

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/lead_sweep.tcl CORNER GAP START \[START ...\]"
    exit 2
}
set corner [lindex $argv 0]
set gap [lindex $argv 1]
set starts [lrange $argv 2 end]
set pins [file join $root build blocks lead_sweep $corner pins.txt]

proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {(\w+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

puts "corner vdd start_ns lead_ns ramp_rise_ns ramp_fall_ns reverse_pc back_pc"
foreach vdd {2.5 1.7} {
    foreach start $starts {
        file delete -force $pins
        set bench [exec tclsh [file join $root scripts blockbench.tcl] lead_sweep $corner \
                       start=${start}n gap=${gap}n vdd=$vdd]
        set charge [exec tclsh [file join $root bench edge_charge.tcl] $pins \
                        reverse=+xtransfer:outl#branch,+xtransfer:outr#branch \
                        back=-xbooster:vdd#branch]
        set result [dict merge [figures $bench] [figures $charge]]
        puts [format "%-8s %.1f %6.2f %7.3f %6.2f %6.2f %7.3f %7.3f" $corner $vdd $start \
                  [dict get $result lead_ns] [dict get $result ramp_rise_ns] \
                  [dict get $result ramp_fall_ns] [dict get $result reverse] \
                  [dict get $result back]]
    }
}

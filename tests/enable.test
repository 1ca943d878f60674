# ------------------------------------------------------------------
# enable.test  Known answers for the EN edge measurements
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set bench   [file join $root bench enable.tcl]
set charge  [file join $root bench edge_charge.tcl]
set scratch [file join $root build tests enable]
source [file join $root tests cases enable_wave.tcl]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
# Runs a script and returns {status output}, stderr included.
proc run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Figures of a finished run as a dict, with its exit status under
# "status" and the two location lines under "shortest" and "worst".
proc measure {dir} {
    global bench
    lassign [run $bench measure $dir] status output
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^shortest phase (\S+ \S+) from \S+ us, placement (\S+)$} $line -> where slot]} {
            dict set figures shortest [list $where $slot]
        } elseif {[regexp {^worst reverse charge at placement (\S+)$} $line -> slot]} {
            dict set figures worst $slot
        }
    }
    return $figures
}

proc near {value expected {tolerance 1e-3}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# Plates that switch after each clock edge (ns after rising, ns after
# falling), left starting low and right high. Both hold through the
# clock edges at 1.3005 us, 1.9005 us and 2.5005 us and the falling
# ones after them, as when the gate closes for one period in each window.
proc plate {initial rising falling {held {12 13 18 19 24 25}}} {
    set switches [enable_wave::switches [expr {$rising * 1e-9}] [expr {$falling * 1e-9}]]
    list $initial [lmap at $switches {
        if {round(($at - 0.1005e-6) / 0.1e-6) in $held} continue
        set at
    }]
}

# 0.5 pC on OUTL after every rising edge and on OUTR after every falling
# one, with some edges given other charges in pC
proc pins {{outl {}} {outr {}}} {
    set left {}
    set right {}
    for {set k 0} {$k <= 28} {incr k} {
        if {$k % 2 == 0} {
            set value [expr {[dict exists $outl $k] ? [dict get $outl $k] : 0.5}]
            lappend left [list $k [expr {$value * 1e-12}]]
        } else {
            set value [expr {[dict exists $outr $k] ? [dict get $outr $k] : 0.5}]
            lappend right [list $k [expr {$value * 1e-12}]]
        }
    }
    foreach {k value} $outl { if {$k % 2} { lappend left [list $k [expr {$value * 1e-12}]] } }
    foreach {k value} $outr { if {$k % 2 == 0} { lappend right [list $k [expr {$value * 1e-12}]] } }
    return [list $left $right]
}

# A plate with extra switches (us) inserted
proc with {plate args} {
    lassign $plate initial switches
    foreach at $args { lappend switches [expr {$at * 1e-6}] }
    list $initial [lsort -real $switches]
}

# Left high 98 ns and low 102 ns, right low 104 ns and high 96 ns
set left  [plate 0 6 4]
set right [plate 1 3 7]

# Writes a case folder and returns its path.
proc case {name left right {charges {}}} {
    global scratch
    if {$charges eq ""} { set charges [pins] }
    set dir [file join $scratch $name]
    enable_wave::write $dir $left $right {*}$charges
    return $dir
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Copy of a case with one file passed through a command on its lines.
proc variant {name from file command} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file copy $from $dir
    set path [file join $dir $file]
    spill $path [join [{*}$command [split [slurp $path] \n]] \n]
    return $dir
}

set normal [case normal $left $right]

# ------------------------------------------------------------------
# Plate phases
# ------------------------------------------------------------------
test enable-1.1 {shortest phase, right plate high, 96 ns} -body {
    set figures [measure $normal]
    list [dict get $figures status] [near [dict get $figures phase_ns] 96.0] \
        [lindex [dict get $figures shortest] 0]
} -result {0 1 {PLATER high}}

test enable-1.2 {every placement reads the same 96 ns} -body {
    set figures [measure $normal]
    lmap slot {rise_before fall_after aperture} {
        near [dict get $figures phase_${slot}_ns] 96.0
    }
} -result {1 1 1}

# With the right plate's delays swapped its low phase is the short one,
# so a measurement that paired the wrong crossings reads 104 ns.
test enable-1.3 {swapped edge, right plate low, 96 ns} -body {
    set figures [measure [case low $left [plate 1 7 3]]]
    list [near [dict get $figures phase_ns] 96.0] [lindex [dict get $figures shortest] 0]
} -result {1 {PLATER low}}

test enable-1.4 {left plate shortest, 95 ns against 96 ns} -body {
    set figures [measure [case left [plate 0 6 1] $right]]
    list [near [dict get $figures phase_ns] 95.0] [lindex [dict get $figures shortest] 0]
} -result {1 {PLATEL high}}

test enable-1.5 {right plate shortest, 95 ns against 96 ns} -body {
    set figures [measure [case right [plate 0 5 1] [plate 1 2 7]]]
    list [near [dict get $figures phase_ns] 95.0] [lindex [dict get $figures shortest] 0]
} -result {1 {PLATER high}}

# A 20 ns dip of the left plate in its high phase after the rising edge
# at 1.7005 us, inside the fall_after window
test enable-1.6 {runt phase of 20 ns} -body {
    set figures [measure [case runt [with $left 1.75 1.77] $right]]
    list [near [dict get $figures phase_ns] 20.0] [dict get $figures shortest] \
        [near [dict get $figures phase_fall_after_ns] 20.0] \
        [near [dict get $figures phase_rise_before_ns] 96.0] \
        [near [dict get $figures phase_aperture_ns] 96.0]
} -result {1 {{PLATEL low} fall_after} 1 1 1}

test enable-1.7 {runts of 20 ns and 30 ns, the shorter first} -body {
    set figures [measure [case early [with $left 1.15 1.17 2.74 2.77] $right]]
    list [near [dict get $figures phase_ns] 20.0] [lindex [dict get $figures shortest] 1] \
        [near [dict get $figures phase_aperture_ns] 30.0]
} -result {1 rise_before 1}

test enable-1.8 {runts of 30 ns and 20 ns, the shorter last} -body {
    set figures [measure [case late [with $left 1.14 1.17 2.75 2.77] $right]]
    list [near [dict get $figures phase_ns] 20.0] [lindex [dict get $figures shortest] 1] \
        [near [dict get $figures phase_rise_before_ns] 30.0]
} -result {1 aperture 1}

# The flop may miss both EN edges at the aperture, so that window needs
# no held period.
test enable-1.9 {no period gated at the aperture} -body {
    set figures [measure [case open [plate 0 6 4 {12 13 18 19}] [plate 1 3 7 {12 13 18 19}]]]
    list [dict get $figures status] [near [dict get $figures phase_ns] 96.0]
} -result {0 1}

# A gate that closes at the edge after the EN fall holds the plates from
# the falling edge before it, which lies before the window.
test enable-1.11 {held phase starting before the window} -body {
    set figures [measure [case early_hold [plate 0 6 4 {8 9 18 19 24 25}] [plate 1 3 7 {8 9 18 19 24 25}]]]
    list [dict get $figures status] [near [dict get $figures phase_ns] 96.0]
} -result {0 1}

# A dip before the first window is left out.
test enable-1.10 {runt before the first window} -body {
    set figures [measure [case before [with $left 0.95 0.96] $right]]
    near [dict get $figures phase_ns] 96.0
} -result 1

# ------------------------------------------------------------------
# Reverse charge per edge
# ------------------------------------------------------------------
test enable-2.1 {0.5 pC at every edge, forward charge left out} -body {
    set figures [measure $normal]
    list [near [dict get $figures reverse_charge] 0.5] \
        {*}[lmap slot {rise_before fall_after aperture} {
            near [dict get $figures reverse_charge_$slot] 0.5
        }]
} -result {1 1 1 1}

test enable-2.2 {1.5 pC at the rising edge at 1.7005 us} -body {
    set figures [measure [case bump $left $right [pins {16 1.5}]]]
    list [near [dict get $figures reverse_charge] 1.5] [dict get $figures worst] \
        [near [dict get $figures reverse_charge_rise_before] 0.5] \
        [near [dict get $figures reverse_charge_aperture] 0.5]
} -result {1 fall_after 1 1}

test enable-2.3 {1.2 pC early and 1.5 pC late} -body {
    set figures [measure [case rising $left $right [pins {10 1.2 26 1.5}]]]
    list [near [dict get $figures reverse_charge] 1.5] [dict get $figures worst] \
        [near [dict get $figures reverse_charge_rise_before] 1.2]
} -result {1 aperture 1}

test enable-2.4 {1.5 pC early and 1.2 pC late} -body {
    set figures [measure [case falling $left $right [pins {10 1.5 26 1.2}]]]
    list [near [dict get $figures reverse_charge] 1.5] [dict get $figures worst] \
        [near [dict get $figures reverse_charge_aperture] 1.2]
} -result {1 rise_before 1}

test enable-2.5 {both pins at one edge add, 0.6 pC and 0.7 pC} -body {
    set figures [measure [case sum $left $right [pins {16 0.6} {16 0.7}]]]
    near [dict get $figures reverse_charge] 1.3
} -result 1

test enable-2.6 {4 pC at an edge before the first window is left out} -body {
    set figures [measure [case outside $left $right [pins {8 4.0}]]]
    near [dict get $figures reverse_charge] 0.5
} -result 1

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------
proc failed {dir} {
    global bench
    lassign [run $bench measure $dir] status output
    list $status [regexp -line {^(phase_ns|reverse_charge) = } $output]
}

test enable-3.1 {missing folder} -body {
    failed [file join $scratch absent]
} -result {1 0}

foreach {number file} {2 enable_plates.txt 3 enable_pins.txt 4 enable_schedule.txt} {
    test enable-3.$number "missing $file" -body {
        set dir [variant missing_$number $normal $file {apply {lines {list}}}]
        file delete [file join $dir $file]
        failed $dir
    } -result {1 0}
}

test enable-3.5 {garbled plate value} -body {
    failed [variant garbled $normal enable_plates.txt {apply {lines {
        set fields [regexp -all -inline {\S+} [lindex $lines 6000]]
        lset lines 6000 [join [lreplace $fields 3 3 1.2x] " "]
        return $lines
    }}}]
} -result {1 0}

test enable-3.6 {plate row cut short} -body {
    failed [variant short $normal enable_plates.txt {apply {lines {
        set fields [regexp -all -inline {\S+} [lindex $lines 6000]]
        lset lines 6000 [join [lrange $fields 0 end-1] " "]
        return $lines
    }}}]
} -result {1 0}

test enable-3.7 {missing plate column} -body {
    failed [variant nocolumn $normal enable_plates.txt {apply {lines {
        lset lines 0 [string map {v(plater) v(platex)} [lindex $lines 0]]
        return $lines
    }}}]
} -result {1 0}

test enable-3.8 {garbled pin value} -body {
    failed [variant pins $normal enable_pins.txt {apply {lines {
        set fields [regexp -all -inline {\S+} [lindex $lines 7000]]
        lset lines 7000 [join [lreplace $fields 2 2 nan] " "]
        return $lines
    }}}]
} -result {1 0}

test enable-3.9 {garbled schedule line} -body {
    failed [variant schedule $normal enable_schedule.txt {apply {lines {
        lset lines 2 "fall_after 1.6e-6 2.2e-6 1.625e-6"
        return $lines
    }}}]
} -result {1 0}

test enable-3.10 {gap between windows} -body {
    failed [variant gap $normal enable_schedule.txt {apply {lines {
        lset lines 2 [string map {1.6e-06 1.65e-06 1.6e-6 1.65e-6} [lindex $lines 2]]
        return $lines
    }}}]
} -result {1 0}

test enable-3.11 {empty schedule} -body {
    failed [variant empty $normal enable_schedule.txt {apply {lines {list "# nothing"}}}]
} -result {1 0}

test enable-3.12 {plates stopped in the last window} -body {
    set stop {apply {{plate} {
        lassign $plate initial switches
        list $initial [lmap at $switches { if {$at > 2.15e-6} continue; set at }]
    }}}
    failed [case stopped [{*}$stop $left] [{*}$stop $right]]
} -result {1 0}

test enable-3.13 {plates never held at fall_after} -body {
    failed [case free [plate 0 6 4 {12 13 24 25}] [plate 1 3 7 {12 13 24 25}]]
} -result {1 0}

test enable-3.14 {bench without signoff's environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    lassign [run $bench] status output
    array set ::env $saved
    list $status [string match *SIGNOFF_HEADER* $output]
} -result {1 1}

test enable-3.15 {measure without a folder} -body {
    lindex [run $bench measure] 0
} -result 1

# ------------------------------------------------------------------
# Window of the per-edge charge
# ------------------------------------------------------------------
set bumps [case window $left $right [pins {8 4.0 16 1.5}]]
set table [file join $bumps enable_pins.txt]
set spec  charge=+xtransfer:outl#branch,+xtransfer:outr#branch

test enable-4.1 {edges from 1.6 us to 2.2 us read the 1.5 pC edge} -body {
    run $charge -from 1.6e-6 -to 2.2e-6 $table $spec
} -result {0 {charge = 1.5000}}

test enable-4.2 {without options, the last 1 us reads 0.5 pC} -body {
    run $charge $table $spec
} -result {0 {charge = 0.5000}}

test enable-4.3 {from 0, the 4 pC edge at 0.9005 us counts} -body {
    run $charge -from 0 $table $spec
} -result {0 {charge = 4.0000}}

test enable-4.4 {up to 1.65 us, the 1.5 pC edge is left out} -body {
    run $charge -from 1e-6 -to 1.65e-6 $table $spec
} -result {0 {charge = 0.5000}}

test enable-4.5 {an edge on the limit counts, to within the slack} -body {
    run $charge -from 1.7005e-6 -to 1.8005e-6 $table $spec
} -result {0 {charge = 1.5000}}

test enable-4.6 {window ending before it starts} -body {
    lindex [run $charge -from 2e-6 -to 1e-6 $table $spec] 0
} -result 1

test enable-4.7 {time that is not a number} -body {
    lindex [run $charge -from 1us $table $spec] 0
} -result 1

test enable-4.8 {option without a value} -body {
    lindex [run $charge -to $table $spec] 0
} -result 1

test enable-4.9 {unknown option} -body {
    lindex [run $charge -window 1e-6 $table $spec] 0
} -result 1

test enable-4.10 {a single edge in the window} -body {
    lindex [run $charge -from 2.75e-6 $table $spec] 0
} -result 1

cleanupTests

#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# enable.tcl  Plate phases and reverse charge over EN edges
# ------------------------------------------------------------------
# Usage: tclsh bench/enable.tcl             the bench, under signoff
#        tclsh bench/enable.tcl measure DIR the figures of a finished run
set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here environment.tcl]

proc fail {message} {
    puts stderr "enable bench: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------
# Plate phases
# ------------------------------------------------------------------
# Every phase of one plate that starts at or after a time, as a list of
# {length start level}, from its mid-swing crossings. A phase needs
# both of its crossings, so the last one of the table is left out.
proc plate_phases {columns name from} {
    set time [dict get $columns time]
    set crossings {}
    foreach {at direction} [waveform::edges $time [waveform::column $columns $name]] {
        if {$at >= $from} { lappend crossings $at $direction }
    }
    set phases {}
    for {set i 0} {$i + 3 < [llength $crossings]} {incr i 2} {
        set start [lindex $crossings $i]
        set level [expr {[lindex $crossings [expr {$i + 1}]] > 0 ? "high" : "low"}]
        set length [expr {[lindex $crossings [expr {$i + 2}]] - $start}]
        lappend phases [list $length $start $level]
    }
    return $phases
}

# ------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------
# One line a placement: name, first and last time of its window, and the
# times at which EN falls and rises. The windows must follow each other
# without a gap.
proc read_schedule {path} {
    set slots {}
    set row 0
    set previous {}
    foreach line [split [read_file $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            fail "$path line $row has [llength $fields] fields, expected 5"
        }
        lassign $fields name from to fall rise
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail "$path line $row: bad placement name '$name'"
        }
        foreach value [list $from $to $fall $rise] {
            if {![string is double -strict $value]} {
                fail "$path line $row: '$value' is not a number"
            }
        }
        if {$to <= $from} { fail "$path line $row: the window ends before it starts" }
        if {$previous ne "" && abs($from - $previous) > 1e-15} {
            fail "$path line $row: the window does not start where the last one ended"
        }
        set previous $to
        lappend slots [list $name [expr {double($from)}] [expr {double($to)}] \
                           [expr {double($fall)}] [expr {double($rise)}]]
    }
    if {$slots eq ""} { fail "$path holds no placement" }
    return $slots
}

# ------------------------------------------------------------------
# Figures of a finished run
# ------------------------------------------------------------------
# The shortest plate phase and the worst reverse charge per edge, for
# every placement and over the whole sequence. Nothing is printed until
# every figure has been found.
proc measure {dir} {
    global here
    set slots [read_schedule [file join $dir enable_schedule.txt]]
    set start [lindex $slots 0 1]
    set columns [waveform::read [file join $dir enable_plates.txt]]

    set rising {}
    foreach {at direction} [waveform::edges [dict get $columns time] \
                                [waveform::column $columns v(clk)]] {
        if {$direction > 0} { lappend rising $at }
    }
    if {[llength $rising] < 2} { fail "v(clk) has fewer than two rising edges" }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]

    set phases {}
    foreach {plate name} {PLATEL v(platel) PLATER v(plater)} {
        foreach phase [plate_phases $columns $name [expr {$start - 2 * $period}]] {
            lappend phases [linsert $phase end $plate]
        }
    }

    set lines {}
    set shortest {}
    set worst {}
    foreach slot $slots {
        lassign $slot name from to
        # Every EN edge must have stopped the pump, or the rows would pass
        # on a gate that EN never reached. A held phase may start before
        # the window when the gate closes early. At the aperture the flop
        # may miss both edges.
        set best {}
        set held 0
        foreach phase $phases {
            lassign $phase length begin
            if {$length > 1.5 * $period && $begin < $to && $begin + $length > $from} {
                set held 1
            }
            if {$begin < $from || $begin >= $to} continue
            if {$best eq "" || $length < [lindex $best 0]} { set best $phase }
        }
        if {$best eq ""} { fail "no whole plate phase starts in the window of $name" }
        if {!$held && $name ne "aperture"} {
            fail "the plates never held for a period at placement $name"
        }
        if {$shortest eq "" || [lindex $best 0] < [lindex $shortest 0]} {
            set shortest [linsert $best end $name]
        }

        set pins [file join $dir enable_pins.txt]
        set script [file join $here edge_charge.tcl]
        if {[catch {exec [info nameofexecutable] $script -from $from -to $to $pins \
                        charge=+xtransfer:outl#branch,+xtransfer:outr#branch 2>@1} output]} {
            fail "reverse charge of $name: $output"
        }
        if {![regexp {^charge = (\S+)$} [string trim $output] -> charge]
                || ![string is double -strict $charge]} {
            fail "reverse charge of $name: unexpected output '$output'"
        }
        if {$worst eq "" || $charge > [lindex $worst 0]} {
            set worst [list $charge $name]
        }
        lappend lines [format "phase_%s_ns = %.4f" $name [expr {[lindex $best 0] * 1e9}]]
        lappend lines [format "reverse_charge_%s = %.4f" $name $charge]
    }

    lassign $shortest length begin level plate name
    puts [format "phase_ns = %.4f" [expr {$length * 1e9}]]
    puts [format "reverse_charge = %.4f" [lindex $worst 0]]
    puts [format "shortest phase %s %s from %.5f us, placement %s" \
              $plate $level [expr {$begin * 1e6}] $name]
    puts "worst reverse charge at placement [lindex $worst 1]"
    puts [join $lines \n]
}

if {[lindex $argv 0] eq "measure"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/enable.tcl measure DIR"
        exit 1
    }
    measure [lindex $argv 1]
    exit 0
}
if {[llength $argv] != 0} {
    puts stderr "usage: tclsh bench/enable.tcl \[measure DIR\]"
    exit 1
}

# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------
environment::check {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} ngspice
set dir $::env(SIGNOFF_DIR)
set vdd [expr {double($::env(SIGNOFF_VDD))}]
puts "enable bench at $::env(SIGNOFF_CORNER), VDD $vdd V"

# One run at a time, because signoff already runs a corner a core.
# Returns the run's wall time in seconds.
proc simulate {name title body} {
    global dir
    set folder [file join $dir $name]
    file mkdir $folder
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    write_file [file join $folder $name.sp] [join [list \
        $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        {*}$body \
        ".end" ""] \n]
    set started [clock milliseconds]
    set script "cd '$folder' && OMP_NUM_THREADS=1 exec ngspice -b $name.sp > $name.log 2>&1"
    set failed [catch {exec sh -c $script}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [file join $folder $name.log]
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {^\s*error|aborted|too small} $line]} {
            fail "$name run: [string trim $line] (see $log)"
        }
    }
    if {$failed} { fail "the ngspice run $name failed (see $log)" }
    return $seconds
}

# ------------------------------------------------------------------
# Clock gate aperture
# ------------------------------------------------------------------
set gate_s [simulate gate "kordo clock gate aperture" \
                [list ".include [file join $here enable_gate.sp]"]]
set text [read_file [file join $dir gate gate.log]]
foreach direction {fall rise} {
    if {![regexp -line "^aperture $direction (\\S+) (\\S+) (\\S+) (\\S+)\\s*\$" $text \
              -> whole part longest nominal]} {
        fail "the gate run printed no aperture for EN $direction"
    }
    foreach value [list $whole $part $longest $nominal] {
        if {![string is double -strict $value]} {
            fail "the gate run printed '$value' for EN $direction"
        }
    }
    set aperture($direction) [expr {$whole * 1e-12 + $part * 1e-15}]
    set longest_ns($direction) $longest
    set nominal_ns($direction) $nominal
}

# ------------------------------------------------------------------
# EN sequence
# ------------------------------------------------------------------
# Offsets are taken between the starts of the EN and CLK source edges,
# which are alike (1 ns through 200 ohm). Just before and just after are
# 0.5 ns. On the schematic, at the three corners, the clock-to-enq delay
# is 0.7 ns to 0.9 ns, an EN edge up to 0.2 ns before the falling CLK
# edge still slows it, and one 0.2 ns to 0.35 ns after that edge still
# pulls the master node past mid-swing before the keeper restores it. An
# EN edge 0.5 ns away does neither, so 0.5 ns lies just outside the
# gate's own timing window there. Drawn, the delay is 2.4 ns to 2.6 ns
# at tt and 2.5 V. The aperture placement falls at one balance point and
# rises at the other, wherever the gate puts them.
set tclk    200e-9
set tsettle 1e-6
set just    0.5e-9
set placements [list \
    rise_before  rise [expr {-$just}] [expr {-$just}] \
    rise_after   rise $just           $just \
    fall_before  fall [expr {-$just}] [expr {-$just}] \
    fall_after   fall $just           $just \
    aperture     fall $aperture(fall) $aperture(rise) \
    high_middle  rise [expr {$tclk / 4}] [expr {$tclk / 4}] \
    low_middle   fall [expr {$tclk / 4}] [expr {$tclk / 4}]]

# First CLK source edge of a direction at or after a time.
proc edge_after {direction t} {
    global tclk
    set base [expr {$direction eq "rise" ? $tclk / 2 : $tclk}]
    set count [expr {ceil(($t - $base) / $tclk - 1e-6)}]
    return [expr {$base + $count * $tclk}]
}

# EN stays low for one period. The flop takes EN high at the first
# falling edge whose balance point lies at least the guard after the
# rise, so an edge inside the aperture counts as missed, and the pump
# restarts at the next rising edge. The next placement waits one period
# after that restart.
set guard 0.1e-9
set earliest $tsettle
set slots {}
foreach {name direction fall_offset rise_offset} $placements {
    set edge [edge_after $direction [expr {$earliest - $fall_offset}]]
    set fall [expr {$edge + $fall_offset}]
    set rise [expr {$edge + $tclk + $rise_offset}]
    set taken [edge_after fall [expr {$rise - $aperture(rise) + $guard}]]
    set restart [edge_after rise $taken]
    lappend slots [list $name $fall $rise]
    set earliest [expr {$restart + $tclk}]
}
# The odd 3.7 ps keeps the stop time off the grid of breakpoints and
# steps, where a run can end one rounding error short and fail.
set tstop [expr {$restart + $tclk + $tclk / 10 + 3.7e-12}]

# Windows start an eighth of a period before each EN fall, which is
# never within 24 ns of a CLK edge.
set schedule "# placement from to fall rise (s)\n"
set points [list 0 $vdd]
for {set i 0} {$i < [llength $slots]} {incr i} {
    lassign [lindex $slots $i] name fall rise
    set from [expr {$fall - $tclk / 8}]
    if {$i + 1 < [llength $slots]} {
        set to [expr {[lindex $slots [expr {$i + 1}] 1] - $tclk / 8}]
    } else {
        set to $tstop
    }
    append schedule [format "%-12s %.15g %.15g %.15g %.15g\n" $name $from $to $fall $rise]
    lappend points $fall $vdd [expr {$fall + 1e-9}] 0 $rise 0 [expr {$rise + 1e-9}] $vdd
    if {$name eq "aperture"} {
        set fine [list [expr {$fall - $aperture(fall)}] [expr {$rise - $aperture(rise)}]]
    }
}
file mkdir [file join $dir kordo]
write_file [file join $dir kordo enable_schedule.txt] $schedule

# EN's level at a time, between the corners of its PWL.
proc level_at {points t} {
    set previous {}
    foreach {corner value} $points {
        if {$corner >= $t} {
            if {$previous eq ""} { return $value }
            lassign $previous before level
            return [expr {$level + ($value - $level) * ($t - $before) / ($corner - $before)}]
        }
        set previous [list $corner $value]
    }
    return [lindex $points end]
}

# At 0.1 ns the flop decides by the order of the EN and CLK breakpoints
# and misses an EN edge at the aperture outright. Collinear PWL points
# every 10 ps, from 0.5 ns before each of those falling CLK edges to 3 ns
# after, hold the step that the aperture search used while the flop
# resolves.
set merged {}
foreach {t v} $points { lappend merged [list $t $v] }
foreach edge $fine {
    for {set k -50} {$k <= 300} {incr k} {
        set t [expr {$edge + $k * 10e-12}]
        lappend merged [list $t [level_at $points $t]]
    }
}
set merged [lsort -real -index 0 $merged]
set source "VENABLE ENSRC  0    PWL("
set last -1.0
foreach point $merged {
    lassign $point t v
    if {$t - $last < 1e-15} continue
    append source [format "\n+ %.15g %.9g" $t $v]
    set last $t
}
append source ")"

# ------------------------------------------------------------------
# Kordo run
# ------------------------------------------------------------------
set kordo_s [simulate kordo "kordo over EN edges about the CLK edges" [list \
    [format ".param tclk=%.6g tsettle=%.6g tstop=%.15g" $tclk $tsettle $tstop] \
    $source \
    ".include [file join $here enable.sp]"]]

set text [read_file [file join $dir kordo kordo.log]]
if {![regexp -line {^vout_drift_mv = (\S+)\s*$} $text -> drift]
        || ![string is double -strict $drift]} {
    fail "the kordo run printed no VOUT drift"
}

# Flop at the two falling CLK edges of the aperture placement: its
# clock-to-enq delay where enq switched, else how far enq strayed
set columns [waveform::read [file join $dir kordo enable_plates.txt]]
set time [dict get $columns time]
set enq [waveform::column $columns v(xnonoverlap.enq)]
set clocks [waveform::edges $time [waveform::column $columns v(clk)]]
set switches [waveform::edges $time $enq]
set flop {}
foreach direction {fall rise} edge $fine {
    set clock {}
    foreach {at sense} $clocks {
        if {$sense < 0 && abs($at - $edge) < 5e-9} { set clock $at }
    }
    if {$clock eq ""} { fail "no falling CLK edge at [format %.5f [expr {$edge * 1e6}]] us" }
    set held [waveform::at $time $enq $clock]
    lassign [waveform::extremes $time $enq $clock [expr {$clock + $tclk / 2}]] lowest highest
    set stray [expr {$held > $vdd / 2 ? $lowest : $highest}]
    set line [format "EN %s at the aperture of the falling CLK edge at %.5f us: enq holds, straying to %.3f V" \
                  $direction [expr {$clock * 1e6}] $stray]
    foreach {at sense} $switches {
        if {$at >= $clock && $at < $clock + $tclk / 2} {
            set line [format "EN %s at the aperture of the falling CLK edge at %.5f us: enq %s %.4f ns after it" \
                          $direction [expr {$clock * 1e6}] [expr {$sense > 0 ? "rises" : "falls"}] \
                          [expr {($at - $clock) * 1e9}]]
            break
        }
    }
    lappend flop $line
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
foreach direction {fall rise} {
    puts [format "aperture_%s_ps = %.4f" $direction [expr {$aperture($direction) * 1e12}]]
    puts [format "clk_to_enq_%s_ns = %.4f" $direction $longest_ns($direction)]
    puts [format "clk_to_enq_%s_nominal_ns = %.4f" $direction $nominal_ns($direction)]
}
puts [format "vout_drift_mv = %.4f" $drift]
puts [join $flop \n]
measure [file join $dir kordo]
puts [format "sequence_us = %.4f" [expr {($tstop - $tsettle) * 1e6}]]
puts [format "gate_s = %.1f" $gate_s]
puts [format "kordo_s = %.1f" $kordo_s]

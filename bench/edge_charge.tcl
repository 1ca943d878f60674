#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# edge_charge.tcl  One-way charge per clock edge
# ------------------------------------------------------------------
# Usage: tclsh bench/edge_charge.tcl [-from SECONDS] [-to SECONDS]
#            FILE FIGURE=SPEC [FIGURE=SPEC ...]
# FILE is written by wrdata after "set wr_singlescale" and "set wr_vecnames"
# and holds v(clk). SPEC lists columns separated by commas, each prefixed
# by + to integrate only its positive part or by - for only its negative
# part. FIGURE is the largest sum over the clock edges of the last 1 us,
# taken over the half period after each edge, printed in pC. -from and
# -to take the edges between two other times instead. Each edge is still
# integrated over the half period after it, which must end within FILE.
#
# ngspice 45 ignores ".probe I(X1,OUTL)" with a warning, since it takes
# a subcircuit pin only by its position in the port list. For transfer
# (PUMPL PUMPR OUTL OUTR VOUT LSL LSR) the probes are therefore
# ".probe I(Xtransfer,3) I(Xtransfer,4)", and the vectors are named
# xtransfer:outl#branch and xtransfer:outr#branch. wrdata heads each
# column with the name as written in its command, so the same current
# asked for as i(xtransfer:outl) is headed i(xtransfer:outl), and the
# clock must be asked for as v(clk), not clk. A pin current is positive
# into the instance pin, so current from VOUT into the pump node is the
# + part:
#     reverse_charge=+xtransfer:outl#branch,+xtransfer:outr#branch

source [file join [file dirname [info script]] waveform.tcl]

set window 1e-6

proc fail {message} {
    waveform::fail $message
}

proc usage {} {
    puts stderr "usage: tclsh bench/edge_charge.tcl \[-from SECONDS\] \[-to SECONDS\] FILE FIGURE=SPEC \[FIGURE=SPEC ...\]"
    exit 1
}

# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------
set limits {}
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    set value [lindex $argv 1]
    if {$option ni {-from -to} || [llength $argv] < 2} usage
    if {![string is double -strict $value]} {
        fail "$option takes a time in seconds, not '$value'"
    }
    dict set limits $option [expr {double($value)}]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} usage
set path [lindex $argv 0]
set figures {}
foreach argument [lrange $argv 1 end] {
    set split [string first = $argument]
    if {$split < 1} usage
    set figure [string range $argument 0 [expr {$split - 1}]]
    set spec [string range $argument [expr {$split + 1}] end]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $figure]} {
        fail "bad figure name '$figure'"
    }
    set terms {}
    foreach item [split $spec ,] {
        set sign [string index $item 0]
        set name [string range $item 1 end]
        if {$sign ni {+ -} || $name eq ""} {
            fail "bad term '$item' in $figure, expected +NAME or -NAME"
        }
        lappend terms [expr {$sign eq "+" ? 1.0 : -1.0}] $name
    }
    lappend figures $figure $terms
}

# ------------------------------------------------------------------
# Table and clock edges
# ------------------------------------------------------------------
set columns [waveform::read $path]
set times [dict get $columns time]
set rowCount [llength $times]
foreach {figure terms} $figures {
    foreach {sign name} $terms {
        set data($name) [waveform::column $columns $name]
    }
}

set edges {}
set rising {}
foreach {edge direction} [waveform::edges $times [waveform::column $columns v(clk)]] {
    lappend edges $edge
    if {$direction > 0} { lappend rising $edge }
}
if {[llength $rising] < 2} {
    fail "v(clk) has fewer than two rising edges in $path"
}
set half [expr {([lindex $rising end] - [lindex $rising 0]) \
                / ([llength $rising] - 1) / 2.0}]

# Edge times are interpolated, so the window limits allow a slack far
# below one time step to keep an edge that falls exactly on a limit.
set slack [expr {$half * 1e-6}]
set end [lindex $times end]
set from [expr {[dict exists $limits -from] ? [dict get $limits -from] : $end - $window}]
set to [expr {[dict exists $limits -to] ? [dict get $limits -to] : $end}]
if {$to <= $from} {
    fail "-to ($to s) is not later than -from ($from s)"
}
set selected {}
foreach edge $edges {
    if {$edge >= $from - $slack && $edge <= $to + $slack && $edge + $half <= $end + $slack} {
        lappend selected $edge
    }
}
if {[llength $selected] < 2} {
    if {$limits eq ""} {
        fail "fewer than two clock edges in the last 1 us of $path"
    }
    fail "fewer than two clock edges from $from s to $to s in $path"
}

# ------------------------------------------------------------------
# Clipped integral
# ------------------------------------------------------------------
# Positive part of sign * y over from..to, with y linear between rows.
# A step whose ends differ in sign is split at its zero crossing.
proc clipped {values sign from to} {
    global times rowCount
    set lower 0
    set upper [expr {$rowCount - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $times $middle] <= $from} {
            set lower $middle
        } else {
            set upper $middle
        }
    }

    set sum 0.0
    for {set i $lower} {$i < $rowCount - 1} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times [expr {$i + 1}]]
        if {$ta >= $to} break
        set ya [expr {$sign * [lindex $values $i]}]
        set yb [expr {$sign * [lindex $values [expr {$i + 1}]]}]
        set t0 [expr {max($ta, $from)}]
        set t1 [expr {min($tb, $to)}]
        if {$t1 <= $t0} continue
        set slope [expr {($yb - $ya) / ($tb - $ta)}]
        set y0 [expr {$ya + $slope * ($t0 - $ta)}]
        set y1 [expr {$ya + $slope * ($t1 - $ta)}]
        if {$y0 >= 0 && $y1 >= 0} {
            set sum [expr {$sum + ($y0 + $y1) / 2.0 * ($t1 - $t0)}]
        } elseif {$y0 > 0} {
            set crossing [expr {$t0 + $y0 / ($y0 - $y1) * ($t1 - $t0)}]
            set sum [expr {$sum + $y0 / 2.0 * ($crossing - $t0)}]
        } elseif {$y1 > 0} {
            set crossing [expr {$t0 + $y0 / ($y0 - $y1) * ($t1 - $t0)}]
            set sum [expr {$sum + $y1 / 2.0 * ($t1 - $crossing)}]
        }
    }
    return $sum
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
# Every figure is computed before any is printed, so a failure leaves
# no partial result behind.
set results {}
foreach {figure terms} $figures {
    set worst 0.0
    foreach edge $selected {
        set stop [expr {min($edge + $half, $end)}]
        set charge 0.0
        foreach {sign name} $terms {
            set values $data($name)
            set charge [expr {$charge + [clipped $values $sign $edge $stop]}]
        }
        set worst [expr {max($worst, $charge)}]
    }
    lappend results $figure [expr {$worst * 1e12}]
}
foreach {figure value} $results {
    puts [format "%s = %.4f" $figure $value]
}

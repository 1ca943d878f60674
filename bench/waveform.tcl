# ------------------------------------------------------------------
# waveform.tcl  Reading and measuring ngspice wrdata tables
# ------------------------------------------------------------------
# A table is written after "set wr_singlescale" and "set wr_vecnames":
# one header line of vector names, then rows of numbers, time first.

namespace eval waveform {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc waveform::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
# Returns a dict from lower-case vector name to a list of values, with
# the first column also under the name "time". A name that appears twice
# keeps its first column, because wrdata can repeat the time column.
# Rows of equal time are accepted: ngspice can place a point a fraction
# of a femtosecond before a breakpoint, which prints as the same time.
proc waveform::read {path} {
    variable number
    if {[catch {
        set handle [open $path r]
        set text [::read $handle]
        close $handle
    } message]} {
        fail "cannot read $path: $message"
    }
    set lines [split $text \n]
    set header {}
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] ne ""} {
            set header [string tolower [regexp -all -inline {\S+} $line]]
            break
        }
    }
    if {$header eq ""} { fail "$path is empty" }
    set count [llength $header]
    set pattern "^\\s*${number}(\\s+${number}){[expr {$count - 1}]}\\s*\$"

    for {set i 0} {$i < $count} {incr i} { set data($i) {} }
    set previous {}
    foreach line [lrange $lines $row end] {
        incr row
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            fail "$path line $row has [llength $fields] values, expected $count"
        }
        if {![regexp $pattern $line]} {
            foreach field $fields {
                if {![regexp "^$number\$" $field]} {
                    fail "$path line $row: '$field' is not a number"
                }
            }
        }
        set now [lindex $fields 0]
        if {$previous ne "" && $now < $previous} {
            fail "$path line $row: time $now is earlier than $previous"
        }
        set previous $now
        for {set i 0} {$i < $count} {incr i} {
            lappend data($i) [expr {double([lindex $fields $i])}]
        }
    }
    if {[llength $data(0)] < 2} { fail "$path holds fewer than two rows of data" }

    set columns [dict create time $data(0)]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $header $i]
        if {![dict exists $columns $name]} { dict set columns $name $data($i) }
    }
    return $columns
}

proc waveform::column {columns name} {
    set key [string tolower $name]
    if {![dict exists $columns $key]} { fail "no column $name" }
    return [dict get $columns $key]
}

# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------
# Crossings of the midpoint between a signal's extremes, interpolated,
# as a flat list of time and direction (+1 rising, -1 falling).
proc waveform::edges {time signal} {
    set low [tcl::mathfunc::min {*}$signal]
    set high [tcl::mathfunc::max {*}$signal]
    if {$high - $low <= 0} { return {} }
    set mid [expr {($low + $high) / 2.0}]
    set edges {}
    set t0 [lindex $time 0]
    set v0 [lindex $signal 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $signal 1 end] {
        if {($v0 < $mid) != ($v1 < $mid)} {
            set at [expr {$t0 + ($mid - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend edges $at [expr {$v1 > $v0 ? 1 : -1}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

# ------------------------------------------------------------------
# Measures over an interval
# ------------------------------------------------------------------
# Value at time t by linear interpolation.
proc waveform::at {time signal t} {
    set t0 [lindex $time 0]
    set v0 [lindex $signal 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $signal 1 end] {
        if {$t1 >= $t} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($t - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Samples inside (from, to) with the interpolated end points added.
proc waveform::slice {time signal from to} {
    set times [list $from]
    set values [list [at $time $signal $from]]
    foreach t $time v $signal {
        if {$t > $from && $t < $to} {
            lappend times $t
            lappend values $v
        }
    }
    lappend times $to
    lappend values [at $time $signal $to]
    return [list $times $values]
}

# Trapezoidal integral from one time to another.
proc waveform::integral {time signal from to} {
    lassign [slice $time $signal $from $to] times values
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $sum
}

# Lowest and highest value from one time to another.
proc waveform::extremes {time signal from to} {
    lassign [slice $time $signal $from $to] times values
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Largest deviation from a level between two times, and when it falls,
# as {deviation time}. The first of equal deviations is kept.
proc waveform::peak {time signal from to level} {
    lassign [slice $time $signal $from $to] times values
    set worst -1.0
    set when $from
    foreach t $times v $values {
        set deviation [expr {abs($v - $level)}]
        if {$deviation > $worst} {
            set worst $deviation
            set when $t
        }
    }
    return [list $worst $when]
}

# Die supply bounce over the whole clock cycles (rising edge to rising
# edge) that start at or after a time. Each cycle's mean is the time
# average of the supply over it. Returns {windowed windowed_after
# cycle cycle_after}: the largest deviation from the cycle mean within
# a window after any clock edge and the time of that peak after its
# edge, then the largest deviation anywhere in a cycle and the time of
# that peak after the clock edge before it.
proc waveform::bounce {time clock supply from {after 10e-9}} {
    set edges [edges $time $clock]
    set rising {}
    foreach {at direction} $edges {
        if {$direction > 0 && $at >= $from - 1e-12} { lappend rising $at }
    }
    if {[llength $rising] < 2} {
        fail "no whole clock cycle after $from s"
    }
    set worst -1.0
    set worst_after 0.0
    set worst_cycle -1.0
    set cycle_after 0.0
    foreach begin [lrange $rising 0 end-1] end [lrange $rising 1 end] {
        set mean [expr {[integral $time $supply $begin $end] / ($end - $begin)}]
        lassign [peak $time $supply $begin $end $mean] deviation at
        if {$deviation > $worst_cycle} {
            set worst_cycle $deviation
            set last $begin
            foreach {edge direction} $edges {
                if {$edge <= $at} { set last $edge }
            }
            set cycle_after [expr {$at - $last}]
        }
        foreach {edge direction} $edges {
            if {$edge < $begin - 1e-12 || $edge >= $end - 1e-12} continue
            lassign [peak $time $supply $edge [expr {$edge + $after}] $mean] deviation at
            if {$deviation > $worst} {
                set worst $deviation
                set worst_after [expr {$at - $edge}]
            }
        }
    }
    return [list $worst $worst_after $worst_cycle $cycle_after]
}

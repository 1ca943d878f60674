#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# merge_fingers.tcl  Parallel MOS fingers of an extraction as one device
# ------------------------------------------------------------------
# Usage: tclsh scripts/merge_fingers.tcl IN OUT
#
# Magic extracts every finger as a device of its own. Fingers with the
# same gate, bulk, model, width and length between the same two nets
# are one device with m fingers, whichever side each took as its drain.
# The junction areas and perimeters of the merged line are the mean of
# its fingers, taken on the merged line's own drain and source, so that
# m times them is the sum. Every other line passes through unchanged.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# Instance lines of the kit's MOS models, whose terminals are d g s b
proc is_mos {fields} {
    expr {[llength $fields] >= 6 && [string match -nocase x* [lindex $fields 0]]
          && [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]}
}

proc parameters {line fields} {
    set values [dict create m 1]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $field -> name value]
            || ![string is double -strict $value]} {
            fail "not a parameter '$field' in: $line"
        }
        dict set values $name $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $values $name]} { fail "no $name in: $line" }
    }
    return $values
}

# ------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------
proc merge {lines} {
    set out {}
    set groups [dict create]
    foreach line $lines {
        set fields [regexp -inline -all {\S+} $line]
        if {![is_mos $fields]} {
            lappend out [list line $line]
            continue
        }
        lassign $fields name drain gate source bulk model
        set values [parameters $line $fields]
        set others [dict remove $values w l ad as pd ps m]
        set key [list [lsort [list $drain $source]] $gate $bulk $model \
                     [dict get $values w] [dict get $values l] [lsort -stride 2 $others]]
        set count [dict get $values m]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain gate $gate \
                source $source bulk $bulk model $model values $values \
                count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        if {$drain eq [dict get $group drain]} {
            set sides {ad ad as as pd pd ps ps}
        } else {
            set sides {ad as as ad pd ps ps pd}
        }
        foreach {to from} $sides {
            dict set group $to [expr {[dict get $group $to] + $count * [dict get $values $from]}]
        }
        dict set group count [expr {[dict get $group count] + $count}]
        dict set groups $key $group
    }

    set result {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        set group [dict get $groups $value]
        set count [dict get $group count]
        set values [dict get $group values]
        set text [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
                      [dict get $group source] [dict get $group bulk] [dict get $group model]]
        foreach name {ad pd as ps} {
            lappend text [format %s=%.6g $name [expr {[dict get $group $name] / $count}]]
        }
        foreach {name number} [dict remove $values ad pd as ps m] {
            lappend text $name=$number
        }
        if {$count != 1} { lappend text m=[format %.6g $count] }
        lappend result [join $text " "]
    }
    return $result
}

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
# Continuation lines are joined first, since a device may span several.
proc read_lines {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} { fail "continuation with nothing before it in $path" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    if {![regexp -line {^\.subckt } [join $lines \n]]} { fail "no subcircuit in $path" }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN OUT"
        exit 2
    }
    lassign $argv source target
    set lines [merge [read_lines $source]]
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts $handle "* [file rootname [file tail $source]], Magic's extraction with parallel fingers merged by scripts/merge_fingers.tcl"
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# ------------------------------------------------------------------
# merge_fingers.test  Known answers for the finger merge
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set script  [file join $root scripts merge_fingers.tcl]
set known   [file join $root tests cases merge_fingers.spice]
set scratch [file join $root build tests merge_fingers]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc run {source} {
    global script scratch
    set target [file join $scratch merged.spice]
    file delete -force $target
    set status [catch {exec [info nameofexecutable] $script $source $target 2>@1} output]
    if {$status} { return [list $status $output] }
    set handle [open $target r]
    set text [read $handle]
    close $handle
    return [list 0 $text]
}

# The device line of a name, as a dict of its parameters with its nets
proc device {text name} {
    foreach line [split $text \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[lindex $fields 0] ne $name} continue
        set result [dict create nets [lrange $fields 1 4]]
        foreach field [lrange $fields 6 end] {
            lassign [split $field =] key value
            dict set result $key $value
        }
        return $result
    }
    return {}
}

proc garbled {name text} {
    global scratch
    set path [file join $scratch $name.spice]
    set handle [open $path w]
    puts $handle ".subckt garbled A B G VSS\n$text\n.ends"
    close $handle
    return $path
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
# X0, X1 and X4 are one device: X1 has its drain on B, and X4 spans a
# continuation line. Their areas on A are 1, 5 and 1, and on B 2, 3 and
# 2, so the merged line reads 7/3 and 7/3, and its perimeters 20/3 and
# 20/3. Without the swap they would read 5/3 and 3.
test merge-swapped {fingers with drain and source swapped merge into one} -body {
    lassign [run $known] status text
    set merged [device $text X0]
    list $status [dict get $merged nets] [dict get $merged m] \
        [expr {abs([dict get $merged ad] - 7.0 / 3) < 1e-4}] \
        [expr {abs([dict get $merged as] - 7.0 / 3) < 1e-4}] \
        [expr {abs([dict get $merged pd] - 20.0 / 3) < 1e-4}] \
        [expr {abs([dict get $merged ps] - 20.0 / 3) < 1e-4}] \
        [dict get $merged w] [dict get $merged l]
} -result {0 {A G B VSS} 3 1 1 1 1 10 0.5}

test merge-areas-sum {m times the merged areas is the sum of the fingers' areas} -body {
    lassign [run $known] status text
    set merged [device $text X0]
    expr {abs(3 * ([dict get $merged ad] + [dict get $merged as]) - 14.0) < 1e-4}
} -result 1

test merge-kept-apart {another width or another gate net stays a device of its own} -body {
    lassign [run $known] status text
    list [dict exists [device $text X2] m] [dict get [device $text X2] w] \
        [dict get [device $text X3] nets] [device $text X1] [device $text X4]
} -result {0 5 {A B G VSS} {} {}}

test merge-passes-others {resistors, capacitors and the subcircuit lines pass unchanged} -body {
    lassign [run $known] status text
    list [string match "*\nX5 A G VSS sky130_fd_pr__res_high_po_0p35 l=8\n*" $text] \
        [string match "*\nC0 A VSS 1e-15\n*" $text] \
        [string match "*\n.subckt fingers A B G VSS\n*" $text] \
        [string match "*\n.ends*" $text]
} -result {1 1 1 1}

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------
test missing-file {a missing netlist fails} -body {
    lassign [run [file join $scratch absent.spice]] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test missing-width {a MOS line with no width fails} -body {
    lassign [run [garbled nowidth "X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 l=0.5"]] status output
    list $status [string match "*no w in*" $output]
} -result {1 1}

test garbled-parameter {a parameter that is not a number fails} -body {
    lassign [run [garbled badvalue "X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=x ps=6 w=1 l=0.5"]] status output
    list $status [string match "*not a parameter*" $output]
} -result {1 1}

test no-subcircuit {a file with no subcircuit fails} -body {
    set path [file join $scratch empty.spice]
    set handle [open $path w]
    puts $handle "* nothing"
    close $handle
    lassign [run $path] status output
    list $status [string match "*no subcircuit*" $output]
} -result {1 1}

cleanupTests

# ------------------------------------------------------------------
# edge_charge.test  Known answers for the per-edge charge measurement
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set script  [file join $root bench edge_charge.tcl]
set deck    [file join $root tests cases edge_charge_pulses.sp]
set scratch [file join $root build tests edge_charge]
file delete -force $scratch
file mkdir $scratch
set pulses  [file join $scratch edge_charge_pulses.txt]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
# Run the measurement and return its exit status, stdout and stderr.
proc measure {args} {
    global script scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [string trim [slurp $out]] [string trim [slurp $err]]]
}

# Value of the single figure printed, or the whole run when it is not one.
proc figure {file spec} {
    set run [measure $file charge=$spec]
    lassign $run status out
    if {$status == 0 && [regexp {^charge = ([-+0-9.eE]+)$} $out -> value]} {
        return $value
    }
    return $run
}

# 1 when value is within 2 % of expected, else the value itself.
proc near {value expected} {
    if {[string is double -strict $value]
            && abs($value - $expected) <= 0.02 * abs($expected)} {
        return 1
    }
    return $value
}

# Exit status, stdout, and whether stderr carries a message.
proc failure {args} {
    lassign [measure {*}$args] status out err
    return [list $status $out [expr {$err ne ""}]]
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

# Copy of the simulated file with its lines passed through a command.
proc variant {name command} {
    global pulses scratch
    set lines [split [slurp $pulses] \n]
    set path [file join $scratch $name]
    spill $path [join [{*}$command $lines] \n]
    return $path
}

proc both {instance} {
    return "+$instance:outl#branch,+$instance:outr#branch"
}

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
# The deck runs once here, so that a single test can still be picked
# with -match. A failed run leaves no data, and every test then fails.
spill [file join $scratch .spiceinit] "set num_threads=1\n"
set here [pwd]
cd $scratch
set simulation [catch {exec ngspice -b $deck > ngspice.log 2>@1}]
cd $here

test edge_charge-0.1 {ngspice writes the probed pin currents} -body {
    set header [regexp -all -inline {\S+} [lindex [split [slurp $pulses] \n] 0]]
    list $simulation [llength $header] {*}[lrange $header 0 2] [lindex $header end]
} -result {0 19 time v(clk) x1:outl#branch x10:vout#branch}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
test edge_charge-1.1 {OUTL, 1 pC reverse before 50 pC forward} -body {
    near [figure $pulses [both x1]] 1.0
} -result 1

test edge_charge-1.2 {OUTL, 1 pC reverse after 50 pC forward} -body {
    near [figure $pulses [both x2]] 1.0
} -result 1

test edge_charge-1.3 {OUTR, 1 pC reverse before 50 pC forward} -body {
    near [figure $pulses [both x3]] 1.0
} -result 1

test edge_charge-1.4 {OUTR, 1 pC reverse after 50 pC forward} -body {
    near [figure $pulses [both x4]] 1.0
} -result 1

test edge_charge-1.5 {both pins add, 1 pC on OUTL and 0.5 pC on OUTR} -body {
    near [figure $pulses [both x5]] 1.5
} -result 1

test edge_charge-1.6 {swapped sign reads the 50 pC forward charge} -body {
    list [near [figure $pulses -x1:outl#branch,-x1:outr#branch] 50.0] \
         [near [figure $pulses -x2:outl#branch,-x2:outr#branch] 50.0]
} -result {1 1}

# The rows step from +1 mA straight to -3 mA over 2 ns in every half
# period, which holds 0.75 pC positive and 3.75 pC negative charge.
test edge_charge-1.7 {sign change inside one time step is split at zero} -body {
    set path [file join $root tests cases edge_charge_split.txt]
    lassign [measure $path reverse=+i(x1:outl) forward=-i(x1:outl)] status out
    list $status $out
} -result {0 {reverse = 0.7500
forward = 3.7500}}

test edge_charge-1.8 {several figures in one call, in order} -body {
    lassign [measure $pulses before=[both x1] forward=-x1:outl#branch] status out
    list $status [regexp {^before = 1\.0[0-9]*\nforward = 50\.0[0-9]*$} $out]
} -result {0 1}

test edge_charge-1.9 {VOUT pin, only the current into the stage} -body {
    lassign [measure $pulses ma_charge=+x10:vout#branch diode=-x10:vout#branch] status out
    list $status [regexp {^ma_charge = 5\.0[0-9]*\ndiode = 2\.(19|20|21)[0-9]*$} $out]
} -result {0 1}

# ------------------------------------------------------------------
# Worst edge and window
# ------------------------------------------------------------------
test edge_charge-2.1 {1 pC edge before the 0.5 pC edges, at a rising edge} -body {
    near [figure $pulses [both x6]] 1.0
} -result 1

test edge_charge-2.2 {1 pC edge after the 0.5 pC edges, at a falling edge} -body {
    near [figure $pulses [both x7]] 1.0
} -result 1

test edge_charge-2.3 {4 pC before the last 1 us and after the last whole half period} -body {
    near [figure $pulses [both x8]] 1.0
} -result 1

# ------------------------------------------------------------------
# Input forms that must be accepted
# ------------------------------------------------------------------
test edge_charge-3.1 {clock column name in upper case} -body {
    set path [variant upper.txt {apply {lines {
        lset lines 0 [string map {v(clk) V(CLK)} [lindex $lines 0]]
        return $lines
    }}}]
    near [figure $path [both x1]] 1.0
} -result 1

test edge_charge-3.2 {a row repeated at the same time} -body {
    set path [variant repeated.txt {apply {lines {
        linsert $lines 12000 [lindex $lines 12000]
    }}}]
    near [figure $path [both x1]] 1.0
} -result 1

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------
test edge_charge-4.1 {missing file} -body {
    failure [file join $scratch absent.txt] charge=[both x1]
} -result {1 {} 1}

test edge_charge-4.2 {missing column} -body {
    failure $pulses charge=[both x9]
} -result {1 {} 1}

test edge_charge-4.3 {missing clock column} -body {
    set path [variant noclock.txt {apply {lines {
        lset lines 0 [string map {v(clk) v(clock)} [lindex $lines 0]]
        return $lines
    }}}]
    failure $path charge=[both x1]
} -result {1 {} 1}

test edge_charge-4.4 {garbled value in a column not asked for} -body {
    set path [variant garbled.txt {apply {lines {
        set fields [regexp -all -inline {\S+} [lindex $lines 12000]]
        lset lines 12000 [join [lreplace $fields end end 1.0e-3x] " "]
        return $lines
    }}}]
    failure $path charge=[both x1]
} -result {1 {} 1}

test edge_charge-4.5 {row with a value missing} -body {
    set path [variant short.txt {apply {lines {
        set fields [regexp -all -inline {\S+} [lindex $lines 12000]]
        lset lines 12000 [join [lrange $fields 0 end-1] " "]
        return $lines
    }}}]
    failure $path charge=[both x1]
} -result {1 {} 1}

test edge_charge-4.6 {empty file} -body {
    set path [file join $scratch empty.txt]
    spill $path ""
    failure $path charge=[both x1]
} -result {1 {} 1}

test edge_charge-4.7 {time going backwards} -body {
    set path [variant backwards.txt {apply {lines {
        lreplace $lines 12000 12001 [lindex $lines 12001] [lindex $lines 12000]
    }}}]
    failure $path charge=[both x1]
} -result {1 {} 1}

test edge_charge-4.8 {clock stopped before the last 1 us} -body {
    set path [variant stopped.txt {apply {lines {
        for {set i 1} {$i < [llength $lines]} {incr i} {
            set fields [regexp -all -inline {\S+} [lindex $lines $i]]
            if {[llength $fields] && [lindex $fields 0] >= 1.0e-6} {
                lset lines $i [join [lreplace $fields 1 1 0] " "]
            }
        }
        return $lines
    }}}]
    failure $path charge=[both x1]
} -result {1 {} 1}

test edge_charge-4.9 {term without a sign} -body {
    failure $pulses charge=x1:outl#branch
} -result {1 {} 1}

test edge_charge-4.10 {one bad figure leaves no figure printed} -body {
    failure $pulses good=[both x1] bad=[both x9]
} -result {1 {} 1}

cleanupTests

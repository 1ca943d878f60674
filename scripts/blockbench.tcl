#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# blockbench.tcl  Run one block bench at one corner
# ------------------------------------------------------------------
# Usage: tclsh scripts/blockbench.tcl BENCH CORNER [name=value ...]
# BENCH is bench/blocks/BENCH.sp, a deck whose first line is a comment.
# Figures the deck prints as "name = number" are echoed to stdout.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kit.tcl]

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
# name        process  vdd   temp  res   cap
set corners {
    tt          tt  2.1   27  nom  nom
    ss_cold     ss  1.7  -40  high low
    ff_hot      ff  2.5   85  low  high
    ss_hot      ss  1.7   85  high low
    ff_cold     ff  2.5  -40  low  high
    ff_hot_low  ff  1.7   85  low  high
    sf          sf  2.1   27  nom  nom
    fs          fs  2.1   27  nom  nom
    sf_cold     sf  1.7  -40  nom  nom
    fs_cold     fs  1.7  -40  nom  nom
    ss_cold_lr  ss  1.7  -40  low  high
    ff_hot_hr   ff  2.5   85  high low
}

proc usage {} {
    puts stderr "usage: tclsh scripts/blockbench.tcl BENCH CORNER \[name=value ...\]"
    exit 2
}

if {[llength $argv] < 2} usage
lassign $argv bench corner
set overrides [lrange $argv 2 end]

set found 0
foreach {name process vdd temp res cap} $corners {
    if {$name eq $corner} { set found 1; break }
}
if {!$found} {
    puts stderr "blockbench: unknown corner '$corner'"
    exit 2
}
set deck [file join $root bench blocks $bench.sp]
if {![file exists $deck]} {
    puts stderr "blockbench: no deck $deck"
    exit 2
}

# ------------------------------------------------------------------
# Header with the kit's models at this corner
# ------------------------------------------------------------------
if {[catch {kit::header $process $temp $res $cap} header]} {
    puts stderr "blockbench: $header"
    exit 2
}
set lines [list "* $bench at $corner" {*}$header]

# ngspice keeps the last .param of a name, so the overrides follow the deck
lappend lines ".param vdd=$vdd" ".include $deck"
foreach pair $overrides {
    lassign [split $pair =] key value
    if {$value eq ""} usage
    lappend lines ".param $key=$value"
}
lappend lines ".end"

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------
set dir [file join $root build blocks $bench $corner]
lassign [kit::run $dir $lines] status text
if {$status ne "ok"} {
    puts stderr "blockbench: $text"
    exit 1
}
foreach line [split $text \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s*$|\s+(from|at|targ|trig)=)} $line -> key value]} {
        puts "$bench $corner $key = $value"
    }
}

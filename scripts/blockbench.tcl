#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# blockbench.tcl  Run one block bench at one corner
# ------------------------------------------------------------------
# Usage: tclsh scripts/blockbench.tcl BENCH CORNER [name=value ...]
# BENCH is bench/blocks/BENCH.sp, a deck whose first line is a comment.
# Figures the deck prints as "name = number" are echoed to stdout.

set root [file normalize [file join [file dirname [info script]] ..]]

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
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "blockbench: PDK_ROOT is not set"
    exit 2
}

# ------------------------------------------------------------------
# Header with the kit's models at this corner
# ------------------------------------------------------------------
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set resname [dict get {nom typical high high low low} $res]
set capname [dict get {nom typical high high low low} $cap]
set lines [list "* $bench at $corner" \
    ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
foreach file [list continuous/parameters_fet_$process.spice \
                  continuous/parameters_res_$res.spice \
                  continuous/parameters_cap_$cap.spice \
                  continuous/models_global.spice continuous/models_fet.spice \
                  continuous/models_bjt.spice continuous/models_diodes.spice \
                  continuous/models_resistors.spice continuous/models_capacitors.spice \
                  corners/$process.spice corners/$process/specialized_cells.spice \
                  rescap/res_${resname}__cap_${capname}.spice \
                  rescap/res_${resname}__cap_${capname}__lin.spice] {
    lappend lines ".include [file join $kit $file]"
}
# ngspice keeps the last .param of a name, so the overrides follow the deck
lappend lines ".temp $temp" ".param vdd=$vdd" ".include $deck"
foreach pair $overrides {
    lassign [split $pair =] key value
    if {$value eq ""} usage
    lappend lines ".param $key=$value"
}
lappend lines ".end"

set dir [file join $root build blocks $bench $corner]
file mkdir $dir
set handle [open [file join $dir run.sp] w]
puts $handle [join $lines \n]
close $handle

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------
cd $dir
set spiceinit [open .spiceinit w]
puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $spiceinit
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    puts stderr "blockbench: ngspice failed in $dir: $message"
    exit 1
}
set log [open run.log]
set text [read $log]
close $log
# gmin and source stepping report "failed" as warnings, which are not errors
if {[regexp -line -nocase {^\s*error.*$|^.*(simulation interrupted|failed!|timestep too small).*$} $text line]} {
    puts stderr "blockbench: $line (see $dir/run.log)"
    exit 1
}
foreach line [split $text \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s*$|\s+(from|at|targ|trig)=)} $line -> key value]} {
        puts "$bench $corner $key = $value"
    }
}

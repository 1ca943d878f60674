#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# corner.tcl  Model bench at one corner, kept for the records
# ------------------------------------------------------------------
# Runs `signoff sim` on the model bench at one corner and copies its
# parameter file and log to build/model, where the load-step and
# spectrum records read them.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh model/corner.tcl CORNER"
    exit 2
}
set corner [lindex $argv 0]
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
set out [file join build model]
file mkdir $out
set parameters [file join $out $corner.param]
set log [file join $out $corner.log]
file delete -force $parameters [file join $out ${corner}_transistors.txt]

set started [clock seconds]
set status [catch {exec $signoff sim signoff/kordo.toml model --corner $corner 2>@1} output]
set wall [expr {[clock seconds] - $started}]
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] eq "" ? "" : " (uncommitted changes)"}]

set handle [open $log w]
puts $handle "signoff sim signoff/kordo.toml model --corner $corner, commit $commit$dirty"
puts $handle $output
puts $handle "wall_s = $wall"
close $handle
puts $output
puts "wall_s = $wall"

# signoff keeps each run in a folder named after the corner and the load
set runs [glob -nocomplain -types d \
              [file join build signoff kordo.sim.model spec model ${corner}_*]]
if {[llength $runs] != 1} {
    puts stderr "corner.tcl: expected one run folder for $corner, found [llength $runs]"
    exit 1
}
set source [file join [lindex $runs 0] model.param]
if {![file exists $source]} {
    puts stderr "corner.tcl: the model bench wrote no parameter file at $corner"
    exit 1
}
file copy -force $source $parameters

# transistor VOUT at 0.5 mA, for the spectrum record
set wave [file join [lindex $runs 0] compared point_wave.txt]
if {[file exists $wave]} {
    file copy -force $wave [file join $out ${corner}_transistors.txt]
}
exit [expr {$status != 0}]

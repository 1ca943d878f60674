#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# crossings.tcl  Block and whole-circuit runs at the corner crossings
# ------------------------------------------------------------------
# Usage: tclsh scripts/crossings.tcl [--only PARTS] [--corners NAMES]
#            [--benches NAMES] [--samples N] [--jobs N] [--out DIR] [--table]
# PARTS are blocks, steady, startup, bounce and mismatch, and every
# list takes commas. With no option the whole record runs into
# build/records/crossings. --table reads the runs already in the folder
# and simulates nothing. A subset replaces the runs of its parts in the
# folder, so a trial is best given its own --out.

source [file join [file dirname [info script]] records.tcl]

set root $records::root
set config bench/records/crossings.toml
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
set all_parts {blocks steady startup bounce mismatch}

# The whole circuit runs at the corners of crossings.toml.
set whole_corners {ss_hot ff_cold ff_hot_low sf_cold fs_cold sf fs ss_cold_lr ff_hot_hr}

# The block benches take blockbench's own corners, one for each
# crossing. Its sf and fs sit at 2.1 V, so they run at both supplies,
# and fs_cold runs at both because its lead was lowest at 2.5 V.
# label        corner      overrides
set block_cases {
    ss_hot        ss_hot      {}
    ff_cold       ff_cold     {}
    ff_hot_low    ff_hot_low  {}
    sf_cold       sf_cold     {}
    fs_cold_1.7   fs_cold     {vdd=1.7}
    fs_cold_2.5   fs_cold     {vdd=2.5}
    sf_1.7        sf          {vdd=1.7}
    sf_2.5        sf          {vdd=2.5}
    fs_1.7        fs          {vdd=1.7}
    fs_2.5        fs          {vdd=2.5}
    ss_cold_lr    ss_cold_lr  {}
    ff_hot_hr     ff_hot_hr   {}
}

# shortest bench of each block, the shifter's start-up bench, and the
# figures that each must print
set block_figures {
    plates         {td_rise_ns lead_ph1_ns lead_ph2_ns left_rise_ns left_fall_ns up_set_ns gap_p_off_n_on_ns}
    plate_ron      {ron_pullup_ohm ron_pulldown_ohm}
    shifter_fall   {delay_fall}
    level_shifter  {startup_ok v_gate_max}
    booster_ron    {r_on}
    transfer_ton   {tau_on}
}

# Runs of signoff sim, all at 0.5 mA. The mismatch run takes the
# samples of the bounce_ratio_mismatch row (seeds 1 to 8) at the
# crossing where the plate lead was lowest. The steady bench's own rows
# make signoff sim run that crossing once without mismatch as well.
# name        part      bench    vdd
set sim_runs {
    steady_2.5  steady    steady   2.5
    steady_1.7  steady    steady   1.7
    startup     startup   startup  1.7
    bounce      bounce    bounce   2.5
    mismatch    mismatch  steady   2.5
}
set mismatch_corner fs_cold

set steady_names {vout reverse_charge reverse_charge_m4l reverse_charge_m4r ma_charge
    back_conduction iin efficiency lead_ns ramp_rise_ns ramp_fall_ns first_motion_ns
    rise_end_ns break_ns race_ns pump_max v_device_max}
set startup_names {vout t_start}
set bounce_names {ratio ratio_cycle bounce_mv bounce_conventional_mv bounce_cycle_mv
    bounce_conventional_cycle_mv peak_ns peak_conventional_ns}
set mismatch_names {lead_ns reverse_charge back_conduction}

# ------------------------------------------------------------------
# Options
# ------------------------------------------------------------------
proc listed {value known what} {
    set names [split $value ,]
    if {[llength $names] == 0} { records::fail "no $what given" }
    foreach name $names {
        if {$name ni $known} {
            records::fail "unknown $what '$name', expected one of [join $known {, }]"
        }
    }
    return $names
}

set parts    $all_parts
set corners  $whole_corners
set benches  [dict keys $block_figures]
set samples  8
set jobs     2
set out      [file join $root build records crossings]
set simulate 1

set options $argv
while {[llength $options] > 0} {
    set options [lassign $options option]
    if {$option eq "--table"} {
        set simulate 0
        continue
    }
    if {[llength $options] == 0} { records::fail "$option needs a value" }
    set options [lassign $options value]
    switch -- $option {
        --only    { set parts [listed $value $all_parts part] }
        --corners { set corners [listed $value $whole_corners crossing] }
        --benches { set benches [listed $value [dict keys $block_figures] "block bench"] }
        --samples { set samples $value }
        --jobs    { set jobs $value }
        --out     { set out [file normalize $value] }
        default   { records::fail "unknown option '$option'" }
    }
}
if {![string is integer -strict $samples] || $samples < 2} {
    records::fail "--samples takes 2 or more, not '$samples'"
}
# at most three simulations at once on the shared machine
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
    records::fail "--jobs takes 1 to 3, not '$jobs'"
}
cd $root

# crossings of each signoff sim run
proc run_corners {part} {
    global corners mismatch_corner
    if {$part ne "mismatch"} { return $corners }
    return [lsearch -all -inline -exact $corners $mismatch_corner]
}

set chosen_blocks {}
if {"blocks" in $parts} {
    foreach {label corner overrides} $block_cases {
        if {$corner in $corners} { lappend chosen_blocks $label $corner $overrides }
    }
}
set chosen_runs {}
set chosen_names {}
foreach {name part bench vdd} $sim_runs {
    if {$part in $parts && [llength [run_corners $part]] > 0} {
        lappend chosen_runs $name $part $bench $vdd
        lappend chosen_names $name
    }
}
if {[llength $chosen_blocks] == 0 && [llength $chosen_runs] == 0} {
    records::fail "no case is selected"
}

# ------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------
# One ngspice run at a time. A failed bench is written down and the
# rest still run, and the table then names it.
if {$simulate && [llength $chosen_blocks] > 0} {
    file mkdir $out
    set start [clock seconds]
    set handle [open [file join $out blocks.txt] w]
    foreach {label corner overrides} $chosen_blocks {
        foreach bench $benches {
            if {[catch {exec tclsh [file join $root scripts blockbench.tcl] $bench $corner \
                            {*}$overrides 2>@1} text]} {
                set said [lsearch -all -inline -not [split [string trim $text] \n] \
                              "child process exited abnormally"]
                set reason [expr {[llength $said] > 0 ? [lindex $said end] : "no message"}]
                puts $handle "$label $bench failed: $reason"
                continue
            }
            dict for {name value} [records::block_figures $text $bench] {
                puts $handle "$label $bench $name $value"
            }
        }
        flush $handle
        puts stderr "crossings: blocks at $label done"
    }
    close $handle
    puts stderr "crossings: blocks took [expr {[clock seconds] - $start}] s"
}

# ------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------
# signoff sim exits non-zero when a row is missed, which is a result
# here, so each run is judged from its log and folder in the table.
if {$simulate} {
    foreach {name part bench vdd} $chosen_runs {
        file mkdir $out
        set start [clock seconds]
        set count [expr {$part eq "mismatch" ? $samples : 0}]
        catch {exec $signoff sim $config $bench --corner [join [run_corners $part] ,] \
                   --at vdd=$vdd --at iload=5e-4 --samples $count -j $jobs \
                   --out [file join $out $name] > [file join $out $name.log] 2>@1}
        puts stderr "crossings: $name took [expr {[clock seconds] - $start}] s"
    }
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------
set problems {}

# Values of one case of a signoff sim run. sample is "" for a run
# without mismatch. Raises an error that says what is wrong.
proc case_values {name bench corner vdd sample names} {
    global out
    set log [file join $out $name.log]
    if {![file exists $log]} { error "not run ($log is absent)" }
    set point "$corner iload=0.0005 vdd=$vdd"
    set label "$bench $point"
    if {$sample ne ""} {
        append label " mismatch"
        append point " sample $sample"
    }
    set fault [records::sim_fault [records::read_file $log] $label]
    if {$fault ne ""} { error $fault }
    regsub -all {[^A-Za-z0-9_.+-]} $point _ folder
    return [records::values [records::run_figures [file join $out $name spec $bench $folder]] $names]
}

# One table row: the values, or "missing" in every column and the
# case added to the problems
proc row {case head count script} {
    global problems
    if {[catch {uplevel 1 $script} values]} {
        lappend problems "$case: $values"
        return [concat $head [lrepeat $count missing]]
    }
    set row $head
    foreach value $values { lappend row [format %.4g $value] }
    return $row
}

proc section {lines sentence header rows} {
    upvar $lines table
    lappend table "" "# $sentence" [join $header " "]
    foreach row $rows { lappend table [join $row " "] }
}

proc worst_line {sense name pairs unit} {
    set good {}
    foreach pair $pairs {
        if {[records::is_number [lindex $pair 1]]} { lappend good $pair }
    }
    if {[llength $good] == 0} { return "# worst $name: no value" }
    lassign [records::worst $sense $good] value label
    set word [expr {$sense eq "max" ? "highest" : "lowest"}]
    return [string map {"  " " "} [format "# %s %s = %.4g %s at %s" $word $name $value $unit $label]]
}

set lines [list "# generated by scripts/crossings.tcl on commit [records::commit]"]
lappend lines "# whole circuit: every leaf cell extracted, the conventional transfer stage as a schematic; block benches: schematics"

foreach vdd {2.5 1.7} {
    set name steady_$vdd
    if {$name ni $chosen_names} continue
    set rows {}
    foreach corner [run_corners steady] {
        lappend rows [row "steady $corner $vdd V" [list $corner] [llength $steady_names] {
            case_values $name steady $corner $vdd "" $steady_names
        }]
    }
    section lines "The table gives the steady bench at $vdd V and 0.5 mA at each crossing. Charges are in pC an edge, times in ns." \
        [concat corner $steady_names] $rows
}

if {"startup" in $chosen_names} {
    set rows {}
    foreach corner [run_corners startup] {
        lappend rows [row "startup $corner" [list $corner] [llength $startup_names] {
            case_values startup startup $corner 1.7 "" $startup_names
        }]
    }
    section lines "The table gives the start-up bench at 1.7 V and 0.5 mA at each crossing (VOUT in V, t_start in us)." \
        [concat corner $startup_names] $rows
}

if {"bounce" in $chosen_names} {
    set rows {}
    set ratios {}
    set cycles {}
    foreach corner [run_corners bounce] {
        set row [row "bounce $corner" [list $corner] [llength $bounce_names] {
            case_values bounce bounce $corner 2.5 "" $bounce_names
        }]
        lappend rows $row
        lappend ratios [list $corner [lindex $row 1]]
        lappend cycles [list $corner [lindex $row 2]]
    }
    section lines "The table gives the bounce bench at 2.5 V and 0.5 mA at each crossing, with Kordo's and the conventional doubler's die VDD bounce in mV, within 10 ns of a clock edge and over the whole cycle, and the time of each peak in ns after its clock edge." \
        [concat corner $bounce_names] $rows
    lappend lines [worst_line max ratio $ratios ""] [worst_line max ratio_cycle $cycles ""]
}

if {"mismatch" in $chosen_names} {
    set rows {}
    set leads {}
    set reverses {}
    set backs {}
    lappend rows [row "mismatch $mismatch_corner without mismatch" [list none] [llength $mismatch_names] {
        case_values mismatch steady $mismatch_corner 2.5 "" $mismatch_names
    }]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set row [row "mismatch $mismatch_corner sample $sample" [list $sample] [llength $mismatch_names] {
            case_values mismatch steady $mismatch_corner 2.5 $sample $mismatch_names
        }]
        lappend rows $row
        lappend leads [list "sample $sample" [lindex $row 1]]
        lappend reverses [list "sample $sample" [lindex $row 2]]
        lappend backs [list "sample $sample" [lindex $row 3]]
    }
    section lines "The table gives the steady bench at $mismatch_corner, 2.5 V and 0.5 mA in each mismatch sample (seeds 1 to $samples) and without mismatch (none), with the plate lead in ns and the reverse charge and back-conduction in pC an edge." \
        [concat sample $mismatch_names] $rows
    lappend lines [worst_line min lead_ns $leads ns] [worst_line max reverse_charge $reverses pC] \
        [worst_line max back_conduction $backs pC]
}

if {[llength $chosen_blocks] > 0} {
    set found {}
    set failed {}
    set path [file join $out blocks.txt]
    if {[file exists $path]} {
        foreach line [split [string trim [records::read_file $path]] \n] {
            if {[regexp {^(\S+) (\S+) failed: (.*)$} $line -> label bench reason]} {
                dict set failed "$label $bench" $reason
            } elseif {[regexp {^(\S+) (\S+) (\w+) (\S+)$} $line -> label bench name value]} {
                dict set found "$label $bench" $name $value
            }
        }
    }
    set header case
    foreach bench $benches { lappend header {*}[dict get $block_figures $bench] }
    set rows {}
    foreach {label corner overrides} $chosen_blocks {
        set row [list $label]
        foreach bench $benches {
            set names [dict get $block_figures $bench]
            set case "$label $bench"
            if {[dict exists $failed $case]} {
                set reason [dict get $failed $case]
            } elseif {![dict exists $found $case]} {
                set reason "not run"
            } elseif {[catch {records::values [dict get $found $case] $names} values]} {
                set reason $values
            } else {
                lappend row {*}[lmap value $values { format %.4g $value }]
                continue
            }
            lappend problems "block bench $bench at $label: $reason"
            lappend row {*}[lrepeat [llength $names] missing]
        }
        lappend rows $row
    }
    section lines "The table gives the block benches at each crossing at the case's own supply, from schematics." \
        $header $rows
}

file mkdir $out
records::write_table [file join $out table.txt] $lines

# a case with no figure is a failure, never a blank
if {[llength $problems] > 0} {
    foreach problem $problems { puts stderr "crossings: $problem" }
    records::fail "[llength $problems] cases failed or have no figures (see [file join $out table.txt])"
}

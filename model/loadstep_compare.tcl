#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# loadstep_compare.tcl  Model load step against a transistor one
# ------------------------------------------------------------------
# Usage: tclsh model/loadstep_compare.tcl CORNER ...
# Reads build/model/CORNER.param from the model bench at that corner,
# runs model/step.sp at every corner through signoff sim, three at
# most at once, and writes build/model/loadstep_compare.md.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here run.tcl]
cd $root

if {[llength $argv] == 0 || [llength $argv] > 3} {
    puts stderr "usage: tclsh model/loadstep_compare.tcl CORNER ... (three at most)"
    exit 2
}
set corners $argv
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
set out [file join build model]
set runs [file join $out step]
set config bench/records/model_step.toml

# load before and after the step (A), band of the settling, floor of
# the decay fit and the largest move of the final level (V)
set load_before 0.5e-3
set load_after  1e-3
set band        1e-3
set floor       2e-3
set still       0.2e-3

# ------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------
# Step size, settling and decay of VOUT after a step at a given time,
# with the level before it from the last microsecond before the step
# and the final level from the last microsecond of the record. Either
# level that still moves from the microsecond before fails.
proc step_figures {time vout clock at} {
    global band floor still
    set end [lindex $time end]
    set early [measure::cycle_mean $time $vout $clock [expr {$at - 2e-6}] [expr {$at - 1e-6}]]
    set before [measure::cycle_mean $time $vout $clock [expr {$at - 1e-6}] $at]
    set late [measure::cycle_mean $time $vout $clock [expr {$end - 2e-6}] [expr {$end - 1e-6}]]
    set final [measure::cycle_mean $time $vout $clock [expr {$end - 1e-6}] $end]
    foreach {first second where} [list $early $before "before the step" $late $final "at the end"] {
        if {abs($second - $first) >= $still} {
            error [format "VOUT moved %.2f mV in the last microsecond %s, not settled" \
                       [expr {1e3 * abs($second - $first)}] $where]
        }
    }
    return [list [expr {$before - $final}] \
                [measure::settling $time $vout $clock $at $final $band] \
                [measure::decay $time $vout $clock $at $final $floor]]
}

# A failed measure stops only its own corner's row here.
proc waveform::fail {message} {
    error $message
}

# ------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------
# signoff sim exits non-zero when a run fails, which a missing table
# below reports for its own corner.
proc transistor_runs {} {
    global signoff config corners runs
    catch {exec $signoff sim $config step --corner [join $corners ,] \
               -j [llength $corners] --out $runs 2>@1} output
    puts $output
}

proc parameter_commit {corner} {
    set path [file join build model $corner.log]
    if {[catch {open $path} handle]} { return unknown }
    gets $handle line
    close $handle
    if {[regexp {commit (\S+)} $line -> commit]} { return $commit }
    return unknown
}

proc row_failed {corner message} {
    global rows status
    puts stderr "loadstep_compare: $corner: $message"
    lappend rows [list $corner failed $message]
    set status 1
}

foreach corner $corners {
    if {[catch {model::parameters $out $corner} parameters($corner)]} {
        puts stderr "loadstep_compare: $parameters($corner)"
        exit 1
    }
}
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " (uncommitted changes)"
}
set started [clock seconds]
transistor_runs
set wall [expr {[clock seconds] - $started}]

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
set rows {}
set status 0
set sources {}
foreach corner $corners {
    set folder [file join $runs spec step $corner]
    set wave [file join $folder step_wave.txt]
    set log [file join $folder run.log]
    if {![file exists $wave] || [catch {open $log} handle]} {
        row_failed $corner "no transistor run (see [file join $runs])"
        continue
    }
    set text [read $handle]
    close $handle
    if {![regexp -line {^step_at = (\S+)\s*$} $text -> at] || ![string is double -strict $at]} {
        row_failed $corner "the transistor run printed no step time (see $log)"
        continue
    }
    if {[catch {
        set columns [waveform::read $wave]
        step_figures [dict get $columns time] [dict get $columns v(vout)] [dict get $columns v(clk)] $at
    } transistor]} {
        row_failed $corner "transistors: $transistor"
        continue
    }

    # the model through the same step, sampled every 0.25 ns
    set stop [lindex [dict get $columns time] end]
    set table [file join $out step_model_$corner.txt]
    if {[catch {
        model::run $parameters($corner) [file join $out build] \
            [list [list 0 $load_before] [list $at $load_after]] $stop $table 0
    } message]} {
        row_failed $corner "model run: $message"
        continue
    }
    if {[catch {
        set columns [waveform::read $table]
        step_figures [dict get $columns time] [dict get $columns vout] [dict get $columns clk] $at
    } model]} {
        row_failed $corner "model: $model"
        continue
    }

    lassign $model step_model settling_model decay_model
    lassign $transistor step_transistors settling_transistors decay_transistors
    lappend rows [list $corner \
        [format "%.1f" [expr {1e3 * $step_model}]] [format "%.1f" [expr {1e3 * $step_transistors}]] \
        [format "%.2f" [expr {1e6 * $settling_model}]] [format "%.2f" [expr {1e6 * $settling_transistors}]] \
        [format "%.3f" $decay_model] [format "%.3f" $decay_transistors]]
    lappend sources "$corner [parameter_commit $corner]"
}

# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------
model::write_record [file join $out loadstep_compare.md] [list \
    "Load step from 0.5 mA to 1 mA at each corner's supply, model against transistors, `make loadstep-compare`, commit $commit." \
    "Transistor runs: `$signoff sim $config step --corner [join $corners ,] -j [llength $corners]`, level shifter, booster and transfer stage extracted, $wall s." \
    "Model parameters from the model bench (corner and commit): [join $sources {, }]." \
    "Settling is the end of the last period mean more than [format %g [expr {1e3 * $band}]] mV from the final mean, decay the fitted factor per half period of the error above [format %g [expr {1e3 * $floor}]] mV."] \
    "| Corner | Step, model (mV) | Step, transistors (mV) | Settling, model (us) | Settling, transistors (us) | Decay, model | Decay, transistors |" \
    "|--------|-----------------:|-----------------------:|---------------------:|---------------------------:|-------------:|-------------------:|" \
    $rows
exit $status

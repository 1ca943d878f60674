# ------------------------------------------------------------------
# crossings.test  Reading the corner crossings' runs and tables
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases crossings]
set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch

source [file join $root scripts records.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A copy of the recorded runs that a test may change
proc fresh {name} {
    global cases scratch
    set out [file join $scratch $name]
    file delete -force $out
    file copy $cases $out
    return $out
}

proc edit {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} { error "'$from' is not in $path" }
    spill $path [string map [list $from $to] $text]
}

# Reads the table of a folder of runs. Returns {status stdout stderr}.
proc table {out args} {
    global root scratch
    set stdout [file join $scratch stdout.txt]
    set stderr [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root scripts crossings.tcl] \
                    --table --out $out {*}$args > $stdout 2> $stderr} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [slurp $stdout] [slurp $stderr]]
}

proc has_line {text line} {
    expr {$line in [split $text \n]}
}

set bounce_label   "bounce fs iload=0.0005 vdd=2.5"
set mismatch_label "steady fs_cold iload=0.0005 vdd=2.5 mismatch"
set steady_run     [file join $cases mismatch spec steady fs_cold_iload_0.0005_vdd_2.5]
set bounce_run     [file join $cases bounce spec bounce fs_iload_0.0005_vdd_2.5]

# ------------------------------------------------------------------
# Lines of signoff sim
# ------------------------------------------------------------------
test sim-good "a run that printed its figures has no fault" -body {
    records::sim_fault [slurp [file join $cases bounce.log]] $bounce_label
} -result {}

test sim-samples "mismatch samples with their spread have no fault" -body {
    records::sim_fault [slurp [file join $cases mismatch.log]] $mismatch_label
} -result {}

test sim-plain-beside-samples "the run without mismatch has a line of its own" -body {
    records::sim_fault [slurp [file join $cases mismatch.log]] "steady fs_cold iload=0.0005 vdd=2.5"
} -result {}

test sim-other-corner "fs is not read from a line of fs_cold, nor fs_cold from fs" -body {
    set text [slurp [file join $cases bounce.log]]
    list [records::sim_fault $text "bounce fs_cold iload=0.0005 vdd=2.5"] \
        [records::sim_fault "steady fs_cold iload=0.0005 vdd=2.5: iin=1.29\n" "steady fs iload=0.0005 vdd=2.5"]
} -result {{signoff sim printed no line for bounce fs_cold iload=0.0005 vdd=2.5} {signoff sim printed no line for steady fs iload=0.0005 vdd=2.5}}

test sim-plain-not-from-samples "the run without mismatch is not read from the samples' line" -body {
    set text [slurp [file join $cases mismatch.log]]
    set samples [lsearch -inline [split $text \n] "$mismatch_label: *"]
    records::sim_fault $samples\n "steady fs_cold iload=0.0005 vdd=2.5"
} -result {signoff sim printed no line for steady fs_cold iload=0.0005 vdd=2.5}

test sim-failed "a failed run gives its reason" -body {
    records::sim_fault "$bounce_label: ngspice: Error: no such vector v(xk.platel); see run.log\n" $bounce_label
} -result {ngspice: Error: no such vector v(xk.platel); see run.log}

test sim-failed-sample "a failed sample fails the group" -body {
    records::sim_fault "$mismatch_label: 1 of 8 runs failed: ngspice: Timestep too small\n" $mismatch_label
} -result {1 of 8 runs failed: ngspice: Timestep too small}

test sim-garbled "a summary cut short is a fault" -body {
    records::sim_fault "$bounce_label: ratio=0.3156, ratio_cycle\n" $bounce_label
} -result {ratio=0.3156, ratio_cycle}

test sim-empty "an empty summary is a fault" -body {
    records::sim_fault "$bounce_label: \n" $bounce_label
} -match glob -result {*printed nothing*}

# ------------------------------------------------------------------
# Figures of a run folder
# ------------------------------------------------------------------
test steady-known "steady figures come from the deck's log and the post script" -body {
    records::values [records::run_figures $steady_run] {lead_ns reverse_charge back_conduction vout}
} -result {1.129 0.4449 1.6094 4.802760e+00}

test bounce-known "bounce figures of both netlists" -body {
    records::values [records::run_figures $bounce_run] \
        {ratio ratio_cycle bounce_mv bounce_conventional_mv peak_ns peak_conventional_ns}
} -result {0.3156 0.3156 16.3105 51.6735 8.445 7.745}

test values-missing "every absent figure is named" -body {
    records::values [dict create ratio 0.3] {ratio peak_ns ratio_cycle}
} -returnCodes error -result {no figure peak_ns, ratio_cycle}

test values-garbled "a value that is no finite number is absent" -body {
    set found {}
    foreach value {1.1x nan inf 1e999 1.1.2 {} 0x10} {
        lappend found [catch {records::values [dict create lead_ns $value] lead_ns}]
    }
    set found
} -result {1 1 1 1 1 1 1}

test figures-garbled-line "a garbled line in a log gives no figure" -body {
    set dir [file join $scratch garbled]
    file mkdir $dir
    spill [file join $dir run.log] "lead_ns = 1.1.29\n"
    spill [file join $dir post.log] "reverse_charge = 0.4449\n"
    records::values [records::run_figures $dir] {reverse_charge lead_ns}
} -returnCodes error -result {no figure lead_ns}

test figures-no-folder "a folder with no logs gives no figures" -body {
    records::values [records::run_figures [file join $scratch absent]] {lead_ns}
} -returnCodes error -result {no figure lead_ns}

test block-figures "block figures of one bench only" -body {
    set text "plates fs_cold td_rise_ns = 1.2147000000e+00\nplate_ron fs_cold ron_pullup_ohm = 27.6\nplates fs_cold lead_ph1_ns = 9.92e-01\n"
    records::block_figures $text plates
} -result {td_rise_ns 1.2147000000e+00 lead_ph1_ns 9.92e-01}

# ------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------
test worst-max "the highest value wins in either order" -body {
    list [records::worst max {{fs 0.3156} {ss_hot 0.4503}}] \
        [records::worst max {{ss_hot 0.4503} {fs 0.3156}}]
} -result {{0.4503 ss_hot} {0.4503 ss_hot}}

test worst-min "the lowest value wins in either order" -body {
    list [records::worst min {{{sample 1} 1.121} {{sample 2} 1.109}}] \
        [records::worst min {{{sample 2} 1.109} {{sample 1} 1.121}}]
} -result {{1.109 {sample 2}} {1.109 {sample 2}}}

test worst-sign "negative values keep their sign" -body {
    list [records::worst max {{a -1.2} {b -0.4}}] [records::worst min {{a -1.2} {b -0.4}}]
} -result {{-0.4 b} {-1.2 a}}

test worst-tie "the first of equal values wins" -body {
    records::worst max {{a 0.4449} {b 0.4449}}
} -result {0.4449 a}

test worst-empty "no values fails" -body {
    records::worst max {}
} -returnCodes error -result {no values to pick the worst of}

test worst-garbled "a value that is no number fails" -body {
    records::worst min {{a 1.1} {b missing}}
} -returnCodes error -result {value of b is 'missing'}

test worst-sense "only max and min are known" -body {
    records::worst mean {{a 1.1}}
} -returnCodes error -match glob -result {worst takes max or min*}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
test table-bounce "the bounce row and its worst" -body {
    lassign [table [fresh bounce] --only bounce --corners fs] status out
    list $status [has_line $out "fs 0.3156 0.3156 16.31 51.67 16.31 51.67 8.445 7.745"] \
        [has_line $out "# highest ratio = 0.3156 at fs"]
} -result {0 1 1}

test table-mismatch "a row for each sample and one without mismatch" -body {
    lassign [table [fresh mismatch] --only mismatch --samples 2] status out
    list $status [has_line $out "none 1.129 0.4449 1.609"] [has_line $out "1 1.121 0.4446 1.614"] \
        [has_line $out "2 1.109 0.4449 1.644"] [has_line $out "# lowest lead_ns = 1.109 ns at sample 2"] \
        [has_line $out "# highest back_conduction = 1.644 pC at sample 2"]
} -result {0 1 1 1 1 1}

test table-blocks "block figures of both supplies at fs_cold" -body {
    lassign [table [fresh blocks] --only blocks --corners fs_cold --benches plates] status out
    list $status [has_line $out "fs_cold_1.7 2.282 2.177 2.306 9.291 7.606 3.834 0.7303"] \
        [has_line $out "fs_cold_2.5 1.215 0.992 0.9923 4.139 3.504 1.165 0.3253"]
} -result {0 1 1}

test table-no-post "a run whose post script left no figures fails" -body {
    set out [fresh nopost]
    file delete [file join $out bounce spec bounce fs_iload_0.0005_vdd_2.5 post.log]
    lassign [table $out --only bounce --corners fs] status stdout stderr
    list $status [has_line $stdout "fs missing missing missing missing missing missing missing missing"] \
        [string match "*crossings: bounce fs: no figure ratio, ratio_cycle,*" $stderr]
} -result {1 1 1}

test table-failed-run "a failed run fails with its case and reason" -body {
    set out [fresh failed]
    set log [file join $out bounce.log]
    spill $log "$bounce_label: the post of bench bounce printed: error: no bounce; see bounce\n"
    lassign [table $out --only bounce --corners fs] status stdout stderr
    list $status [string match "*crossings: bounce fs: the post of bench bounce printed*" $stderr]
} -result {1 1}

test table-garbled-figure "a garbled figure fails" -body {
    set out [fresh garbled]
    edit [file join $out mismatch spec steady fs_cold_iload_0.0005_vdd_2.5_sample_2 post.log] \
        "back_conduction = 1.6" "back_conduction = 1.6x"
    lassign [table $out --only mismatch --samples 2] status stdout stderr
    list $status [has_line $stdout "2 missing missing missing"] \
        [string match "*mismatch fs_cold sample 2: no figure back_conduction*" $stderr]
} -result {1 1 1}

test table-absent-sample "a sample that was not run fails" -body {
    lassign [table [fresh absent] --only mismatch --samples 3] status stdout stderr
    list $status [has_line $stdout "3 missing missing missing"] \
        [string match "*crossings: mismatch fs_cold sample 3: no figure lead_ns*" $stderr]
} -result {1 1 1}

test table-failed-block "a failed block bench fails with its case" -body {
    set out [fresh failedblock]
    set handle [open [file join $out blocks.txt] a]
    puts $handle "fs_cold_2.5 booster_ron failed: blockbench: timestep too small"
    close $handle
    lassign [table $out --only blocks --corners fs_cold --benches plates,booster_ron] status stdout stderr
    list $status \
        [string match "*block bench booster_ron at fs_cold_2.5: blockbench: timestep too small*" $stderr] \
        [string match "*block bench booster_ron at fs_cold_1.7: not run*" $stderr]
} -result {1 1 1}

test table-not-run "a part that was never run fails" -body {
    set out [file join $scratch empty]
    file mkdir $out
    lassign [table $out --only startup --corners ss_hot] status stdout stderr
    list $status [has_line $stdout "ss_hot missing missing"] [string match "*startup ss_hot: not run*" $stderr]
} -result {1 1 1}

test options-unknown "an unknown crossing stops before any run" -body {
    lassign [table [file join $scratch empty] --corners fs_warm] status stdout stderr
    list $status [string match "*unknown crossing 'fs_warm'*" $stderr]
} -result {1 1}

cleanupTests

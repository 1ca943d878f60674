# ------------------------------------------------------------------
# run.tcl  Compile and run the model testbench in Icarus
# ------------------------------------------------------------------
namespace eval model {
    variable sources [list \
        [file join [file dirname [file normalize [info script]]] kordo_model.sv] \
        [file join [file dirname [file normalize [info script]]] kordo_model_tb.sv]]
}

# Runs the model with a parameter file and a schedule (a list of
# {seconds amperes} or {seconds amperes EN}, EN high where it is left
# out) until a stop time, writing a table of samples from a start time
# at a fixed interval. Work files go in a folder. Any message from the
# compiler, a non-zero exit or a fatal message is an error.
proc model::run {parameters folder schedule stop table from {every 0.25e-9} {step 0.25}} {
    variable sources
    file mkdir $folder
    set image [file join $folder kordo_model_$step.vvp]
    set command [list iverilog -g2012 -Wall -P kordo_model_tb.STEP_NS=$step \
                     -s kordo_model_tb -o $image {*}$sources]
    if {[catch {exec {*}$command 2>@1} output] || [string trim $output] ne ""} {
        error "iverilog: $output"
    }

    set path [file join $folder schedule.txt]
    set handle [open $path w]
    foreach entry $schedule {
        set line [format "%.12g %.12g" {*}[lrange $entry 0 1]]
        if {[llength $entry] > 2} { append line " [lindex $entry 2]" }
        puts $handle $line
    }
    close $handle

    set command [list vvp -n $image +parameters=$parameters +schedule=$path \
                     +stop=$stop +table=$table +from=$from +every=$every]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "vvp: $output"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "vvp: $output"
    }
    return $output
}

# The parameter file that the model bench left for a corner
proc model::parameters {folder corner} {
    set path [file join $folder $corner.param]
    if {![file exists $path]} {
        waveform::fail "no $path; run the model bench at $corner first (make model)"
    }
    return $path
}

# Writes a Markdown record (heading lines, a table header and rule, and
# one row a corner) and prints it. A row {CORNER failed MESSAGE} keeps
# its place in the table with the message.
proc model::write_record {path heading header rule rows} {
    set columns [expr {[llength [split $header |]] - 2}]
    set handle [open $path w]
    foreach line $heading { puts $handle $line }
    puts $handle ""
    puts $handle $header
    puts $handle $rule
    foreach row $rows {
        if {[lindex $row 1] eq "failed"} {
            set row [list [lindex $row 0] "failed: [lindex $row 2]"]
            while {[llength $row] < $columns} { lappend row "" }
        }
        puts $handle "| [join $row { | }] |"
    }
    close $handle
    set handle [open $path]
    puts [read $handle]
    close $handle
}

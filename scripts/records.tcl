# ------------------------------------------------------------------
# records.tcl  Shared helpers for the records run outside CI
# ------------------------------------------------------------------

namespace eval records {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # name        process  temp  res   cap
    variable corners {
        tt          tt   27   nom  nom
        ss_cold     ss  -40   high low
        ff_hot      ff   85   low  high
    }
}

proc records::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# ------------------------------------------------------------------
# Kit header at one corner
# ------------------------------------------------------------------
# The same files, in the same order, as the block benches take.
proc records::header {corner} {
    variable corners
    set found 0
    foreach {name process temp res cap} $corners {
        if {$name eq $corner} { set found 1; break }
    }
    if {!$found} { fail "unknown corner '$corner'" }
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $kit]} { fail "no sky130A kit under $::env(PDK_ROOT)" }

    set resname [dict get {nom typical high high low low} $res]
    set capname [dict get {nom typical high high low low} $cap]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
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
    lappend lines ".temp $temp"
    return $lines
}

# ------------------------------------------------------------------
# One ngspice run in its own folder
# ------------------------------------------------------------------
# cells are the subcircuit files, params the .param lines that follow
# the deck (ngspice keeps the last of a name). Returns the run's log.
proc records::run {dir corner cells deck params} {
    lassign [attempt $dir $corner $cells $deck $params] status text
    if {$status ne "ok"} { fail $text }
    return $text
}

# As run, but returns {ok LOG} or {failed MESSAGE} instead of stopping.
proc records::attempt {dir corner cells deck params} {
    file mkdir $dir
    set lines [list "* [file rootname [file tail $deck]] at $corner"]
    lappend lines {*}[header $corner]
    foreach cell $cells {
        if {![file exists $cell]} { fail "no cell file $cell" }
        lappend lines ".include $cell"
    }
    lappend lines ".include $deck"
    foreach {key value} $params {
        lappend lines ".param $key=$value"
    }
    lappend lines ".end"
    set handle [open [file join $dir run.sp] w]
    puts $handle [join $lines \n]
    close $handle

    set spiceinit [open [file join $dir .spiceinit] w]
    puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $spiceinit

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log [read_file [file join $dir run.log]]
    if {[regexp -line -nocase {^\s*error.*$|^.*(simulation interrupted|failed!|timestep too small).*$} $log line]} {
        return [list failed "$line (see $dir/run.log)"]
    }
    if {$status} { return [list failed "ngspice failed in $dir: $message"] }
    return [list ok $log]
}

proc records::read_file {path} {
    if {[catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
    } message]} {
        fail "cannot read $path: $message"
    }
    return $text
}

# Figures printed as "name = number"
proc records::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc records::figure {figures name where} {
    if {![dict exists $figures $name]} { fail "no figure $name from $where" }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} { fail "figure $name from $where is '$value'" }
    return $value
}

proc records::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} { return unknown }
    if {![catch {exec git -C $root status --porcelain -- circuit bench scripts} dirty] && $dirty ne ""} {
        append hash "+"
    }
    return $hash
}

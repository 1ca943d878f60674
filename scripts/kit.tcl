# ------------------------------------------------------------------
# kit.tcl  Kit header and one ngspice run outside sign-off
# ------------------------------------------------------------------

namespace eval kit {}

# ------------------------------------------------------------------
# Kit header at one corner
# ------------------------------------------------------------------
# res and cap are nom, high or low. Returns the deck lines, or raises an
# error when the kit is missing.
proc kit::header {process temp res cap} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $kit]} { error "no sky130A kit under $::env(PDK_ROOT)" }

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
# One ngspice run
# ------------------------------------------------------------------
# Writes the deck lines to DIR/run.sp and runs it there on one thread.
# Returns {ok LOG} or {failed MESSAGE}. gmin and source stepping report
# "failed" as warnings, so only these lines count as errors.
proc kit::run {dir lines} {
    file mkdir $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle [join $lines \n]
    close $handle

    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {[catch {
        set handle [open [file join $dir run.log] r]
        set log [read $handle]
        close $handle
    } problem]} {
        return [list failed "cannot read $dir/run.log: $problem"]
    }
    if {[regexp -line -nocase {^\s*error.*$|^.*(simulation interrupted|failed!|timestep too small).*$} $log line]} {
        return [list failed "$line (see $dir/run.log)"]
    }
    if {$status} { return [list failed "ngspice failed in $dir: $message"] }
    return [list ok $log]
}

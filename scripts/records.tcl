# ------------------------------------------------------------------
# records.tcl  Shared helpers for the records run outside CI
# ------------------------------------------------------------------

source [file join [file dirname [info script]] kit.tcl]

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
proc records::header {corner} {
    variable corners
    set found 0
    foreach {name process temp res cap} $corners {
        if {$name eq $corner} { set found 1; break }
    }
    if {!$found} { fail "unknown corner '$corner'" }
    if {[catch {kit::header $process $temp $res $cap} lines]} { fail $lines }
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
    return [kit::run $dir $lines]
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

# Writes the lines of a table and prints them
proc records::write_table {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

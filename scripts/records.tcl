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

# ------------------------------------------------------------------
# Runs of signoff sim
# ------------------------------------------------------------------
# signoff sim prints one line for each bench and point, "LABEL: SUMMARY",
# and one for all the mismatch samples of a point, whose label ends in
# "mismatch". A summary lists "name=value" items, and anything else is
# the reason a run failed. Returns that reason, or "" for a good run.
proc records::sim_fault {text label} {
    set item {\w+=(none|[^,\s]+(\(sigma [^,)]+\))?)}
    foreach line [split $text \n] {
        if {[string first "$label: " $line] != 0} continue
        set summary [string range $line [string length "$label: "] end]
        if {[regexp "^$item\(, $item\)*( and \\d+ more)?\$" $summary]} { return "" }
        if {$summary eq ""} { return "signoff sim printed nothing for $label" }
        return $summary
    }
    return "signoff sim printed no line for $label"
}

# Figures of one run folder, from the deck's log and its post script.
# ngspice prints a measure with its window after the value, so vout is
# taken from the vout_late measure.
proc records::run_figures {dir} {
    set found {}
    foreach file {run.log post.log} {
        set path [file join $dir $file]
        if {![file exists $path]} continue
        set text [read_file $path]
        set found [dict merge $found [figures $text]]
        if {[regexp -line {^vout_late\s*=\s*([-+0-9.eE]+)} $text -> value]} {
            dict set found vout $value
        }
    }
    return $found
}

# A finite decimal number, as ngspice and the measurements print them
proc records::is_number {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
          && abs($value) < Inf}
}

# Values of the named figures in order. Raises an error that names every
# figure that is absent or not a number.
proc records::values {figures names} {
    set values {}
    set absent {}
    foreach name $names {
        if {[dict exists $figures $name] && [is_number [dict get $figures $name]]} {
            lappend values [dict get $figures $name]
        } else {
            lappend absent $name
        }
    }
    if {[llength $absent] > 0} { error "no figure [join $absent {, }]" }
    return $values
}

# Figures that blockbench.tcl prints as "BENCH CORNER name = value"
proc records::block_figures {text bench} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) \S+ (\w+) = (\S+)$} $line -> name key value] && $name eq $bench} {
            dict set found $key $value
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------
# pairs is a list of {label value}. sense is max or min. Returns
# {value label} of the highest or lowest value, the first on a tie.
proc records::worst {sense pairs} {
    if {$sense ni {max min}} { error "worst takes max or min, not '$sense'" }
    if {[llength $pairs] == 0} { error "no values to pick the worst of" }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} { error "'$pair' is not a label and a value" }
        lassign $pair label value
        if {![is_number $value]} { error "value of $label is '$value'" }
        if {$best eq ""
            || ($sense eq "max" && $value > [lindex $best 0])
            || ($sense eq "min" && $value < [lindex $best 0])} {
            set best [list $value $label]
        }
    }
    return $best
}

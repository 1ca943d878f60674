#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bench.tcl  Model fit from transistor runs, and its agreement
# ------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here run.tcl]
source [file join $root bench environment.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------
environment::check {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} \
    {ngspice iverilog vvp}
set dir $::env(SIGNOFF_DIR)
set vdd [expr {double($::env(SIGNOFF_VDD))}]
puts "model bench at $::env(SIGNOFF_CORNER), VDD $vdd V, $::env(SIGNOFF_TEMP) C"

# ------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------
# The fit takes no load and 1 mA. The 0.5 mA run is only compared with
# the model, so that the agreement is not made by construction. The
# standby run gives the supply current with EN low and CLK running.
set points {
    open     0
    full     1e-3
    compared 0.5e-3
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Writes a deck that includes one of the model's decks after the kit,
# the cells and the body, with its own parameters, and runs it in a
# folder of its own. Returns non-zero when ngspice fails.
proc simulate {name deck title parameters} {
    global dir root
    set folder [file join $dir $name]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    write_file [file join $folder run.sp] [join [list \
        $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root circuit kordo_body.sp]" \
        ".param $parameters" \
        ".include [file join $root model $deck]" \
        ".end" ""] \n]
    set script "cd '$folder' && OMP_NUM_THREADS=1 exec ngspice -b run.sp > run.log 2>&1"
    return [catch {exec sh -c $script}]
}

# One run at a time, because signoff already runs a corner a core. The
# standby run takes a 1 ns step once the pump has stopped, which moved
# its figure by less than 0.5 % against 0.1 ns at tt and ff_hot.
set started [clock seconds]
set failed {}
foreach {name load} $points {
    if {[simulate $name point.sp "kordo at $load A for the model fit" "iload=$load"]} {
        lappend failed $name
    }
}
if {[simulate standby standby.sp "kordo in standby for the model fit" "step_max=1n"]} {
    lappend failed standby
}
puts [format "ngspice_s = %d" [expr {[clock seconds] - $started}]]

proc figures {name keys} {
    global dir
    set path [file join $dir $name run.log]
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} { fail "$name run: $line" }
    }
    set result [dict create]
    foreach key $keys {
        if {![regexp -line "^$key = (\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value]} {
            fail "$name run printed no number for $key (see $path)"
        }
        dict set result $key $value
    }
    return $result
}

foreach name $failed {
    fail "the ngspice run $name failed (see [file join $dir $name run.log])"
}
foreach {name load} $points {
    set figure($name) [figures $name {vout iin_ma vout_drift_mv window_start window_end probe_current}]
}
set figure(standby) [figures standby {iin_ua iin_drift_pct vout_drift_mv}]

# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------
proc wave {name} {
    global dir
    return [waveform::read [file join $dir $name point_wave.txt]]
}

set window_start [dict get $figure(full) window_start]
set window_end   [dict get $figure(full) window_end]
set voc  [dict get $figure(open) vout]
set rout [expr {($voc - [dict get $figure(full) vout]) / 1e-3}]
set iq   [expr {[dict get $figure(open) iin_ma] * 1e-3}]
set iq_standby [expr {[dict get $figure(standby) iin_ua] * 1e-6}]
if {$iq_standby <= 0} { fail "the standby run drew no supply current ($iq_standby A)" }

# Capacitor copies charged by a known current, the output one with the
# 0.3 pF output strap of the core
set strap 0.3e-12
set columns [wave full]
set time [dict get $columns time]
set current [dict get $figure(full) probe_current]
set cout [expr {[measure::capacitance $time [waveform::column $columns v(cprobe)] \
                     $current $window_start $window_end] + $strap}]
set cfly [measure::capacitance $time [waveform::column $columns v(fprobe)] \
              $current $window_start $window_end]
if {$rout <= 0} { fail "VOUT at 1 mA is not below VOUT at no load (R_out $rout ohm)" }

foreach name {open full compared} {
    set columns [wave $name]
    set time [dict get $columns time]
    set clk [waveform::column $columns v(clk)]
    lassign [measure::bounce $time [waveform::column $columns v(vdd)] $clk $window_start] \
        bounce($name) peak($name)
    set ripple($name) [measure::ripple $time [waveform::column $columns v(vout)] \
                           $window_start $window_end]
}

# The package path's own decay and ring: 2 nH and 0.5 ohm onto the
# 100 pF of die decoupling.
set inductance  2e-9
set resistance  0.5
set decoupling  100e-12
set bounce_tau  [expr {2.0 * $inductance / $resistance}]
set ring_period [expr {2.0 * acos(-1.0) * sqrt($inductance * $decoupling)}]

set parameters [file join $dir model.param]
write_file $parameters [join [list \
    "# Kordo model parameters, corner $::env(SIGNOFF_CORNER), written by model/bench.tcl" \
    [format "vdd_fit     = %.6g" $vdd] \
    [format "voc         = %.9g" $voc] \
    [format "rout        = %.9g" $rout] \
    [format "cout        = %.6g" $cout] \
    [format "cfly        = %.6g" $cfly] \
    [format "fclk        = %.6g" 5e6] \
    [format "iq          = %.6g" $iq] \
    [format "bounce_0    = %.6g" $bounce(open)] \
    [format "bounce_1ma  = %.6g" $bounce(full)] \
    [format "bounce_tau  = %.6g" $bounce_tau] \
    [format "ring_period = %.6g" $ring_period] \
    [format "ripple_1ma  = %.6g" $ripple(full)] \
    [format "iq_standby  = %.6g" $iq_standby] ""] \n]

# ------------------------------------------------------------------
# Model at 0.5 mA
# ------------------------------------------------------------------
set table [file join $dir model_0p5ma.txt]
if {[catch {
    model::run $parameters [file join $dir model] {{0 0.5e-3}} 12e-6 $table 10e-6
} message]} {
    fail "model run: $message"
}
set columns [waveform::read $table]
set time [dict get $columns time]
set clk [waveform::column $columns clk]
set vout [waveform::column $columns vout]
set early [measure::cycle_mean $time $vout $clk 10e-6 11e-6]
set vout_model [measure::cycle_mean $time $vout $clk 11e-6 12e-6]
if {abs($vout_model - $early) > 0.1e-3} {
    fail [format "model VOUT drifted %.3f mV in its last microsecond" \
              [expr {1e3 * abs($vout_model - $early)}]]
}
set iin_model [measure::cycle_mean $time [waveform::column $columns iin] $clk 11e-6 12e-6]
lassign [measure::bounce $time [waveform::column $columns vdd_deviation] $clk 11e-6] \
    bounce_model
set ripple_model [measure::ripple $time $vout 11e-6 12e-6]

set vout_transistors [dict get $figure(compared) vout]
set error_pct [expr {100.0 * abs($vout_model - $vout_transistors) / $vout_transistors}]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
set drift 0.0
foreach name {open full compared standby} {
    set drift [expr {max($drift, [dict get $figure($name) vout_drift_mv])}]
}
puts [format "vout_drift_mv = %.4f" $drift]
puts [format "voc = %.5f" $voc]
puts [format "vout_1ma = %.5f" [dict get $figure(full) vout]]
puts [format "rout_ohm = %.2f" $rout]
puts [format "iq_ma = %.4f" [expr {$iq * 1e3}]]
puts [format "iq_standby_ua = %.4f" [expr {$iq_standby * 1e6}]]
puts [format "iq_standby_drift_pct = %.3f" [dict get $figure(standby) iin_drift_pct]]
puts [format "cout_pf = %.2f" [expr {$cout * 1e12}]]
puts [format "cfly_pf = %.2f" [expr {$cfly * 1e12}]]
puts [format "bounce_0_mv = %.3f" [expr {$bounce(open) * 1e3}]]
puts [format "bounce_1ma_mv = %.3f" [expr {$bounce(full) * 1e3}]]
puts [format "ripple_1ma_mv = %.3f" [expr {$ripple(full) * 1e3}]]
puts [format "bounce_0p5ma_transistors_mv = %.3f" [expr {$bounce(compared) * 1e3}]]
puts [format "bounce_0p5ma_model_mv = %.3f" [expr {$bounce_model * 1e3}]]
puts [format "ripple_0p5ma_transistors_mv = %.3f" [expr {$ripple(compared) * 1e3}]]
puts [format "ripple_0p5ma_model_mv = %.3f" [expr {$ripple_model * 1e3}]]
puts [format "iin_0p5ma_transistors_ma = %.4f" [dict get $figure(compared) iin_ma]]
puts [format "iin_0p5ma_model_ma = %.4f" [expr {$iin_model * 1e3}]]
puts [format "vout_transistors = %.5f" $vout_transistors]
puts [format "vout_model = %.5f" $vout_model]
puts [format "vout_error_pct = %.4f" $error_pct]

# ------------------------------------------------------------------
# model.test  Known answers for the real-number model and its measures
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch

source [file join $root model measure.tcl]
source [file join $root model run.tcl]
source [file join $cases model_waves.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Parameter file from the known-answer one with lines replaced, added
# (a name not in it) or dropped (an empty value).
proc parameters {name changes} {
    global cases scratch
    set handle [open [file join $cases model_known.param]]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set result {}
    foreach line $lines {
        set key [lindex [split $line " ="] 0]
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value ne ""} { lappend result "$key = $value" }
            dict unset changes $key
        } else {
            lappend result $line
        }
    }
    dict for {key value} $changes { lappend result "$key = $value" }
    set path [file join $scratch $name.param]
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
    return $path
}

# Runs the model at a constant load for 6 us and returns the table's
# columns over the last 2 us.
proc model_at {parameters load} {
    global scratch
    set table [file join $scratch [file rootname [file tail $parameters]]_$load.txt]
    model::run $parameters [file join $scratch build] [list [list 0 $load]] 6e-6 $table 4e-6
    return [waveform::read $table]
}

proc model_mean {columns name} {
    measure::cycle_mean [dict get $columns time] [dict get $columns $name] \
        [dict get $columns clk] 4e-6 6e-6
}

# Runs a script in its own tclsh, since a failed measure exits.
proc child {script} {
    global root scratch
    set path [file join $scratch child.tcl]
    set handle [open $path w]
    puts $handle "source [file join $root model measure.tcl]"
    puts $handle "source [file join $root model run.tcl]"
    puts $handle $script
    close $handle
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    # A plain string, not a list: as a list element, an error text whose
    # cut-off command line leaves a brace open would be backslash-quoted
    # and no longer match the glob of its test.
    return "$status $output"
}

set known [file join $cases model_known.param]

# ------------------------------------------------------------------
# Model arithmetic
# ------------------------------------------------------------------
test mean-known {4 V, 400 ohm and 1 mA give a cycle mean of 3.6 V} -body {
    near [model_mean [model_at $known 1e-3] vout] 3.6 0.1e-3
} -result 1

test mean-second-point {4 V, 400 ohm and 0.25 mA give 3.9 V} -body {
    near [model_mean [model_at $known 0.25e-3] vout] 3.9 0.1e-3
} -result 1

test mean-no-load {no load holds VOUT at V_oc} -body {
    near [model_mean [model_at $known 0] vout] 4.0 0.1e-3
} -result 1

test input-current {I_in is twice the load plus I_q} -body {
    near [model_mean [model_at $known 1e-3] iin] 2.3e-3 0.01e-3
} -result 1

test ripple-known {the ripple at 1 mA is the fitted 100 mV, and half at 0.5 mA} -body {
    set full [model_at $known 1e-3]
    set half [model_at $known 0.5e-3]
    list [near [measure::ripple [dict get $full time] [dict get $full vout] 4e-6 6e-6] 0.100 2e-3] \
        [near [measure::ripple [dict get $half time] [dict get $half vout] 4e-6 6e-6] 0.050 1e-3]
} -result {1 1}

test bounce-load {the bounce follows the load between its two fitted points} -body {
    set result {}
    foreach load {0 0.5e-3 1e-3} expected {0.010 0.015 0.020} {
        set columns [model_at $known $load]
        lassign [measure::bounce [dict get $columns time] [dict get $columns vdd_deviation] \
                     [dict get $columns clk] 4e-6] bounce
        lappend result [near $bounce $expected [expr {0.01 * $expected}]]
    }
    set result
} -result {1 1 1}

# Runs the model through a step from 0.5 mA to 1 mA at 4.05 us and
# returns the step, the decay per half period and the settling to 1 mV.
proc model_step {parameters} {
    global scratch
    set table [file join $scratch step_[file rootname [file tail $parameters]].txt]
    model::run $parameters [file join $scratch build] {{0 0.5e-3} {4.05e-6 1e-3}} 7e-6 $table 0
    set columns [waveform::read $table]
    set time [dict get $columns time]
    set vout [dict get $columns vout]
    set clock [dict get $columns clk]
    set before [measure::cycle_mean $time $vout $clock 3.05e-6 4.05e-6]
    set final [measure::cycle_mean $time $vout $clock 6e-6 7e-6]
    list [expr {$before - $final}] \
        [measure::decay $time $vout $clock 4.05e-6 $final 2e-3] \
        [measure::settling $time $vout $clock 4.05e-6 $final 1e-3]
}

# R_out (400 ohm) lies above the slow-switching 333 ohm of 300 pF, so the
# error shrinks by 1 - 100 ns / (400 ohm x 800 pF) = 0.6875 each half
# period. The step leaves the edge value at 4.1 us 193.75 mV above its
# final value, and each period mean lies 0.6064 of its starting edge's
# error away, so the last period more than 1 mV away (1.32 mV) runs from
# 5.3 us to 5.5 us.
test step-resistance {with R_out above 1/(2 f C_fly) the step shrinks by 0.6875} -body {
    lassign [model_step $known] step decay settling
    list [near $step 0.200 0.1e-3] [near $decay 0.6875 0.005] [near $settling 1.45e-6 0.02e-6]
} -result {1 1 1}

# With 200 ohm the flying capacitor limits: the error shrinks by
# 500 / 800 = 0.625, the edge value starts 93.75 mV away, and each period
# mean lies 0.5383 of it, so the last period more than 1 mV away
# (1.18 mV) runs from 4.9 us to 5.1 us.
test step-flying {with R_out below 1/(2 f C_fly) the step shrinks by C_out / (C_out + C_fly)} -body {
    lassign [model_step [parameters lowrout {rout 200}]] step decay settling
    list [near $step 0.100 0.1e-3] [near $decay 0.625 0.005] [near $settling 1.05e-6 0.02e-6]
} -result {1 1 1}

test ripple-too-large {a ripple that no window can give stops the run} -body {
    catch {model_at [parameters wide {ripple_1ma 0.25}] 1e-3} message
    regexp {half a clock period} $message
} -result 1

# ------------------------------------------------------------------
# Enable and standby
# ------------------------------------------------------------------
# CLK rises at 1.9 us, falls at 2.0 us and so on. EN falls at 2.05 us,
# so the falling edge at 2.2 us closes the gate after pumping its own
# half cycle, and the model rests from the rising edge at 2.3 us. EN
# rises at 3.05 us, the falling edge at 3.2 us opens the gate, and the
# pump restarts at the rising edge at 3.3 us.
set standby {{0 0.25e-3} {2.05e-6 0.25e-3 0} {3.05e-6 0.25e-3 1}}

proc enable_run {name schedule} {
    global scratch known
    set table [file join $scratch enable_$name.txt]
    model::run $known [file join $scratch build] $schedule 3.6e-6 $table 1.9e-6
    return [waveform::read $table]
}

# Value of a column in the row nearest a time
proc sample {columns name t} {
    set time [dict get $columns time]
    set index [lsearch -sorted -real -bisect $time $t]
    if {$index < [llength $time] - 1
            && abs([lindex $time [expr {$index + 1}]] - $t) < abs([lindex $time $index] - $t)} {
        incr index
    }
    return [lindex [dict get $columns $name] $index]
}

# Times in ns, rounded, at which VOUT starts to rise
proc charge_starts {columns} {
    set result {}
    set rising 0
    set previous {}
    foreach t [dict get $columns time] v [dict get $columns vout] {
        if {$previous ne ""} {
            set now [expr {$v > $previous}]
            if {$now && !$rising} { lappend result [expr {round($t * 1e9)}] }
            set rising $now
        }
        set previous $v
    }
    return $result
}

# A sample holds VOUT from half a model step before it, so the rows at
# 2.300125 us and 3.299875 us span 0.99975 us of standby: 0.25 mA on
# 800 pF lowers VOUT by 312.42 mV, and by 499.88 mV on C_out alone.
test standby-droop {with EN low VOUT falls by I_load t / (C_out + C_fly)} -body {
    set columns [enable_run standby $standby]
    set drop [expr {[sample $columns vout 2.300125e-6] - [sample $columns vout 3.299875e-6]}]
    near $drop [expr {0.25e-3 * 0.99975e-6 / 800e-12}] 1e-6
} -result 1

test standby-current {with EN low I_IN is iq_standby and the bounce output is zero} -body {
    set columns [enable_run standby $standby]
    set currents {}
    set deviations {}
    foreach t [dict get $columns time] i [dict get $columns iin] d [dict get $columns vdd_deviation] {
        if {$t > 2.3e-6 && $t < 3.3e-6} {
            lappend currents $i
            lappend deviations [expr {abs($d)}]
        }
    }
    list [llength $currents] \
        [near [tcl::mathfunc::min {*}$currents] 0.5e-6 1e-12] \
        [near [tcl::mathfunc::max {*}$currents] 0.5e-6 1e-12] \
        [tcl::mathfunc::max {*}$deviations]
} -result {4000 1 1 0.0}

test standby-edges {the last charge follows the falling edge that takes EN low, the first the next rising edge after EN rises} -body {
    charge_starts [enable_run standby $standby]
} -result {1900 2000 2100 2200 3300 3400 3500}

# The row after the edge at 3.3 us holds the edge's own deviation,
# -(10 mV + 10 mV x 0.25 mA / 1 mA).
test standby-bounce-returns {the bounce comes back with the first gated edge} -body {
    near [sample [enable_run standby $standby] vdd_deviation 3.300125e-6] -0.0125 1e-6
} -result 1

# The rising edge at 2.1 us sees EN low, but no falling edge does.
test enable-pulse {an EN pulse between falling edges is never taken} -body {
    set pulsed [enable_run pulse {{0 0.25e-3} {2.05e-6 0.25e-3 0} {2.15e-6 0.25e-3 1}}]
    set steady [enable_run steady {{0 0.25e-3}}]
    list [charge_starts $pulsed] [expr {[dict get $pulsed vout] eq [dict get $steady vout]}]
} -result {{1900 2000 2100 2200 2300 2400 2500 2600 2700 2800 2900 3000 3100 3200 3300 3400 3500} 1}

test enable-column {the table records EN} -body {
    set columns [enable_run standby $standby]
    lmap t {2.0e-6 2.5e-6 3.5e-6} { expr {int([sample $columns en $t])} }
} -result {1 0 1}

# The testbench holds the model to the standby equations with a clock
# gate of its own, so a model that ignores EN, or loses C_fly, stops.
proc mutated {name from to} {
    global root scratch
    set handle [open [file join $root model kordo_model.sv]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} { error "no '$from' in the model" }
    set path [file join $scratch $name.sv]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

proc mutated_run {path} {
    global root scratch known standby
    child "set model::sources \[list $path [file join $root model kordo_model_tb.sv]\]
        model::run $known [file join $scratch mutated] [list $standby] 3.6e-6 \
            [file join $scratch mutated.txt] 1.9e-6"
}

test testbench-gate {the testbench stops a model that pumps in standby} -body {
    mutated_run [mutated ungated {clock_edge($realtime * 1e-9, gate_open)} {clock_edge($realtime * 1e-9, 1'b1)}]
} -match glob -result {1 *in standby I_IN is*}

test testbench-capacitance {the testbench stops a model whose standby droop misses C_fly} -body {
    mutated_run [mutated nofly {(stop - t) / capacitance} {(stop - t) / cout}]
} -match glob -result {1 *in standby VOUT is*}

test schedule-enable-garbled {an EN that is not 0 or 1 stops the run} -body {
    set status [catch {enable_run garbled {{0 0.25e-3 high}}} message]
    list $status [regexp {is not 'seconds amperes \[0\|1\]'} $message]
} -result {1 1}

# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
proc refused {path pattern} {
    set status [catch {model_at $path 1e-3} message]
    list $status [regexp $pattern $message]
}

test file-missing {a missing parameter file stops the run} -body {
    refused [file join $scratch absent.param] {cannot open parameter file}
} -result {1 1}

test name-missing {a missing name stops the run} -body {
    refused [parameters missing {ripple_1ma ""}] {no value for ripple_1ma}
} -result {1 1}

test flying-missing {a missing flying capacitor stops the run} -body {
    refused [parameters nofly {cfly ""}] {no value for cfly}
} -result {1 1}

test value-garbled {a garbled value stops the run} -body {
    refused [parameters garbled {rout 4o0}] {is not 'name = number'}
} -result {1 1}

test value-not-number {a word for a value stops the run} -body {
    refused [parameters word {cout large}] {is not 'name = number'}
} -result {1 1}

test no-equals {a line without '=' stops the run} -body {
    set path [parameters noequals {}]
    set handle [open $path a]
    puts $handle "iq 0.3e-3"
    close $handle
    refused $path {is not 'name = number'}
} -result {1 1}

test name-unknown {an unknown name stops the run} -body {
    refused [parameters unknown {rdrop 5}] {unknown parameter rdrop}
} -result {1 1}

test name-twice {a name given twice stops the run} -body {
    set path [parameters twice {}]
    set handle [open $path a]
    puts $handle "voc = 4.5"
    close $handle
    refused $path {voc given twice}
} -result {1 1}

test value-negative {a negative output resistance stops the run} -body {
    refused [parameters negative {rout -400}] {must be positive}
} -result {1 1}

test flying-negative {a negative flying capacitor stops the run} -body {
    refused [parameters flynegative {cfly -300e-12}] {must be positive}
} -result {1 1}

test standby-missing {a missing standby current stops the run} -body {
    refused [parameters nostandby {iq_standby ""}] {no value for iq_standby}
} -result {1 1}

test standby-negative {a negative standby current stops the run} -body {
    refused [parameters standbynegative {iq_standby -1e-6}] {must not be negative}
} -result {1 1}

# ------------------------------------------------------------------
# Cycle mean
# ------------------------------------------------------------------
test cycle-mean-sine {a sine at the clock frequency averages to its offset} -body {
    set path [file join $scratch sine.txt]
    wave_table $path 1.2e-6 {3.0 + 0.2 * sin(2 * acos(-1) * 5e6 * $t + 0.4)}
    set columns [waveform::read $path]
    near [measure::cycle_mean [dict get $columns time] [dict get $columns v(sig)] \
              [dict get $columns v(clk)] 0.2e-6 1.2e-6] 3.0 1e-5
} -result 1

# Within the window 0.15 us to 1.1 us the whole cycles run from 0.3 us
# to 0.9 us, so the step at 0.2 us is outside and the mean is 2 V.
test cycle-mean-whole {only whole cycles count} -body {
    set path [file join $scratch partial.txt]
    wave_table $path 1.2e-6 {$t < 0.2e-6 ? 5.0 : 2.0}
    set columns [waveform::read $path]
    near [measure::cycle_mean [dict get $columns time] [dict get $columns v(sig)] \
              [dict get $columns v(clk)] 0.15e-6 1.1e-6] 2.0 1e-6
} -result 1

test cycle-mean-ramp {a ramp averages to its value mid-window} -body {
    set path [file join $scratch ramp.txt]
    wave_table $path 1.2e-6 {1.0 + 1e6 * $t}
    set columns [waveform::read $path]
    set cycles [measure::cycle_means [dict get $columns time] [dict get $columns v(sig)] \
                    [dict get $columns v(clk)] 0.2e-6 1.0e-6]
    lassign $cycles begin end mean
    list [expr {[llength $cycles] / 3}] [near $mean [expr {1.0 + 1e6 * ($begin + $end) / 2}] 1e-6]
} -result {3 1}

test cycle-mean-none {no whole cycle fails} -body {
    set path [file join $scratch partial.txt]
    child "set columns \[waveform::read $path\]
        measure::cycle_mean \[dict get \$columns time\] \[dict get \$columns v(sig)\] \
            \[dict get \$columns v(clk)\] 0.35e-6 0.45e-6"
} -match glob -result {1 *no whole clock cycle*}

# ------------------------------------------------------------------
# Bounce pick
# ------------------------------------------------------------------
proc bounce_of {name expression} {
    global scratch
    set path [file join $scratch $name.txt]
    wave_table $path 1.3e-6 "2.5 + $expression"
    set columns [waveform::read $path]
    measure::bounce [dict get $columns time] [dict get $columns v(sig)] \
        [dict get $columns v(clk)] 0.3e-6
}

# A bump of area h x 1 ns moves its cycle's mean by h x 0.5 %.
test bounce-known {a 20 mV bump 3 ns after an edge reads 20 mV less its mean} -body {
    lassign [bounce_of one {[bump $t 4 3e-9 0.020]}] bounce when
    list [near $bounce [expr {0.020 * 0.995}] 0.2e-3] [near $when 3e-9 0.2e-9]
} -result {1 1}

test bounce-dip {a dip counts as much as a bump} -body {
    lassign [bounce_of dip {-[bump $t 4 3e-9 0.020]}] bounce
    near $bounce [expr {0.020 * 0.995}] 0.2e-3
} -result 1

test bounce-larger-first {the larger of two bumps wins when it comes first} -body {
    lassign [bounce_of first {[bump $t 4 3e-9 0.030] + [bump $t 7 3e-9 0.010]}] bounce
    near $bounce [expr {0.030 * 0.995}] 0.3e-3
} -result 1

test bounce-larger-last {the larger of two bumps wins when it comes last} -body {
    lassign [bounce_of last {[bump $t 4 3e-9 0.010] + [bump $t 7 3e-9 0.030]}] bounce
    near $bounce [expr {0.030 * 0.995}] 0.3e-3
} -result 1

test bounce-window {a bump 20 ns after its edge is outside the window} -body {
    lassign [bounce_of late {[bump $t 4 3e-9 0.010] + [bump $t 6 20e-9 0.040]}] bounce
    near $bounce 0.010 0.5e-3
} -result 1

test bounce-falling-edge {a bump after a falling edge counts} -body {
    lassign [bounce_of falling {[bump $t 5 2e-9 0.025]}] bounce when
    list [near $bounce [expr {0.025 * 0.995}] 0.3e-3] [near $when 2e-9 0.2e-9]
} -result {1 1}

# ------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------
proc tone {count cycles amplitude {offset 0.0}} {
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        lappend samples [expr {$offset + $amplitude * sin(2 * acos(-1) * $cycles * $i / $count + 0.3)}]
    }
    return $samples
}

test spectrum-sine {a 100 mV sine on bin 64 reads -23.01 dBV} -body {
    set amplitudes [measure::spectrum [tone 1024 64 0.1]]
    list [near [measure::dbv [lindex $amplitudes 64]] -23.0103 0.01] \
        [expr {[lindex $amplitudes 63] < 1e-9 && [lindex $amplitudes 65] < 1e-9}]
} -result {1 1}

test spectrum-two-tones {two tones keep their own amplitudes} -body {
    set samples {}
    foreach a [tone 1024 32 0.2 3.0] b [tone 1024 96 0.05] {
        lappend samples [expr {$a + $b}]
    }
    set amplitudes [measure::spectrum $samples]
    list [near [lindex $amplitudes 0] 3.0 1e-9] \
        [near [lindex $amplitudes 32] [expr {0.2 / sqrt(2)}] 1e-9] \
        [near [lindex $amplitudes 96] [expr {0.05 / sqrt(2)}] 1e-9]
} -result {1 1 1}

test spectrum-length {a record that is not 2^n samples fails} -body {
    child {measure::spectrum [lrepeat 1000 1.0]}
} -match glob -result {1 *2^n samples*}

test resample-ramp {resampling a ramp gives its values} -body {
    set samples [measure::resample {0 1 2 3} {0 10 20 30} 0.5 0.75 3]
    list [near [lindex $samples 0] 5.0 1e-9] [near [lindex $samples 2] 20.0 1e-9]
} -result {1 1}

# ------------------------------------------------------------------
# Load steps
# ------------------------------------------------------------------
# A first-order fall from 4.0 V to 3.8 V with a 1 us time constant
# crosses a 2 mV band after 1 us x ln(100) = 4.6 us, so the last cycle
# outside it ends at 4.7 us after the step at 0.1 us.
test step-droop {a falling step reads its droop and settling} -body {
    set path [file join $scratch stepdown.txt]
    wave_table $path 8e-6 {$t < 0.1e-6 ? 4.0 : 3.8 + 0.2 * exp(-($t - 0.1e-6) / 1e-6)}
    set columns [waveform::read $path]
    lassign [measure::step [dict get $columns time] [dict get $columns v(sig)] \
                 [dict get $columns v(clk)] 0.1e-6 4.0 7.5e-6 3.8 2e-3] excursion settling
    list [near $excursion 0.2 1e-3] [near $settling 4.7e-6 0.21e-6]
} -result {1 1}

test step-recovery {a rising step reads its rise and settling} -body {
    set path [file join $scratch stepup.txt]
    wave_table $path 8e-6 {$t < 0.1e-6 ? 3.8 : 4.0 - 0.2 * exp(-($t - 0.1e-6) / 0.5e-6)}
    set columns [waveform::read $path]
    lassign [measure::step [dict get $columns time] [dict get $columns v(sig)] \
                 [dict get $columns v(clk)] 0.1e-6 3.8 7.5e-6 4.0 2e-3] excursion settling
    list [near $excursion 0.2 1e-3] [near $settling 2.5e-6 0.21e-6]
} -result {1 1}

# ------------------------------------------------------------------
# Settling and decay after a load step
# ------------------------------------------------------------------
proc step_table {name expression {stop 3e-6}} {
    global scratch
    set path [file join $scratch $name.txt]
    wave_table $path $stop $expression
    return [waveform::read $path]
}

proc settling_of {columns final {band 2e-3}} {
    measure::settling [dict get $columns time] [dict get $columns v(sig)] \
        [dict get $columns v(clk)] 0.15e-6 $final $band
}

proc decay_of {columns final {floor 2e-3}} {
    measure::decay [dict get $columns time] [dict get $columns v(sig)] \
        [dict get $columns v(clk)] 0.15e-6 $final $floor
}

# With 0.55 a half period the period mean starting at the edge k half
# periods after 0.2 us lies 86.5 mV x 0.55^k from its final value: 2.40 mV
# for the period from 0.8 us to 1.0 us, and 1.32 mV for the next. The
# period that ends last outside 2 mV therefore starts at a falling edge.
test settling-fall {a falling step settles to 2 mV 0.85 us after it} -body {
    set columns [step_table fall {[settle $t 4.0 3.8 0.55]}]
    list [near [settling_of $columns 3.8] 0.85e-6 0.02e-6] [near [decay_of $columns 3.8] 0.55 0.005]
} -result {1 1}

test settling-rise {a rising step settles to 2 mV 0.85 us after it} -body {
    set columns [step_table rise {[settle $t 3.8 4.0 0.55]}]
    list [near [settling_of $columns 4.0] 0.85e-6 0.02e-6] [near [decay_of $columns 4.0] 0.55 0.005]
} -result {1 1}

# With 0.7 the last period outside 2 mV (2.37 mV) runs from 1.3 us to
# 1.5 us.
test settling-slow {a slower step reads its own factor and settling} -body {
    set columns [step_table slow {[settle $t 4.0 3.8 0.7]}]
    list [near [settling_of $columns 3.8] 1.35e-6 0.02e-6] [near [decay_of $columns 3.8] 0.7 0.005]
} -result {1 1}

# A 20 mV bump from 2.0 us to 2.05 us moves the periods that hold it by
# 5 mV, so the settling ends with the period from 2.0 us to 2.2 us.
test settling-late {a late excursion counts, not the first settling} -body {
    set columns [step_table late {[settle $t 4.0 3.8 0.55] + ($t >= 2.0e-6 && $t < 2.05e-6 ? 0.020 : 0.0)}]
    near [settling_of $columns 3.8] 2.05e-6 0.02e-6
} -result 1

test settling-unsettled {a record that ends outside the band fails} -body {
    step_table drift {[settle $t 4.0 3.8 0.55] - 2e3 * $t}
    child "set columns \[waveform::read [file join $scratch drift.txt]\]
        measure::settling \[dict get \$columns time\] \[dict get \$columns v(sig)\] \
            \[dict get \$columns v(clk)\] 0.15e-6 3.8 2e-3"
} -match glob -result {1 *not within*}

test settling-no-period {a step with no whole period after it fails} -body {
    step_table fall {[settle $t 4.0 3.8 0.55]}
    child "set columns \[waveform::read [file join $scratch fall.txt]\]
        measure::settling \[dict get \$columns time\] \[dict get \$columns v(sig)\] \
            \[dict get \$columns v(clk)\] 2.85e-6 3.8 2e-3"
} -match glob -result {1 *no whole clock period*}

test decay-too-small {a step smaller than the floor fails} -body {
    step_table small {[settle $t 3.801 3.8 0.55]}
    child "set columns \[waveform::read [file join $scratch small.txt]\]
        measure::decay \[dict get \$columns time\] \[dict get \$columns v(sig)\] \
            \[dict get \$columns v(clk)\] 0.15e-6 3.8 2e-3"
} -match glob -result {1 *fewer than three periods*}

test decay-growing {an error that grows fails} -body {
    step_table growing {3.8 + ($t < 0.15e-6 ? 0.0 : 0.003 * pow(1.2, ($t - 0.15e-6) / 100e-9)) + [sawtooth $t]} 1.2e-6
    child "set columns \[waveform::read [file join $scratch growing.txt]\]
        measure::decay \[dict get \$columns time\] \[dict get \$columns v(sig)\] \
            \[dict get \$columns v(clk)\] 0.15e-6 3.8 2e-3"
} -match glob -result {1 *grows by 1.200*}

# ------------------------------------------------------------------
# Capacitance of a charged probe
# ------------------------------------------------------------------
test capacitance-known {100 uA into 300 pF reads 300 pF, and into 150 pF 150 pF} -body {
    set result {}
    foreach capacitance {300e-12 150e-12} {
        set columns [step_table probe [format {1.5 + 100e-6 / %g * $t} $capacitance] 1e-6]
        lappend result [near [measure::capacitance [dict get $columns time] \
                                  [dict get $columns v(sig)] 100e-6 0.2e-6 0.8e-6] \
                            $capacitance [expr {1e-4 * $capacitance}]]
    }
    set result
} -result {1 1}

test capacitance-falling {a probe that falls against its current fails} -body {
    step_table falling {2.0 - 100e-6 / 300e-12 * $t} 1e-6
    child "set columns \[waveform::read [file join $scratch falling.txt]\]
        measure::capacitance \[dict get \$columns time\] \[dict get \$columns v(sig)\] \
            100e-6 0.2e-6 0.8e-6"
} -match glob -result {1 *against its charging current*}

test capacitance-window {a window beyond the record fails} -body {
    step_table probe {1.5 + 100e-6 / 300e-12 * $t} 1e-6
    child "set columns \[waveform::read [file join $scratch probe.txt]\]
        measure::capacitance \[dict get \$columns time\] \[dict get \$columns v(sig)\] \
            100e-6 0.5e-6 2e-6"
} -match glob -result {1 *not inside the record*}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
test table-missing {a missing table fails} -body {
    child "waveform::read [file join $scratch absent.txt]"
} -match glob -result {1 *cannot read*}

test table-garbled {a garbled table fails} -body {
    set path [file join $scratch garbled.txt]
    set handle [open $path w]
    puts $handle "time v(clk) v(sig)\n0 0 1\n1e-9 0 x"
    close $handle
    child "waveform::read $path"
} -match glob -result {1 *not a number*}

test bench-environment {the model bench fails outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set status [catch {exec [info nameofexecutable] [file join $root model bench.tcl] 2>@1} output]
    array set ::env $saved
    list $status [regexp {is not set} $output]
} -result {1 1}

cleanupTests

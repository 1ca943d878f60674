# ------------------------------------------------------------------
# curves_waves.tcl  Start-up and die VDD waveforms for the datasheet
# ------------------------------------------------------------------
# tclsh scripts/curves_waves.tcl OUTDIR
# Run from the project root. The start-up bench writes no waveform, so a
# copy of it that adds one wrdata line is run from OUTDIR through a
# configuration that includes signoff/kordo.toml. The bounce bench
# writes its own waveform.

set corners {tt ss_cold ff_hot}

# ------------------------------------------------------------------
# One signoff sim, and the file it wrote
# ------------------------------------------------------------------
# signoff sim exits non-zero when a row is missed, so the run is judged
# by the waveform file alone, and a run that left none stops the script.
proc simulate {config bench corner vdd iload simdir wave target} {
    file delete -force $simdir
    catch {
        exec signoff sim $config $bench --corner $corner --at vdd=$vdd \
            --at iload=$iload --samples 0 -j 1 --out $simdir >& $simdir.out
    }
    set found [glob -nocomplain $simdir/spec/$bench/${corner}_*/$wave]
    if {[llength $found] != 1} {
        puts stderr "curves_waves.tcl: $bench at $corner wrote no $wave (see $simdir.out)"
        exit 1
    }
    set run [file dirname [lindex $found 0]]
    file copy -force [lindex $found 0] $target
    file copy -force $run/run.log $target.run.log
}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/curves_waves.tcl OUTDIR"
    exit 2
}
set outdir [lindex $argv 0]
file mkdir $outdir/sim

# ------------------------------------------------------------------
# Start-up deck and its configuration
# ------------------------------------------------------------------
set channel [open bench/startup.sp]
set deck [read $channel]
close $channel
set count [regsub -line {^\.include \.\./circuit/} $deck {.include ../../circuit/} deck]
incr count [regsub -line {^(echo "t_start = \$&t_start")$} $deck \
    "\\1\nset wr_singlescale\nwrdata startup_vout.txt V(VOUT)" deck]
if {$count != 2 || [file normalize $outdir] ne [file normalize build/curves]} {
    puts stderr "curves_waves.tcl: bench/startup.sp no longer matches its copy in build/curves"
    exit 1
}
set channel [open $outdir/startup_wave.sp w]
puts -nonewline $channel $deck
close $channel

set channel [open $outdir/curves.toml w]
puts $channel "include = \"signoff/kordo.toml\""
puts $channel ""
puts $channel "\[\[bench\]\]"
puts $channel "name = \"startup_wave\""
puts $channel "deck = \"$outdir/startup_wave.sp\""
close $channel

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
foreach corner $corners {
    simulate $outdir/curves.toml startup_wave $corner 1.7 5e-4 \
        $outdir/sim/startup_$corner startup_vout.txt $outdir/startup_$corner.txt
}
simulate signoff/kordo.toml bounce tt 2.5 5e-4 \
    $outdir/sim/bounce_tt bounce_supply.txt $outdir/bounce_tt.txt

set channel [open $outdir/waves.txt w]
puts $channel "commit [string trim [exec git rev-parse --short HEAD]]"
close $channel

# ------------------------------------------------------------------
# core.tcl  Kordo core cells, drawn in Magic
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Run from the project root. Coordinates are in um, and each cell is
# written to build/layout/CELL.gds.

set output build/layout

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

# Magic's internal unit is 5 nm, the SKY130 manufacturing grid
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Contact column pitch of the kit's MOS generator: gate length plus one
# diffusion contact with its spacing to the gate
proc finger_pitch {length} {
    return [expr {$length + 0.29}]
}

# Diffusion strip k, counted from the left, of a device centred on x
proc strip {x fingers length k} {
    set pitch [finger_pitch $length]
    return [expr {$x - $fingers * $pitch / 2.0 + $k * $pitch}]
}

proc gate {x fingers length k} {
    return [expr {[strip $x $fingers $length $k] + [finger_pitch $length] / 2.0}]
}

proc half_width {fingers length} {
    return [expr {$fingers * [finger_pitch $length] / 2.0 + 0.145}]
}

# The kit's generators name each cell by a short hash of its
# parameters, and a second parameter set with the same hash is drawn
# into the first one's cell (w 4.0 nf 1 and w 8.0 nf 2 do this). The
# value under key is therefore spelt with more zeros until the name is
# free or already holds the same device.
proc unique_spelling {model key parameters} {
    while 1 {
        set full [dict merge [sky130::${model}_defaults] $parameters]
        catch {set full [sky130::${model}_check $full]}
        set def ${model}_[magic::get_gencell_hash $full]
        if {[cellname list exists $def] eq "0" || [cellname property $def parameters] eq $full} {
            return $parameters
        }
        set value [dict get $parameters $key]
        if {[string first . $value] < 0} {
            append value .
        }
        dict set parameters $key ${value}0
    }
}

# Generated cell, made well away from the cell's own shapes
proc kit_cell {model name key parameters} {
    box values [grid -500] [grid -500] [grid -500] [grid -500]
    magic::gencell sky130::$model $name {*}[unique_spelling $model $key $parameters]
}

# Place a generated device with the centre of its gates on x y. The
# generator centres its bounding box, which a one-sided gate contact
# makes uneven, so the gates are located after placing the device well
# away from those already drawn.
proc device {name model x y width fingers parameters} {
    kit_cell $model $name w [dict merge \
        [dict create w [expr {$width / double($fingers)}] nf $fingers] $parameters [dict create guard 0]]
    centre $name mvnfet,mvpfet $x $y
}

# Bounding box in um of a placed cell's shapes on the given layers
proc extent {name layers} {
    select cell $name
    select clear
    select area $layers
    set bounds [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    return $bounds
}

# Move a generated cell so that its shapes on the given layers are
# centred on x y
proc centre {name layers x y} {
    lassign [extent $name $layers] x1 y1 x2 y2
    select cell $name
    move [format %.3fum [expr {$x - ($x1 + $x2) / 2.0}]] [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

# Row of res_high_po segments centred on x y, running upwards, 1.41 um
# wide unless another fixed-width model is given. At that width the
# generator sets them 1.89 um apart, with a 1.31 um by 2.1 um metal1
# head at each end.
proc resistor_row {name x y length count {model sky130_fd_pr__res_high_po_1p41}} {
    kit_cell $model $name l [list l $length nx $count guard 0]
    centre $name xhrpoly $x $y
}

proc segment {x count k} {
    return [expr {$x + ($k - ($count - 1) / 2.0) * 1.89}]
}

# Centre of a segment's head above (1) or below (-1) the row centre
proc head {y length side} {
    return [expr {$y + $side * ($length / 2.0 + 1.0)}]
}

# Vertical via1 column on a diffusion strip or a metal1 line
proc via1_column {x y1 y2} {
    rect m1   [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect m2   [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Vertical via2 column from a metal2 line up to metal3
proc via2_column {x y1 y2} {
    rect m2   [expr {$x - 0.16}]  $y1 [expr {$x + 0.16}]  $y2
    rect m3   [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    rect via2 [expr {$x - 0.14}]  [expr {$y1 + 0.05}] [expr {$x + 0.14}] [expr {$y2 - 0.05}]
}

# Via stack from metal1 to metal2, or on to metal3
proc stack {x y {top m2}} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "m3"} {
        rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# Metal2 on every source and drain strip of a pair, with vias up to
# the metal3 strap row of each strip: source strips to one row, drain
# strips to the row given for their device
proc strap_strips {centre fingers length top source drains} {
    foreach x [list -$centre $centre] drain $drains {
        for {set k 0} {$k <= $fingers} {incr k} {
            set xs [strip $x $fingers $length $k]
            via1_column $xs -$top $top
            if {$k % 2 == 0} {
                lassign $source y1 y2
            } else {
                lassign $drain y1 y2
            }
            via2_column $xs [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
        }
    }
}

# Gate bars of a pair over the generator's poly contacts at y = +-pad,
# joined by a metal2 line on each outer side that runs up to line_top;
# returns the x of the right-hand line
proc gate_bars {centre half fingers length pad line_top} {
    set edge [expr {$centre + $half + 0.9}]
    foreach x [list -$centre $centre] side {-1 1} {
        set first [gate $x $fingers $length 0]
        set last  [gate $x $fingers $length [expr {$fingers - 1}]]
        set line  [expr {$side * $edge}]
        foreach y [list $pad -$pad] {
            set bar1 [expr {min($first - 0.23, $line - 0.16)}]
            set bar2 [expr {max($last + 0.23, $line + 0.16)}]
            rect m1 $bar1 [expr {$y - 0.115}] $bar2 [expr {$y + 0.115}]
        }
        stack $line [expr {$pad + 0.075}]
        stack $line [expr {-$pad - 0.075}]
        rect m2 [expr {$line - 0.16}] [expr {-$pad - 0.265}] [expr {$line + 0.16}] $line_top
    }
    return $edge
}

proc track {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Tap ring with its outer edge on x1 y1 x2 y2: a 0.41 um band of tap
# under local interconnect and metal1
proc ring {tap contact x1 y1 x2 y2} {
    set band 0.41
    set bottom [list $x1 $y1 $x2 [expr {$y1 + $band}]]
    set top    [list $x1 [expr {$y2 - $band}] $x2 $y2]
    set left   [list $x1 $y1 [expr {$x1 + $band}] $y2]
    set right  [list [expr {$x2 - $band}] $y1 $x2 $y2]

    # Tap, local interconnect and metal1
    foreach side [list $bottom $top $left $right] {
        lassign $side a b c d
        rect $tap $a $b $c $d
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect m1 [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
    }

    # Contacts, with the side ones short of the corners so that no
    # contact region bends
    foreach side [list $bottom $top] {
        lassign $side a b c d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect mcon     [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    foreach side [list $left $right] {
        lassign $side a b c d
        set b [expr {$b + $band + 0.3}]
        set d [expr {$d - $band - 0.3}]
        rect $contact [expr {$a + 0.12}] $b [expr {$c - 0.12}] $d
        rect mcon     [expr {$a + 0.12}] $b [expr {$c - 0.12}] $d
    }
}

# Port label on a shape drawn in this cell, numbered in schematic order
proc pin {name index layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# The cell is created in memory before it is loaded, because load would
# read a NAME.mag left on disk, with its generated subcells missing.
proc new_cell {name} {
    global output
    file mkdir $output
    cellname create $name
    load $name
    units internal
    snap internal
}

proc write_cell {name} {
    global output
    select top cell
    expand
    gds write $output/$name.gds
    select clear
}

# ------------------------------------------------------------------
# Booster
# ------------------------------------------------------------------
# XM1L and XM1R sit side by side in one orientation. Even strips are
# sources at VDD, odd strips drains, and every strip is doubled in
# metal2 over its whole length. Three metal3 straps cross both devices
# (PUMPL at the top, VDD in the middle, PUMPR at the bottom), and each
# gate rises on the device's outer side to the opposite pump strap.

proc booster {} {
    set width   420
    set fingers 12
    set length  0.5

    new_cell booster

    # Devices
    set half   [half_width $fingers $length]
    set centre [expr {$half + 0.5}]
    set top    [expr {$width / $fingers / 2.0}]
    device XM1L sky130_fd_pr__nfet_g5v0d10v5 -$centre 0 $width $fingers [list l $length]
    device XM1R sky130_fd_pr__nfet_g5v0d10v5  $centre 0 $width $fingers [list l $length]

    # Strap rows
    set third [expr {$top / 3.0}]
    set strap_pumpl [list [expr {$third + 0.5}]   [expr {$top - 0.25}]]
    set strap_vdd   [list [expr {-$third + 0.25}] [expr {$third - 0.25}]]
    set strap_pumpr [list [expr {-$top + 0.25}]   [expr {-$third - 0.5}]]

    # Sources and drains
    strap_strips $centre $fingers $length $top $strap_vdd [list $strap_pumpl $strap_pumpr]

    # Gate bars over the generator's poly contacts, and the gate lines
    set pad  [expr {$top + 0.275}]
    set edge [gate_bars $centre $half $fingers $length $pad [expr {$pad + 0.265}]]
    lassign $strap_pumpr y1 y2
    via2_column -$edge [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
    lassign $strap_pumpl y1 y2
    via2_column $edge [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]

    # VSS p+ ring
    set p_x [expr {$edge + 0.16 + 0.6 + 0.41}]
    set p_y [expr {$pad + 0.265 + 0.6 + 0.41}]
    ring mvpsd mvpsc -$p_x -$p_y $p_x $p_y

    # VDD n-well ring
    set n_x [expr {$p_x + 1.31}]
    set n_y [expr {$p_y + 1.31}]
    ring mvnsd mvnsc -$n_x -$n_y $n_x $n_y
    set well_x [expr {$n_x + 0.4}]
    set well_y [expr {$n_y + 0.4}]
    rect nwell -$well_x -$well_y $well_x $well_y
    set hole_x [expr {$n_x - 0.81}]
    set hole_y [expr {$n_y - 0.81}]
    box values [grid -$hole_x] [grid -$hole_y] [grid $hole_x] [grid $hole_y]
    erase nwell

    # Metal3 straps
    foreach strap [list $strap_pumpl $strap_vdd $strap_pumpr] {
        lassign $strap y1 y2
        rect m3 -$well_x $y1 $well_x $y2
    }
    lassign $strap_vdd y1 y2
    set ring_x [expr {$n_x - 0.205}]
    foreach x [list -$ring_x $ring_x] {
        via1_column $x [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
        via2_column $x [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
    }

    # Ports
    set pin_x [expr {-$well_x + 1}]
    lassign $strap_vdd y1 y2
    pin VDD   1 m3 -$well_x $y1 $pin_x $y2
    lassign $strap_pumpl y1 y2
    pin PUMPL 2 m3 -$well_x $y1 $pin_x $y2
    lassign $strap_pumpr y1 y2
    pin PUMPR 3 m3 -$well_x $y1 $pin_x $y2
    pin VSS   4 m1 -1 [expr {-$p_y + 0.04}] 1 [expr {-$p_y + 0.37}]

    write_cell booster
}

# ------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------
# Three columns, each a PMOS above an NMOS on one metal2 drain line: QB
# (XMP1, XMN1), Q (XMP2, XMN2) and OUT (XMPO, XMNO). The PMOS row sits in
# the VOUT n-well inside its n+ ring, and a VSS p+ ring runs round the
# well and round the NMOS row. Odd strips are drains, even strips run in
# metal1 to the nearest ring, and the gates reach metal3 tracks in the
# channel between the rows.

proc level_shifter {} {
    set pull_width    30
    set pull_fingers  2
    set load_width    10
    set load_fingers  1
    set out_p_width   12
    set out_p_fingers 1
    set out_n_width   6
    set out_n_fingers 1
    set length        0.5

    new_cell level_shifter
    set pitch [finger_pitch $length]
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5

    # Columns, far enough apart for each column's widest device
    set x_qb 0
    set x_q [expr {$x_qb + max(3.0, max($load_fingers, $pull_fingers) * $pitch + 1.4)}]
    set x_out [expr {$x_q + max(3.0, max($load_fingers, $pull_fingers) * $pitch + 1.4)}]

    #          name model width fingers column
    set upper [list \
        XMP1 $pfet $load_width  $load_fingers  $x_qb \
        XMP2 $pfet $load_width  $load_fingers  $x_q \
        XMPO $pfet $out_p_width $out_p_fingers $x_out]
    set lower [list \
        XMN1 $nfet $pull_width  $pull_fingers  $x_qb \
        XMN2 $nfet $pull_width  $pull_fingers  $x_q \
        XMNO $nfet $out_n_width $out_n_fingers $x_out]

    # Channel, from the PMOS diffusion edge at y = 0 downwards. Gate
    # stacks sit 0.45 um beyond the generator's poly contact rows, and
    # the rings keep the MV tap rules (n+ to p+ 0.76 um, n-well over n+
    # 0.33 um).
    set p_gate  -0.32
    set p_stack [expr {$p_gate - 0.45}]
    set n_y1    [expr {$p_stack - 0.19 - 0.54 - 0.41}]
    set p_mid   [expr {$n_y1 - 0.4 - 0.39 - 0.41}]
    set n_stack [expr {$p_mid - 0.475 - 0.19}]
    set n_gate  [expr {$n_stack - 0.45}]
    set n_edge  [expr {$n_gate - 0.275}]

    # Devices, drain on strip 1 over the column line
    set top 0
    set bottom $n_edge
    set left  [expr {$x_qb - $pitch}]
    set right $x_out
    foreach {name model width fingers column} [concat $upper $lower] {
        set x [expr {$column - $pitch + $fingers * $pitch / 2.0}]
        set tall [expr {$width / double($fingers)}]
        if {$model eq $pfet} {
            device $name $model $x [expr {$tall / 2.0}] $width $fingers [list l $length topc 0 botc 1]
            set top [expr {max($top, $tall)}]
        } else {
            device $name $model $x [expr {$n_edge - $tall / 2.0}] $width $fingers [list l $length topc 1 botc 0]
            set bottom [expr {min($bottom, $n_edge - $tall)}]
        }
        set half [half_width $fingers $length]
        set left  [expr {min($left, $x - $half)}]
        set right [expr {max($right, $x + $half)}]
        dict set centre $name $x
    }

    # VOUT n+ ring and n-well
    set n_x1 [expr {$left - 1.21}]
    set n_x2 [expr {$right + 1.21}]
    set n_y2 [expr {$top + 1.21}]
    ring mvnsd mvnsc $n_x1 $n_y1 $n_x2 $n_y2
    set well_x1 [expr {$n_x1 - 0.4}]
    set well_x2 [expr {$n_x2 + 0.4}]
    set well_y1 [expr {$n_y1 - 0.4}]
    set well_y2 [expr {$n_y2 + 0.4}]
    rect nwell $well_x1 $well_y1 $well_x2 $well_y2

    # VSS p+ rings, sharing the bar between the rows. The bottom ring
    # stays 1.2 um clear of the NMOS: at 1.07 um or less Magic bridges
    # their thick-oxide areas in the flat HVI only, and reports that the
    # parent and child disagree.
    set p_x1 [expr {$well_x1 - 0.8}]
    set p_x2 [expr {$well_x2 + 0.8}]
    set p_y1 [expr {$bottom - 1.61}]
    set p_y2 [expr {$well_y2 + 0.8}]
    ring mvpsd mvpsc $p_x1 $p_mid $p_x2 $p_y2
    ring mvpsd mvpsc $p_x1 $p_y1 $p_x2 [expr {$p_mid + 0.41}]

    # Sources to the rings, drains to the column lines
    foreach {name model width fingers column} [concat $upper $lower] {
        set x [dict get $centre $name]
        set tall [expr {$width / double($fingers)}]
        if {$model eq $pfet} {
            set y1 0
            set y2 $tall
            set rail [expr {$n_y2 - 0.2}]
        } else {
            set y1 [expr {$n_edge - $tall}]
            set y2 $n_edge
            set rail [expr {$p_y1 + 0.2}]
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            set xs [strip $x $fingers $length $k]
            if {$k % 2 == 0} {
                rect m1 [expr {$xs - 0.115}] [expr {min($rail, $y1)}] [expr {$xs + 0.115}] [expr {max($rail, $y2)}]
            } else {
                via1_column $xs $y1 $y2
            }
        }
        if {$fingers > 2} {
            set last [strip $x $fingers $length [expr {$fingers - 1 + $fingers % 2}]]
            set y [expr {$model eq $pfet ? 0.2 : $n_edge - 0.2}]
            rect m2 [expr {$column - 0.16}] [expr {$y - 0.2}] [expr {$last + 0.16}] [expr {$y + 0.2}]
        }
        if {$model eq $pfet} {
            dict set line_top $column $tall
        } else {
            dict set line_bottom $column $y1
        }
    }
    foreach column [list $x_qb $x_q $x_out] {
        rect m2 [expr {$column - 0.16}] [dict get $line_bottom $column] \
                [expr {$column + 0.16}] [dict get $line_top $column]
    }

    # Gate bars, each led to a stack left of its drain line
    foreach {name model width fingers column} [concat $upper $lower] {
        set x [dict get $centre $name]
        set first [expr {[gate $x $fingers $length 0] - 0.23}]
        set last  [expr {[gate $x $fingers $length [expr {$fingers - 1}]] + 0.23}]
        if {$model eq $pfet} {
            set y $p_gate
            set stack_y1 [expr {$p_stack - 0.19}]
            set stack_y2 [expr {$y + 0.115}]
        } else {
            set y $n_gate
            set stack_y1 [expr {$y - 0.115}]
            set stack_y2 [expr {$n_stack + 0.19}]
        }
        rect m1 [expr {min($first, $column - 0.81)}] [expr {$y - 0.115}] $last [expr {$y + 0.115}]
        rect m1 [expr {$column - 0.81}] $stack_y1 [expr {$column - 0.49}] $stack_y2
    }

    # Channel tracks
    set track_q   $p_stack
    set track_qb  [expr {$p_stack - 0.7}]
    set track_inb [expr {$n_stack + 0.7}]
    set track_in  $n_stack

    # Q: XMP1 gate
    stack [expr {$x_qb - 0.65}] $track_q m3
    track [expr {$x_qb - 0.85}] [expr {$x_q + 0.2}] $track_q
    via2_column $x_q [expr {$track_q - 0.2}] [expr {$track_q + 0.2}]

    # QB: XMP2, XMPO and XMNO gates
    stack [expr {$x_q - 0.65}] $p_stack
    rect m2 [expr {$x_q - 0.81}] [expr {$track_qb - 0.2}] [expr {$x_q - 0.49}] $p_stack
    via2_column [expr {$x_q - 0.65}] [expr {$track_qb - 0.2}] [expr {$track_qb + 0.2}]
    stack [expr {$x_out - 0.65}] $p_stack
    stack [expr {$x_out - 0.65}] $n_stack
    rect m2 [expr {$x_out - 0.81}] $n_stack [expr {$x_out - 0.49}] $p_stack
    via2_column [expr {$x_out - 0.65}] [expr {$track_qb - 0.2}] [expr {$track_qb + 0.2}]
    via2_column $x_qb [expr {$track_qb - 0.2}] [expr {$track_qb + 0.2}]
    track [expr {$x_qb - 0.2}] [expr {$x_out - 0.45}] $track_qb

    # IN and INB to the left edge
    stack [expr {$x_qb - 0.65}] $track_in m3
    track $p_x1 [expr {$x_qb - 0.45}] $track_in
    stack [expr {$x_q - 0.65}] $n_stack
    rect m2 [expr {$x_q - 0.81}] $n_stack [expr {$x_q - 0.49}] [expr {$track_inb + 0.2}]
    via2_column [expr {$x_q - 0.65}] [expr {$track_inb - 0.2}] [expr {$track_inb + 0.2}]
    track $p_x1 [expr {$x_q - 0.45}] $track_inb

    # OUT to the right edge
    via2_column $x_out [expr {$track_inb - 0.2}] [expr {$track_inb + 0.2}]
    track [expr {$x_out - 0.2}] $p_x2 $track_inb

    # Ports
    pin IN   1 m3 $p_x1 [expr {$track_in - 0.2}]  [expr {$p_x1 + 0.4}] [expr {$track_in + 0.2}]
    pin INB  2 m3 $p_x1 [expr {$track_inb - 0.2}] [expr {$p_x1 + 0.4}] [expr {$track_inb + 0.2}]
    pin OUT  3 m3 [expr {$p_x2 - 0.4}] [expr {$track_inb - 0.2}] $p_x2 [expr {$track_inb + 0.2}]
    pin VOUT 4 m1 [expr {$n_x1 + 0.04}] [expr {$n_y2 - 0.37}] [expr {$n_x2 - 0.04}] [expr {$n_y2 - 0.04}]
    pin VSS  5 m1 [expr {$p_x1 + 0.04}] [expr {$p_y1 + 0.04}] [expr {$p_x2 - 0.04}] [expr {$p_y1 + 0.37}]

    write_cell level_shifter
}

# ------------------------------------------------------------------
# Transfer stage
# ------------------------------------------------------------------
# XM4L and XM4R sit side by side in one orientation, with every strip
# doubled in metal2. Odd strips are drains, strapped in metal3 over the
# upper half (PUMPL, PUMPR), and even strips are sources, strapped over
# the lower half (OUTL, OUTR). Above the pair, the gate channel holds the
# GL and GR lines, and the upper row holds XMAL, the gate resistor row
# and XMAR. The resistor row is ordered dummy, RGL1, RGR2, RGR1, RGL2,
# dummy, which is common-centroid and keeps each side's nets on its own
# half. Everything sits in the VOUT n-well inside its n+ ring, with the
# VSS p+ ring and the VDD n-well ring around it.

proc transfer {} {
    set main_width      592
    set main_fingers    16
    set switch_width    100
    set switch_fingers  4
    set length          0.5
    set resistor_length 14
    set segments        6

    new_cell transfer
    set pfet sky130_fd_pr__pfet_g5v0d10v5

    # Transfer pair
    set half   [half_width $main_fingers $length]
    set centre [expr {$half + 0.5}]
    set top    [expr {$main_width / double($main_fingers) / 2.0}]
    device XM4L $pfet -$centre 0 $main_width $main_fingers [list l $length]
    device XM4R $pfet  $centre 0 $main_width $main_fingers [list l $length]

    # Strap rows
    set strap_pump [list 0.4 [expr {$top - 0.25}]]
    set strap_out  [list [expr {-$top + 0.25}] -0.4]

    # Sources and drains
    strap_strips $centre $main_fingers $length $top $strap_out [list $strap_pump $strap_pump]

    # Gate bars, joined by a metal2 line on each outer side that rises
    # to the gate track in the channel
    set pad   [expr {$top + 0.275}]
    set track [expr {$pad + 0.825}]
    set edge  [gate_bars $centre $half $main_fingers $length $pad [expr {$track + 0.2}]]

    # Turn-off switches, drain on the odd strips, gate contacts facing
    # the channel
    set switch_half [half_width $switch_fingers $length]
    set switch_x    [expr {$edge - 0.66 - $switch_half}]
    set switch_y1   [expr {$track + 1.4}]
    set switch_tall [expr {$switch_width / double($switch_fingers)}]
    set switch_y2   [expr {$switch_y1 + $switch_tall}]
    set switch_pad  [expr {$switch_y1 - 0.275}]
    device XMAL $pfet -$switch_x [expr {$switch_y1 + $switch_tall / 2.0}] \
        $switch_width $switch_fingers [list l $length topc 0 botc 1]
    device XMAR $pfet  $switch_x [expr {$switch_y1 + $switch_tall / 2.0}] \
        $switch_width $switch_fingers [list l $length topc 0 botc 1]

    # Gate resistor row, its lower heads 0.6 um clear of the pair's gate
    # contacts
    set row_y [expr {$top + 0.485 + 0.6 + $resistor_length / 2.0 + 2.08}]
    resistor_row RG 0 $row_y $resistor_length $segments
    set low  [head $row_y $resistor_length -1]
    set high [head $row_y $resistor_length 1]

    # VOUT n+ ring and n-well
    set n_x  [expr {$edge + 0.16 + 0.6 + 0.41}]
    set n_y1 [expr {-$pad - 0.265 - 0.6 - 0.41}]
    set n_y2 [expr {$switch_y2 + 1.21}]
    ring mvnsd mvnsc -$n_x $n_y1 $n_x $n_y2
    set well_x  [expr {$n_x + 0.4}]
    set well_y1 [expr {$n_y1 - 0.4}]
    set well_y2 [expr {$n_y2 + 0.4}]
    set rail [expr {$n_y2 - 0.2}]

    # Switch sources to the ring, drains down to the gate track, gates
    # to a stack over the outer line
    foreach x [list -$switch_x $switch_x] side {-1 1} {
        for {set k 0} {$k <= $switch_fingers} {incr k} {
            set xs [strip $x $switch_fingers $length $k]
            if {$k % 2 == 0} {
                rect m1 [expr {$xs - 0.115}] $switch_y1 [expr {$xs + 0.115}] $rail
            } else {
                via1_column $xs $switch_y1 $switch_y2
                rect m2 [expr {$xs - 0.16}] [expr {$track - 0.2}] [expr {$xs + 0.16}] [expr {$switch_y1 + 0.5}]
            }
        }
        set line  [expr {$side * $edge}]
        set first [gate $x $switch_fingers $length 0]
        set last  [gate $x $switch_fingers $length [expr {$switch_fingers - 1}]]
        set bar1 [expr {min($first - 0.23, $line - 0.16)}]
        set bar2 [expr {max($last + 0.23, $line + 0.16)}]
        rect m1 $bar1 [expr {$switch_pad - 0.115}] $bar2 [expr {$switch_pad + 0.115}]
        stack $line $switch_pad m3
    }

    # Segment positions
    set x_rgl1 [segment 0 $segments 1]
    set x_rgr2 [segment 0 $segments 2]
    set x_rgr1 [segment 0 $segments 3]
    set x_rgl2 [segment 0 $segments 4]

    # Dummy segments, both heads on VOUT
    foreach k [list 0 [expr {$segments - 1}]] {
        set x [segment 0 $segments $k]
        rect m1 [expr {$x - 0.655}] [expr {$low - 1.05}] [expr {$x + 0.655}] $rail
    }

    # GL and GR to the gate tracks
    foreach x [list $x_rgl1 $x_rgr1] {
        stack $x [expr {$low - 0.5}]
        rect m2 [expr {$x - 0.16}] [expr {$track - 0.2}] [expr {$x + 0.16}] [expr {$low - 0.5}]
    }
    rect m2 [expr {-$edge - 0.16}] [expr {$track - 0.2}] [expr {$x_rgl1 + 0.16}] [expr {$track + 0.2}]
    rect m2 [expr {$x_rgr1 - 0.16}] [expr {$track - 0.2}] [expr {$edge + 0.16}] [expr {$track + 0.2}]

    # PUMPL and PUMPR down to the drain straps
    lassign $strap_pump y1 y2
    foreach x [list $x_rgr2 $x_rgl2] {
        stack $x [expr {$low + 0.5}] m3
        rect m3 [expr {$x - 0.2}] [expr {$y2 - 1}] [expr {$x + 0.2}] [expr {$low + 0.7}]
    }

    # GL_MID in metal2 over GR_MID
    stack $x_rgl1 $high
    stack $x_rgl2 $high
    rect m2 [expr {$x_rgl1 - 0.16}] [expr {$high - 0.2}] [expr {$x_rgl2 + 0.16}] [expr {$high + 0.2}]
    rect m1 $x_rgr2 [expr {$high - 0.5}] $x_rgr1 [expr {$high + 0.5}]

    # VSS p+ ring
    set p_x  [expr {$well_x + 0.8}]
    set p_y1 [expr {$well_y1 - 0.8}]
    set p_y2 [expr {$well_y2 + 0.8}]
    ring mvpsd mvpsc -$p_x $p_y1 $p_x $p_y2

    # VDD n-well ring, 2 um from the VOUT well, the spacing of two
    # thick-oxide wells
    set v_x  [expr {$p_x + 2.01}]
    set v_y1 [expr {$p_y1 - 2.01}]
    set v_y2 [expr {$p_y2 + 2.01}]
    ring mvnsd mvnsc -$v_x $v_y1 $v_x $v_y2
    set outer_x  [expr {$v_x + 0.4}]
    set outer_y1 [expr {$v_y1 - 0.4}]
    set outer_y2 [expr {$v_y2 + 0.4}]
    rect nwell -$outer_x $outer_y1 $outer_x $outer_y2
    box values [grid [expr {-$v_x + 0.81}]] [grid [expr {$v_y1 + 0.81}]] \
               [grid [expr {$v_x - 0.81}]] [grid [expr {$v_y2 - 0.81}]]
    erase nwell

    # The VOUT well is painted after the ring's hole is cut, which would
    # otherwise erase it
    rect nwell -$well_x $well_y1 $well_x $well_y2

    # Metal3 straps and the switch gate tracks
    foreach strap [list $strap_pump $strap_out] {
        lassign $strap y1 y2
        rect m3 -$outer_x $y1 -0.4 $y2
        rect m3 0.4 $y1 $outer_x $y2
    }
    track -$outer_x -$edge $switch_pad
    track $edge $outer_x $switch_pad

    # Ports
    set pin_x [expr {$outer_x - 1}]
    lassign $strap_pump y1 y2
    pin PUMPL 1 m3 -$outer_x $y1 -$pin_x $y2
    pin PUMPR 2 m3 $pin_x $y1 $outer_x $y2
    lassign $strap_out y1 y2
    pin OUTL  3 m3 -$outer_x $y1 -$pin_x $y2
    pin OUTR  4 m3 $pin_x $y1 $outer_x $y2
    pin VOUT  5 m1 -1 [expr {$n_y2 - 0.37}] 1 [expr {$n_y2 - 0.04}]
    pin LSL   6 m3 -$outer_x [expr {$switch_pad - 0.2}] -$pin_x [expr {$switch_pad + 0.2}]
    pin LSR   7 m3 $pin_x [expr {$switch_pad - 0.2}] $outer_x [expr {$switch_pad + 0.2}]
    pin VDD   8 m1 -1 [expr {$v_y1 + 0.04}] 1 [expr {$v_y1 + 0.37}]
    pin VSS   9 m1 -1 [expr {$p_y1 + 0.04}] 1 [expr {$p_y1 + 0.37}]

    write_cell transfer
}

# ------------------------------------------------------------------
# Non-overlap generator helpers
# ------------------------------------------------------------------

# Straight tap band under local interconnect and metal1, drawn as one
# side of a ring
proc rail_band {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon     [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Vertical metal2 line between two heights
proc metal2_line {x y1 y2} {
    rect m2 [expr {$x - 0.16}] [expr {min($y1, $y2)}] [expr {$x + 0.16}] [expr {max($y1, $y2)}]
}

# Via stack from metal2 up to metal4
proc metal4_stack {x y} {
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.2}]  [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.35}] [expr {$x + 0.2}]  [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

# Via2 onto a channel track, noting the point so that the track can be
# drawn through all of its points afterwards
proc track_via {x y net} {
    global track_points
    via2_column $x [expr {$y - 0.2}] [expr {$y + 0.2}]
    dict lappend track_points [list $y $net] $x
}

# A track point with no via, where a track runs on to the cell's edge
proc track_end {x y net} {
    global track_points
    dict lappend track_points [list $y $net] $x
}

proc draw_tracks {} {
    global track_points
    dict for {key points} $track_points {
        lassign $key y net
        set x1 [tcl::mathfunc::min {*}$points]
        set x2 [tcl::mathfunc::max {*}$points]
        track [expr {$x1 - 0.165}] [expr {$x2 + 0.165}] $y
    }
    set track_points {}
}

# Extent of a device about its column centre, with its gate riser on
# the left (L) or right (R)
proc column_extent {fingers length side} {
    set half [expr {$fingers * [finger_pitch $length] / 2.0}]
    if {$side eq "L"} {
        return [list [expr {-$half - 0.655 - 0.16}] [expr {$half + 0.16}]]
    }
    return [list [expr {-$half - 0.16}] [expr {$half + 0.655 + 0.16}]]
}

# One device of a column. Its diffusion edge faces the channel at y
# edge, and its body runs away from the channel (dir 1 upwards, -1
# downwards), with the gate contacts on the far side. Strips on the
# row's own supply rise to the rail at y rail, and the other strips
# and the gate riser drop to their tracks in the channel.
proc column_device {name model x edge dir width fingers length gate side strips supply rail tracks} {
    set tall [expr {$width / double($fingers)}]
    set far  [expr {$edge + $dir * $tall}]
    if {$dir > 0} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    device $name $model $x [expr {($edge + $far) / 2.0}] $width $fingers [list l $length {*}$contacts]

    # Sources and drains
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs  [strip $x $fingers $length $k]
        set net [lindex $strips $k]
        via1_column $xs [expr {min($edge, $far)}] [expr {max($edge, $far)}]
        if {$net eq $supply} {
            metal2_line $xs $far $rail
            stack $xs $rail
        } else {
            set y [dict get $tracks $net]
            metal2_line $xs $edge $y
            track_via $xs $y $net
        }
    }

    # Gate bar over the far contacts, led to a riser beside the device
    set half [expr {$fingers * [finger_pitch $length] / 2.0}]
    if {$side eq "L"} {
        set line [expr {$x - $half - 0.655}]
    } else {
        set line [expr {$x + $half + 0.655}]
    }
    set pad   [expr {$edge + $dir * ($tall + 0.275)}]
    set first [gate $x $fingers $length 0]
    set last  [gate $x $fingers $length [expr {$fingers - 1}]]
    rect m1 [expr {min($first - 0.23, $line - 0.16)}] [expr {$pad - 0.115}] \
            [expr {max($last + 0.23, $line + 0.16)}] [expr {$pad + 0.115}]
    set y_stack [expr {$pad + $dir * 0.075}]
    stack $line $y_stack
    set y [dict get $tracks $gate]
    metal2_line $line $y_stack $y
    track_via $line $y $gate
}

# ------------------------------------------------------------------
# Non-overlap generator
# ------------------------------------------------------------------
# Two strips share the VSS rail on the axis: the PH1 strip above it and
# the PH2 strip below, its mirror image. Each strip holds its NMOS row
# beside the axis, a channel of metal3 tracks, and its PMOS row in an
# n-well under the VDD rail at its outer edge. Every device has its
# gate contacts on the side away from the channel. The columns carry
# the clock gate on the left and then the NANDs, feedback inverters
# and output stages, which are the same in both strips. Corridors of
# metal2 lines take the nets that cross from one strip to the other.
# The dead-time RC units sit on the axis at the right, side by side in
# one orientation, each a resistor left of its MIM capacitor.

proc nonoverlap {} {
    #          type  width  fingers  length
    set table {
        Xckn    n    0.42   1        0.5
        Xckp    p    0.42   1        0.5
        Xcdn    n    0.42   1        0.5
        Xcdp    p    0.42   1        0.5
        Xmtn    n    0.42   1        0.5
        Xmtp    p    0.42   1        0.5
        Xmin    n    0.42   1        0.5
        Xmip    p    0.42   1        0.5
        Xmfn    n    0.42   1        1
        Xmfp    p    0.42   1        1
        Xmkn    n    0.42   1        0.5
        Xmkp    p    0.42   1        0.5
        Xstn    n    0.42   1        0.5
        Xstp    p    0.42   1        0.5
        Xsin    n    0.42   1        0.5
        Xsip    p    0.42   1        0.5
        Xsfn    n    0.42   1        1
        Xsfp    p    0.42   1        1
        Xskn    n    0.42   1        0.5
        Xskp    p    0.42   1        0.5
        Xqbn    n    0.42   1        0.5
        Xqbp    p    0.42   1        0.5
        Xagn    n    2      1        0.5
        Xagp    p    4      1        0.5
        Xahn    n    0.42   1        0.5
        Xinn    n    2      1        0.5
        Xinp    p    4      1        0.5
        Xtrn    n    2.5    2        0.5
        Xtrp    p    5      2        0.5
        Xg1na   n    4      1        0.5
        Xg1nb   n    4      1        0.5
        Xg1pa   p    4      1        0.5
        Xg1pb   p    4      1        0.5
        Xo1n    n    8      2        0.5
        Xo1p    p    16     4        0.5
        Xs1n    n    2      1        0.5
        Xs1p    p    4      1        0.5
        Xg2na   n    4      1        0.5
        Xg2nb   n    4      1        0.5
        Xg2pa   p    4      1        0.5
        Xg2pb   p    4      1        0.5
        Xo2n    n    8      2        0.5
        Xo2p    p    16     4        0.5
        Xs2n    n    2      1        0.5
        Xs2p    p    4      1        0.5
    }
    set resistor_length 2.5
    set cap_side        7
    foreach {name type width fingers length} $table {
        dict set sizes $name [list $type $width $fingers $length]
    }

    # Columns from left to right, the PH1 strip's devices first. Each
    # device gives its gate, the side of its gate riser and the nets
    # of its strips from left to right.
    set slots {
        {corridor {ckb}}
        {column {{Xcdp ckb L {VDD ckd}} {Xcdn ckb L {VSS ckd}}}
                {{Xckp CLK L {VDD ckb}} {Xckn CLK L {VSS ckb}}}}
        {column {{Xmtp ckb R {EN mst}} {Xmtn ckd L {EN mst}}}
                {{Xagp enqb R {CLK gclk}} {Xagn enq L {CLK gclk}}}}
        {column {{Xmip mst L {VDD mstb}} {Xmin mst L {VSS mstb}}}
                {{Xahn enqb L {gclk VSS}}}}
        {column {{Xmfp mstb L {VDD mstf}} {Xmfn mstb L {VSS mstf}}}
                {{Xqbp enq L {VDD enqb}} {Xqbn enq L {VSS enqb}}}}
        {column {{Xmkp ckd R {mstf mst}} {Xmkn ckb L {mstf mst}}}
                {{Xinp gclk L {VDD clkb}} {Xinn gclk L {VSS clkb}}}}
        {column {{Xstp ckd R {mstb slv}} {Xstn ckb L {mstb slv}}}
                {{Xtrp clkb L {VDD clki VDD}} {Xtrn clkb L {VSS clki VSS}}}}
        {column {{Xsip slv L {VDD enq}} {Xsin slv L {VSS enq}}} {}}
        {column {{Xsfp enq L {VDD slvf}} {Xsfn enq L {VSS slvf}}} {}}
        {column {{Xskp ckb R {slvf slv}} {Xskn ckd L {slvf slv}}} {}}
        {corridor {enq clki}}
        {column {{Xg1pa clki L {VDD x1}} {Xg1na clki L {g1s x1}}}
                {{Xg2pa clkb L {VDD x2}} {Xg2na clkb L {g2s x2}}}}
        {column {{Xg1pb fb2 L {VDD x1}} {Xg1nb fb2 L {g1s VSS}}}
                {{Xg2pb fb1 L {VDD x2}} {Xg2nb fb1 L {g2s VSS}}}}
        {column {{Xs2p r2 L {VDD fb2}} {Xs2n r2 L {VSS fb2}}}
                {{Xs1p r1 L {VDD fb1}} {Xs1n r1 L {VSS fb1}}}}
        {column {{Xo1p x1 L {VDD PH1 VDD PH1 VDD}} {Xo1n x1 L {VSS PH1 VSS}}}
                {{Xo2p x2 L {VDD PH2 VDD PH2 VDD}} {Xo2n x2 L {VSS PH2 VSS}}}}
    }

    # Track of each net in each channel, counted from the NMOS side.
    # Only the PH and r tracks pass the capacitors, well clear of them.
    set channel1 {EN 0  mstf 1 slvf 1 clki 1 fb2 1  ckd 2 g1s 2 r2 2  ckb 3 x1 3
                  mst 4 slv 4  mstb 5 enq 5 PH1 5}
    set channel2 {CLK 0  clkb 1 fb1 1  ckb 2 gclk 2 g2s 2 r1 2  enq 3 x2 3
                  enqb 4  clki 5 PH2 5}

    new_cell nonoverlap
    global track_points
    set track_points {}
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set rail_clear  1.3
    set track_pitch 0.7
    set slot_gap    0.5
    set line_pitch  0.6

    # Rows, in the PH1 strip: VSS rail on the axis, NMOS row, channel,
    # PMOS row, VDD rail
    set n_tall 0
    set p_tall 0
    dict for {name size} $sizes {
        lassign $size type width fingers
        set tall [expr {$width / double($fingers)}]
        if {$type eq "n"} {
            set n_tall [expr {max($n_tall, $tall)}]
        } else {
            set p_tall [expr {max($p_tall, $tall)}]
        }
    }
    set edge_n [expr {0.205 + $rail_clear + $n_tall}]
    set track0 [expr {$edge_n + 0.55}]
    set edge_p [expr {$track0 + 5 * $track_pitch + 0.55}]
    set rail_p [expr {$edge_p + $p_tall + $rail_clear + 0.205}]
    foreach channel [list $channel1 $channel2] sign {1 -1} {
        set tracks {}
        dict for {net index} $channel {
            dict set tracks $net [expr {$sign * ($track0 + $index * $track_pitch)}]
        }
        lappend channels $tracks
    }
    lassign $channels tracks1 tracks2

    # Slot positions
    set cursor 0
    set placed {}
    foreach slot $slots {
        lassign $slot kind upper lower
        if {$kind eq "corridor"} {
            set reach [expr {([llength $upper] - 1) * $line_pitch / 2.0 + 0.16}]
            set left  -$reach
            set right $reach
        } else {
            set left 0
            set right 0
            foreach entry [concat $upper $lower] {
                lassign $entry name gate side
                lassign [dict get $sizes $name] type width fingers length
                lassign [column_extent $fingers $length $side] a b
                set left  [expr {min($left, $a)}]
                set right [expr {max($right, $b)}]
            }
        }
        set x [expr {$cursor - $left}]
        lappend placed $kind $x $upper $lower
        set cursor [expr {$x + $right + $slot_gap}]
    }
    set logic_end [expr {$cursor - $slot_gap}]

    # Columns and corridors
    foreach {kind x upper lower} $placed {
        if {$kind eq "corridor"} {
            set count [llength $upper]
            set k 0
            foreach net $upper {
                set line [expr {$x + ($k - ($count - 1) / 2.0) * $line_pitch}]
                set y1 [dict get $tracks1 $net]
                set y2 [dict get $tracks2 $net]
                metal2_line $line $y1 $y2
                track_via $line $y1 $net
                track_via $line $y2 $net
                incr k
            }
            continue
        }
        foreach devices [list $upper $lower] sign {1 -1} tracks [list $tracks1 $tracks2] {
            foreach entry $devices {
                lassign $entry name gate side strips
                lassign [dict get $sizes $name] type width fingers length
                if {$type eq "p"} {
                    column_device $name $pfet $x [expr {$sign * $edge_p}] $sign \
                        $width $fingers $length $gate $side $strips VDD [expr {$sign * $rail_p}] $tracks
                } else {
                    column_device $name $nfet $x [expr {$sign * $edge_n}] [expr {-$sign}] \
                        $width $fingers $length $gate $side $strips VSS 0 $tracks
                }
            }
        }
    }

    # Dead-time RC units. Each resistor's upper head takes the phase and
    # its lower head the RC node, which a stack up to metal4 joins to the
    # capacitor's top plate. The stack's metal3 keeps the 1.34 um that
    # the MIM rules ask of unrelated metal3.
    set head [expr {$resistor_length / 2.0 + 1.0}]
    set x_resistor [expr {$logic_end + 2.5}]
    foreach resistor {XR1 XR2} capacitor {XC1 XC2} {
        resistor_row $resistor $x_resistor 0 $resistor_length 1 sky130_fd_pr__res_high_po_0p35
        set cap_left [expr {$x_resistor + 2.6}]
        set cap_right [expr {$cap_left + $cap_side}]
        kit_cell sky130_fd_pr__cap_mim_m3_1 $capacitor w [list w $cap_side l $cap_side]
        centre $capacitor mimcap [expr {($cap_left + $cap_right) / 2.0}] 0

        stack $x_resistor $head
        stack $x_resistor -$head
        rect m2 [expr {$x_resistor - 0.16}] [expr {-$head - 0.19}] \
                [expr {$x_resistor + 1.06}] [expr {-$head + 0.19}]
        metal4_stack [expr {$x_resistor + 0.9}] -$head
        rect m4 [expr {$x_resistor + 0.7}] [expr {-$head - 0.2}] \
                [expr {$cap_left + 1}] [expr {-$head + 0.2}]

        # Bottom plate down to the VSS strap on the axis, with a
        # substrate tap under the capacitor
        set x_vss [expr {$cap_right + 0.5}]
        stack $x_vss 0 m3
        rail_band mvpsd mvpsc $cap_left -0.205 [expr {$cap_right + 1.5}] 0.205

        dict set units $resistor $x_resistor
        set x_resistor [expr {$cap_right + 1.66 + 2.0}]
    }
    set rc_end [expr {$x_vss + 1.5}]

    # Phase and RC node of each unit to their channels. Each RC node
    # feeds the inverter in the other strip, whose output then stays in
    # its own strip, so the crossing lies on the node that the MIM
    # loads and not on the weakly driven feedback net.
    set x1 [dict get $units XR1]
    set y_phase [dict get $tracks1 PH1]
    set y_node  [dict get $tracks2 r1]
    metal2_line $x1 $head $y_phase
    track_via $x1 $y_phase PH1
    metal2_line $x1 -$head $y_node
    track_via $x1 $y_node r1

    set x2 [dict get $units XR2]
    set y_phase [dict get $tracks2 PH2]
    set y_node  [dict get $tracks1 r2]
    rect m2 [expr {$x2 - 0.96}] [expr {$head - 0.19}] [expr {$x2 + 0.16}] [expr {$head + 0.19}]
    metal2_line [expr {$x2 - 0.8}] $head $y_phase
    track_via [expr {$x2 - 0.8}] $y_phase PH2
    metal2_line [expr {$x2 + 0.9}] -$head $y_node
    track_via [expr {$x2 + 0.9}] $y_node r2

    # Supplies: VSS on the axis, VDD along both outer edges, the VDD
    # rails joined by a metal2 strap at each end
    set strap_left  [expr {-$slot_gap - 0.16}]
    set strap_right $rc_end
    set x_min [expr {$strap_left - 0.66}]
    set x_max [expr {$strap_right + 0.66}]
    rail_band mvpsd mvpsc $x_min -0.205 $logic_end 0.205
    rect m1 [expr {$logic_end - 1}] -0.165 [expr {$x_vss + 0.3}] 0.165
    foreach sign {1 -1} {
        set rail [expr {$sign * $rail_p}]
        rail_band mvnsd mvnsc $x_min [expr {$rail - 0.205}] $x_max [expr {$rail + 0.205}]
        set inner [expr {$sign * ($edge_p - 0.6)}]
        set outer [expr {$sign * ($rail_p + 0.605)}]
        rect nwell [expr {$x_min - 0.4}] [expr {min($inner, $outer)}] \
                   [expr {$x_max + 0.4}] [expr {max($inner, $outer)}]
    }
    foreach x [list $strap_left $strap_right] {
        metal2_line $x -$rail_p $rail_p
        stack $x $rail_p
        stack $x -$rail_p
    }

    # Tracks, with the inputs and phases run on to the edges
    set y_clock  [dict get $tracks2 CLK]
    set y_enable [dict get $tracks1 EN]
    set y_ph1    [dict get $tracks1 PH1]
    set y_ph2    [dict get $tracks2 PH2]
    track_end [expr {$x_min + 0.165}] $y_clock  CLK
    track_end [expr {$x_min + 0.165}] $y_enable EN
    track_end [expr {$x_max - 0.165}] $y_ph1    PH1
    track_end [expr {$x_max - 0.165}] $y_ph2    PH2
    draw_tracks

    # Ports
    set pin_x [expr {$x_min + 0.6}]
    pin CLK 1 m3 $x_min [expr {$y_clock - 0.2}]  $pin_x [expr {$y_clock + 0.2}]
    pin EN  2 m3 $x_min [expr {$y_enable - 0.2}] $pin_x [expr {$y_enable + 0.2}]
    set pin_x [expr {$x_max - 0.6}]
    pin PH1 3 m3 $pin_x [expr {$y_ph1 - 0.2}] $x_max [expr {$y_ph1 + 0.2}]
    pin PH2 4 m3 $pin_x [expr {$y_ph2 - 0.2}] $x_max [expr {$y_ph2 + 0.2}]
    pin VDD 5 m1 [expr {$x_min + 0.04}] [expr {$rail_p - 0.165}] [expr {$x_max - 0.04}] [expr {$rail_p + 0.165}]
    pin VSS 6 m1 [expr {$x_min + 0.04}] -0.165 [expr {$logic_end - 0.04}] 0.165

    write_cell nonoverlap
}

# ------------------------------------------------------------------
# Flying capacitor
# ------------------------------------------------------------------
# One generated array of cap_mim_m3_1 units. The metal3 bottom plates
# are filled into one sheet that ends on the BOT strap along the south
# edge. Each column's metal4 top plates are joined through the gaps
# between unit rows, where via4 rows lift them to a metal5 grid, and the
# grid runs out east onto the TOP strap. A VSS p+ ring taps the
# substrate around the whole array.
#
# Magic's extraction rules take no account of the MIM layer between
# metal3 and metal4, so every um2 of metal4 or metal5 over a unit is
# extracted as wiring from TOP to BOT, about 80 fF a unit at full
# contact coverage. The MIM contact is therefore cut to a strip down the
# middle of each unit, and metal5 crosses the units only in the gaps.

proc flying_cap {} {
    set width       30
    set length      30
    set columns     11
    set rows        15
    set coverage    25
    set grid_row    4
    set plate_strap 10
    set pump_strap  20
    set margin      1.5

    # The generator's top plate runs 0.005 um beyond its MIM contact
    set top_surround 0.005

    new_cell flying_cap

    # Units
    kit_cell sky130_fd_pr__cap_mim_m3_1 XCF w \
        [list w $width l $length nx $columns ny $rows ccov $coverage]
    centre XCF mimcap 0 0
    lassign [extent XCF mimcap] cap_x1 cap_y1 cap_x2 cap_y2
    lassign [extent XCF mimcc]  contact_x1 contact_y1 contact_x2 contact_y2
    lassign [extent XCF m3]     plate_x1 plate_y1 plate_x2 plate_y2
    set pitch_x [expr {($cap_x2 - $cap_x1 - $width) / ($columns - 1)}]
    set pitch_y [expr {($cap_y2 - $cap_y1 - $length) / ($rows - 1)}]
    set gap_x [expr {$pitch_x - ($plate_x2 - $plate_x1 - ($columns - 1) * $pitch_x)}]
    set gap_y [expr {$pitch_y - ($plate_y2 - $plate_y1 - ($rows - 1) * $pitch_y)}]
    set top_width [expr {$contact_x2 - $contact_x1 - ($columns - 1) * $pitch_x + 2 * $top_surround}]
    set top_inset [expr {$contact_y1 - $cap_y1 - $top_surround}]

    # Bottom plates filled into one sheet
    for {set i 1} {$i < $columns} {incr i} {
        set x [expr {$plate_x1 + $i * $pitch_x}]
        rect m3 [expr {$x - $gap_x}] $plate_y1 $x $plate_y2
    }
    for {set j 1} {$j < $rows} {incr j} {
        set y [expr {$plate_y1 + $j * $pitch_y}]
        rect m3 $plate_x1 [expr {$y - $gap_y}] $plate_x2 $y
    }

    # Top plates joined across the gaps, with a via4 row in each gap.
    # The via4 stay off the MIM contacts, on which Magic cannot stack
    # them.
    set half_gap [expr {($pitch_y - $length) / 2.0 + $top_inset}]
    set gap_y1   [expr {$cap_y1 - ($pitch_y - $length) / 2.0}]
    set grid_y1  [expr {$gap_y1 - $grid_row / 2.0}]
    set grid_y2  [expr {$gap_y1 + $rows * $pitch_y + $grid_row / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        set x1 [expr {$contact_x1 - $top_surround + $i * $pitch_x}]
        set x2 [expr {$x1 + $top_width}]
        for {set j 0} {$j <= $rows} {incr j} {
            set y [expr {$gap_y1 + $j * $pitch_y}]
            rect m4   $x1 [expr {$y - $half_gap}] $x2 [expr {$y + $half_gap}]
            rect via4 $x1 [expr {$y - 0.59}]      $x2 [expr {$y + 0.59}]
        }
        rect m5 $x1 $grid_y1 $x2 $grid_y2
    }

    # VSS p+ ring around the array and straps
    set ring_x1 [expr {$plate_x1 - $margin - 0.41}]
    set ring_x2 [expr {$plate_x2 + $pump_strap + $margin + 0.41}]
    set ring_y1 [expr {$plate_y1 - $plate_strap - $margin - 0.41}]
    set ring_y2 [expr {$grid_y2 + $margin + 0.41}]
    ring psd psc $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # Metal5 grid rows and the TOP strap, out over the ring to the edge
    for {set j 0} {$j <= $rows} {incr j} {
        set y [expr {$gap_y1 + $j * $pitch_y}]
        rect m5 $plate_x1 [expr {$y - $grid_row / 2.0}] $ring_x2 [expr {$y + $grid_row / 2.0}]
    }
    rect m5 $plate_x2 $grid_y1 $ring_x2 $grid_y2

    # BOT strap, out over the ring to the edge
    rect m3 $plate_x1 $ring_y1 $plate_x2 $plate_y1

    # Ports
    pin TOP 1 m5 [expr {$ring_x2 - 1}] $grid_y1 $ring_x2 $grid_y2
    pin BOT 2 m3 $plate_x1 $ring_y1 $plate_x2 [expr {$ring_y1 + 1}]
    pin VSS 3 m1 -1 [expr {$ring_y2 - 0.37}] 1 [expr {$ring_y2 - 0.04}]

    write_cell flying_cap
}

# ------------------------------------------------------------------
# Plate driver helpers
# ------------------------------------------------------------------

# Vertical metal2 lines and metal3 tracks are kept per net, so that
# two nets drawn too close stop the build instead of shorting.
proc line_clear {net x y1 y2} {
    global net_lines
    foreach {other ox oy1 oy2} $net_lines {
        if {$other ne $net && abs($ox - $x) < 0.46 && $y1 < $oy2 + 0.14 && $oy1 < $y2 + 0.14} {
            return 0
        }
    }
    return 1
}

proc net_line {net x y1 y2} {
    global net_lines
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    if {![line_clear $net $x $bottom $top]} {
        error "metal2 of $net at x $x meets another net"
    }
    lappend net_lines $net $x $bottom $top
    rect m2 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] $top
}

proc net_track {net y x1 x2} {
    global net_tracks
    foreach {other oy ox1 ox2} $net_tracks {
        if {$other ne $net && abs($oy - $y) < 0.69 && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
            error "metal3 of $net at y $y meets $other"
        }
    }
    lappend net_tracks $net $y $x1 $x2
    track $x1 $x2 $y
}

# Via2 from a metal2 line onto the track at y
proc track_via2 {x y} {
    via2_column $x [expr {$y - 0.2}] [expr {$y + 0.2}]
}

# Via3 from a metal4 line onto the track at y
proc track_via3 {x y} {
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Logic device with strip 0 on x0. PMOS sit on y with their gate
# contacts below, NMOS hang from y with their gate contacts above.
proc logic_device {name model width fingers length x0 y} {
    set pitch [finger_pitch $length]
    set tall  [expr {$width / double($fingers)}]
    set x [expr {$x0 + $fingers * $pitch / 2.0}]
    if {[string match *pfet* $model]} {
        device $name $model $x [expr {$y + $tall / 2.0}] $width $fingers [list l $length topc 0 botc 1]
    } else {
        device $name $model $x [expr {$y - $tall / 2.0}] $width $fingers [list l $length topc 1 botc 0]
    }
}

# One column of the logic row: a PMOS above an NMOS on one gate net,
# both with strip 0 on x0. Strips on a rail run in metal1 to their
# ring. Every other strip gets a metal2 line to its net's track in the
# channel, or up to the gate channel for a final segment's gate. The
# gate line runs left of strip 0 from one gate bar to the other.
# Returns the x of the column's last strip.
proc logic_column {x0 gate pmos nmos where} {
    global net_drops
    dict with where {}
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set last $x0

    foreach spec [list $pmos $nmos] model [list $pfet $nfet] {
        lassign $spec name width fingers length strips
        set pitch [finger_pitch $length]
        set tall  [expr {$width / double($fingers)}]
        if {$model eq $pfet} {
            set y $p_edge
            set y1 $p_edge
            set y2 [expr {$p_edge + $tall}]
            set rail VDD
            set rail_y $p_rail
            set bar [expr {$p_edge - 0.32}]
        } else {
            set y $n_edge
            set y1 [expr {$n_edge - $tall}]
            set y2 $n_edge
            set rail VSS
            set rail_y $n_rail
            set bar [expr {$n_edge + 0.275}]
        }
        logic_device $name $model $width $fingers $length $x0 $y

        # Strips
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [lindex $strips $k]
            set xs [expr {$x0 + $k * $pitch}]
            set last [expr {max($last, $xs)}]
            if {$net eq $rail} {
                rect m1 [expr {$xs - 0.115}] [expr {min($y1, $rail_y)}] \
                        [expr {$xs + 0.115}] [expr {max($y2, $rail_y)}]
                continue
            }
            via1_column $xs $y1 $y2
            if {[dict exists $gate_tracks $net]} {
                set to [dict get $gate_tracks $net]
            } else {
                set to [dict get $tracks $net]
            }
            net_line $net $xs [expr {min($y1, $to - 0.2)}] [expr {max($y2, $to + 0.2)}]
            track_via2 $xs $to
            dict lappend net_drops $net $xs
        }

        # Gate bar and stack
        set last_gate  [expr {$x0 + ($fingers - 0.5) * $pitch}]
        rect m1 [expr {$x0 - 0.71}] [expr {$bar - 0.115}] [expr {$last_gate + 0.23}] [expr {$bar + 0.115}]
        stack [expr {$x0 - 0.55}] $bar
        dict set bars $model $bar
    }

    # Gate line, to the top plate bar for the plate sense
    set xg [expr {$x0 - 0.55}]
    set y_low  [expr {[dict get $bars $nfet] - 0.19}]
    set y_high [expr {[dict get $bars $pfet] + 0.19}]
    if {$gate eq "PLATE"} {
        net_line $gate $xg $y_low $plate_y
        track_via2 $xg $plate_y
    } else {
        net_line $gate $xg $y_low $y_high
        track_via2 $xg [dict get $tracks $gate]
        dict lappend net_drops $gate $xg
    }
    return $last
}

# Final segment row with strip 0 on x0, sitting on y with its gate
# contacts below. Every strip is doubled in metal2 and reaches one of
# two metal3 straps: even strips the rail strap, odd strips PLATE.
# The gate bar drops to the gate channel track at finger stack_finger.
proc final_segment {name model width fingers x0 y rail_strap plate_strap stack_finger gate_y} {
    global net_drops
    set length 0.5
    set pitch [finger_pitch $length]
    set tall  [expr {$width / double($fingers)}]
    device $name $model [expr {$x0 + $fingers * $pitch / 2.0}] [expr {$y + $tall / 2.0}] \
        $width $fingers [list l $length topc 0 botc 1]

    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x0 + $k * $pitch}]
        via1_column $xs $y [expr {$y + $tall}]
        if {$k % 2 == 0} {
            lassign $rail_strap y1 y2
        } else {
            lassign $plate_strap y1 y2
            set y2 [expr {min($y2, $y + $tall)}]
        }
        via2_column $xs [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
    }

    # Gate contacts sit 0.32 um below a PMOS and 0.275 um below an NMOS
    set bar [expr {[string match *pfet* $model] ? $y - 0.32 : $y - 0.275}]
    set last_gate [expr {$x0 + ($fingers - 0.5) * $pitch}]
    rect m1 [expr {$x0 + $pitch / 2.0 - 0.23}] [expr {$bar - 0.115}] \
            [expr {$last_gate + 0.23}] [expr {$bar + 0.115}]

    # The gate line takes the finger nearest stack_finger whose line
    # clears the logic lines rising into the gate channel
    set net [string map {Xup gp Xdn gn} $name]
    set ys [expr {$y - 0.72}]
    set xg ""
    for {set step 0} {$step < 2 * $fingers && $xg eq ""} {incr step} {
        set k [expr {$stack_finger + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        if {$k >= 0 && $k < $fingers && [line_clear $net $x [expr {$gate_y - 0.2}] [expr {$ys + 0.19}]]} {
            set xg $x
        }
    }
    if {$xg eq ""} {
        error "no finger of $name clears the gate channel"
    }
    rect m1 [expr {$xg - 0.16}] $ys [expr {$xg + 0.16}] $bar
    stack $xg $ys
    net_line $net $xg [expr {$ys + 0.19}] [expr {$gate_y - 0.2}]
    track_via2 $xg $gate_y
    dict lappend net_drops $net $xg
    return [expr {$x0 + $fingers * $pitch}]
}

# Via stack from a metal1 ring band up to a metal3 strap, over y1 y2
proc ring_tie {x y1 y2} {
    via1_column $x $y1 $y2
    via2_column $x $y1 $y2
}

# ------------------------------------------------------------------
# Plate driver
# ------------------------------------------------------------------
# The final segments sit on top, under the PLATE edge: the pull-up
# row on the left with Xup1 at its right-hand end, the pull-down row
# on the right with Xdn1 at its left-hand end, so each row starts at
# the centre line and ends with its largest segment next to its own
# rail (VDD on the left, VSS on the right). Below them the gate
# channel carries gp1..gp4 and gn1..gn4, then one logic row of
# columns, PMOS above NMOS, in three groups: the UP latch, the pull-up
# chain and the pull-down chain. Each delay line's resistors stand in
# a column beside its chain, and the MIM units sit in a row below,
# reaching their tracks on metal4.

proc plate_driver {} {
    global net_lines net_tracks net_drops
    set net_lines  {}
    set net_tracks {}
    set net_drops  {}

    # Final segments in switching order: name, width, fingers and the
    # finger whose gate takes the gate line
    set pullup {
        Xup1     8   1   0
        Xup2    16   2   0
        Xup3    40   4   1
        Xup4   246  24  12
    }
    set pulldown {
        Xdn1    16   2   0
        Xdn2     8   1   0
        Xdn3    12   2   0
        Xdn4    38   4   1
    }

    # Delay lines: res_high_po_0p35 lengths and the MIM side of each
    # line's units
    set delay_length  8
    set start_length  1
    set up_cap_side   6.5
    set down_cap_side 7

    # Logic columns: gate net, then PMOS and NMOS as name width
    # fingers length and the net of each strip
    set latch {
        PLATE    {Xsp    4 1 0.5 {VDD senseb}}             {Xsn    1 1 1   {VSS senseb}}
        senseb   {Xhp    2 1 0.5 {VDD plate_hi}}           {Xhn    1 1 0.5 {VSS plate_hi}}
        PU       {Xlp1  10 2 0.5 {VDD setb VDD}}           {Xln1   3 1 0.5 {lat setb}}
        plate_hi {Xlp2   4 1 0.5 {VDD latp}}               {Xln2   3 1 0.5 {lat VSS}}
        UP       {Xlp3   4 1 0.5 {latp setb}}              {Xln3   3 1 0.5 {lat VSS}}
        setb     {Xqp   12 3 0.5 {VDD UP VDD UP}}          {Xqn    6 2 0.5 {VSS UP VSS}}
        PU       {Xbpa   8 2 0.5 {VDD UPB VDD}}            {Xbna   8 2 0.5 {upbs UPB upbs}}
        UP       {Xbpb   4 1 0.5 {VDD UPB}}                {Xbnb   8 2 0.5 {upbs VSS upbs}}
    }
    set pullup_chain {
        PU       {Xpbp   4 1 0.5 {VDD pub}}                {Xpbn   2 1 0.5 {VSS pub}}
        pub      {Xpfp   8 2 0.5 {VDD puf_slow VDD}}       {Xpfn   8 2 0.5 {VSS puf VSS}}
        puf      {Xgp1p  6 2 0.5 {VDD gp1 VDD}}            {Xgp1n  4 1 0.5 {VSS gp1}}
        ur2      {Xum2p  4 1 0.5 {VDD um2}}                {Xum2n  2 1 0.5 {VSS um2}}
        um2      {Xut2p  2 1 0.5 {VDD ut2}}                {Xut2n  1 1 0.5 {VSS ut2}}
        puf      {Xgp2pa 4 1 0.5 {VDD gp2}}                {Xgp2na 4 1 0.5 {gp2s gp2}}
        ut2      {Xgp2pb 1 1 0.5 {VDD gp2}}                {Xgp2nb 4 1 0.5 {gp2s VSS}}
        ur3      {Xum3p  4 1 0.5 {VDD um3}}                {Xum3n  2 1 0.5 {VSS um3}}
        puf      {Xgp3pa 6 2 0.5 {VDD gp3 VDD}}            {Xgp3na 4 1 0.5 {gp3s gp3}}
        um3      {Xgp3pb 1 1 0.5 {VDD gp3}}                {Xgp3nb 4 1 0.5 {gp3s VSS}}
        ur4      {Xum4p  4 1 0.5 {VDD um4}}                {Xum4n  2 1 0.5 {VSS um4}}
        um4      {Xut4p  2 1 0.5 {VDD ut4}}                {Xut4n  1 1 0.5 {VSS ut4}}
        puf      {Xgp4pa 24 6 0.5 {VDD gp4 VDD gp4 VDD gp4 VDD}} {Xgp4na 10 2 0.5 {gp4s gp4 gp4s}}
        ut4      {Xgp4pb 1 1 0.5 {VDD gp4}}                {Xgp4nb 10 2 0.5 {gp4s VSS gp4s}}
    }
    set pulldown_chain {
        PD       {Xdbp  16 4 0.5 {VDD pdb VDD pdb VDD}}    {Xdbn   8 2 0.5 {VSS pdb VSS}}
        pdb      {Xdfp   8 2 0.5 {VDD pdf VDD}}            {Xdfn   4 1 0.5 {VSS pdf}}
        pdb      {Xgn1p 10 2 0.5 {VDD gn1 VDD}}            {Xgn1n  8 2 0.5 {VSS gn1 VSS}}
        dr2      {Xdm2p  4 1 0.5 {VDD dm2}}                {Xdm2n  2 1 0.5 {VSS dm2}}
        pdb      {Xgn2pa 6 2 0.5 {VDD gn2s VDD}}           {Xgn2na 4 1 0.5 {gn2 VSS}}
        dm2      {Xgn2pb 6 2 0.5 {gn2 gn2s gn2}}           {Xgn2nb 1 1 0.5 {gn2 VSS}}
        dr3      {Xdm3p  4 1 0.5 {VDD dm3}}                {Xdm3n  2 1 0.5 {VSS dm3}}
        dm3      {Xdt3p  2 1 0.5 {VDD dt3}}                {Xdt3n  1 1 0.5 {VSS dt3}}
        pdb      {Xgn3pa 8 2 0.5 {VDD gn3s VDD}}           {Xgn3na 4 1 0.5 {gn3 VSS}}
        dt3      {Xgn3pb 8 2 0.5 {gn3 gn3s gn3}}           {Xgn3nb 1 1 0.5 {gn3 VSS}}
        dr4      {Xdm4p  4 1 0.5 {VDD dm4}}                {Xdm4n  2 1 0.5 {VSS dm4}}
        pdb      {Xgn4pa 16 4 0.5 {VDD gn4s VDD gn4s VDD}} {Xgn4na 6 2 0.5 {gn4 VSS gn4}}
        dm4      {Xgn4pb 16 4 0.5 {gn4 gn4s gn4 gn4s gn4}} {Xgn4nb 1 1 0.5 {gn4 VSS}}
    }

    # Channel tracks from the top, counted in 0.7 um steps. The three
    # groups share the rows, except PD and PU, which run from the left
    # edge. A resistor's upper head reaches a track above its lower
    # head's, and a PMOS strip's line one above the NMOS line below it.
    set rows {
        PD 0  PU 1
        latp 2  lat 3  setb 4  senseb 5  plate_hi 6  upbs 7  UP 8  UPB 9
        puf_slow 2  puf 3  um2 4  um3 5  ur2 6  ur3 7  ur4 8  pub 9  ut2 10  um4 11  ut4 12
        gp2s 13  gp3s 13  gp4s 13
        pdf 2  dm2 3  dm3 4  dr2 5  dr3 6  dr4 7  pdb 8  dt3 9  dm4 10  gn2s 11  gn3s 11  gn4s 11
    }
    set gate_rows {gp1 0 gn1 0 gp2 1 gn2 1 gp3 2 gn3 2 gp4 3 gn4 3}

    new_cell plate_driver
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5

    # ------------------------------------------------------------------
    # Vertical plan
    # ------------------------------------------------------------------
    # Logic PMOS stand on p_edge and NMOS hang from n_edge, below the
    # lowest track
    set tall_max 0
    foreach {gate pmos nmos} [concat $latch $pullup_chain $pulldown_chain] {
        foreach spec [list $pmos $nmos] {
            lassign $spec name width fingers
            set tall_max [expr {max($tall_max, $width / double($fingers))}]
        }
    }
    set last_row 0
    dict for {net row} $rows {
        dict set tracks $net [expr {-0.7 * $row}]
        set last_row [expr {max($last_row, $row)}]
    }
    set p_edge 0.9
    set n_edge [expr {-0.7 * $last_row - 0.9}]

    # Logic rings: VDD n+ round the PMOS row, VSS p+ round the NMOS row
    # 1.2 um clear of it
    set n_ring_y1 [expr {$p_edge - 1.46}]
    set n_ring_y2 [expr {$p_edge + $tall_max + 1.21}]
    set p_ring_y1 [expr {$n_edge - $tall_max - 1.61}]
    set p_ring_y2 [expr {$n_edge + 1.81}]
    set p_rail [expr {$n_ring_y2 - 0.2}]
    set n_rail [expr {$p_ring_y1 + 0.2}]
    set logic_well_top [expr {$n_ring_y2 + 0.4}]

    # Final rows sit 2 um of well spacing above the logic well
    set final_y [expr {$logic_well_top + 2.0 + 0.4 + 0.41 + 1.05}]
    dict for {net row} $gate_rows {
        dict set gate_tracks $net [expr {$final_y - 1.3 - 0.7 * $row}]
    }
    foreach row {pullup pulldown} {
        set shortest($row) 100
        set tallest($row) 0
        foreach {name width fingers stack_finger} [set $row] {
            set shortest($row) [expr {min($shortest($row), $width / double($fingers))}]
            set tallest($row)  [expr {max($tallest($row), $width / double($fingers))}]
        }
    }
    set final_tall [expr {max($tallest(pullup), $tallest(pulldown))}]
    set final_well_top [expr {$final_y + $final_tall + 1.21 + 0.4}]
    set top [expr {$final_well_top + 1.3}]
    set plate_y [expr {$top - 1.5}]

    # Straps over the lower 60 % of the shortest segment, PLATE above
    set split [expr {$final_y + 0.6 * $shortest(pullup)}]
    set vdd_strap  [list [expr {$final_y + 0.25}] $split]
    set pmos_plate [list [expr {$split + 0.5}] $top]
    set split [expr {$final_y + 0.6 * $shortest(pulldown)}]
    set vss_strap  [list [expr {$final_y + 0.25}] $split]
    set nmos_plate [list [expr {$split + 0.5}] $top]

    # MIM row below the logic. The generator's metal3 plate reaches
    # 0.2 um past the top plate, and 1.66 um on its right for the
    # bottom plate's contact.
    set cap_half [expr {max($up_cap_side, $down_cap_side) / 2.0 + 0.2}]
    set cap_y [expr {$p_ring_y1 - 1.0 - $cap_half}]
    set bottom [expr {$cap_y - $cap_half - 1.0 - 0.41}]

    set where [dict create p_edge $p_edge n_edge $n_edge p_rail $p_rail n_rail $n_rail \
        tracks $tracks gate_tracks $gate_tracks plate_y $plate_y]

    # ------------------------------------------------------------------
    # Logic groups and resistor columns, left to right
    # ------------------------------------------------------------------
    # Separate thick-oxide devices keep 1.2 um between diffusions: at
    # 1.07 um or less Magic bridges their HVI in the flat view only.
    set gap 1.5
    set x [expr {0.41 + 1.0 + 2.41 + 0.71}]
    set groups {}

    # UP latch
    set group_x1 [expr {$x - 0.71}]
    foreach {gate pmos nmos} $latch {
        set last [logic_column $x $gate $pmos $nmos $where]
        set x [expr {$last + $gap}]
    }
    lappend groups $group_x1 [expr {$last + 0.145}]

    # Pull-up resistor column: XpfR, then XuR2..XuR4 in one row
    set x [expr {$last + 0.145 + 2.41 + 1.0}]
    set row_y [expr {[dict get $tracks puf_slow] - 0.35}]
    set x_pfr [expr {$x + 0.64}]
    resistor_row XpfR $x_pfr $row_y $start_length 1 sky130_fd_pr__res_high_po_0p35
    set y_pfr_top [head $row_y $start_length 1]
    set y_pfr_low [head $row_y $start_length -1]
    set x_ur [expr {$x_pfr + 0.64 + 1.0 + 1.47}]
    set delay_y [expr {([dict get $tracks PD] + [dict get $tracks gp2s]) / 2.0}]
    resistor_row XuR $x_ur $delay_y $delay_length 3 sky130_fd_pr__res_high_po_0p35
    set resistors [list \
        $x_pfr $y_pfr_top puf_slow $y_pfr_low puf \
        [expr {$x_ur - 0.83}] [head $delay_y $delay_length 1] puf [head $delay_y $delay_length -1] ur2 \
        $x_ur                 [head $delay_y $delay_length 1] um2 [head $delay_y $delay_length -1] ur3 \
        [expr {$x_ur + 0.83}] [head $delay_y $delay_length 1] um3 [head $delay_y $delay_length -1] ur4]

    # Pull-up and pull-down chains in one group
    set x [expr {$x_ur + 1.47 + 1.0 + 2.41 + 0.71}]
    set group_x1 [expr {$x - 0.71}]
    set pullup_x1 $x
    foreach {gate pmos nmos} $pullup_chain {
        set last [logic_column $x $gate $pmos $nmos $where]
        set x [expr {$last + $gap}]
    }
    set pullup_x2 $last
    set x [expr {$x + 1.0}]
    set pulldown_x1 $x
    foreach {gate pmos nmos} $pulldown_chain {
        set last [logic_column $x $gate $pmos $nmos $where]
        set x [expr {$last + $gap}]
    }
    lappend groups $group_x1 [expr {$last + 0.145}]

    # Pull-down resistor column
    set x_dr [expr {$last + 0.145 + 2.41 + 1.0 + 1.47}]
    resistor_row XdR $x_dr $delay_y $delay_length 3 sky130_fd_pr__res_high_po_0p35
    lappend resistors \
        [expr {$x_dr - 0.83}] [head $delay_y $delay_length 1] pdf [head $delay_y $delay_length -1] dr2 \
        $x_dr                 [head $delay_y $delay_length 1] dm2 [head $delay_y $delay_length -1] dr3 \
        [expr {$x_dr + 0.83}] [head $delay_y $delay_length 1] dm3 [head $delay_y $delay_length -1] dr4
    set right [expr {$x_dr + 1.47 + 1.0 + 0.41}]

    # Resistor heads to their tracks
    foreach {xr y_high net_high y_low net_low} $resistors {
        foreach y [list $y_high $y_low] net [list $net_high $net_low] {
            set to [dict get $tracks $net]
            via1_column $xr [expr {$y - 0.9}] [expr {$y + 0.9}]
            net_line $net $xr [expr {min($y - 0.9, $to - 0.2)}] [expr {max($y + 0.9, $to + 0.2)}]
            track_via2 $xr $to
            dict lappend net_drops $net $xr
        }
    }

    # Group rings and wells
    foreach {x1 x2} $groups {
        ring mvnsd mvnsc [expr {$x1 - 1.21}] $n_ring_y1 [expr {$x2 + 1.21}] $n_ring_y2
        rect nwell [expr {$x1 - 1.61}] [expr {$n_ring_y1 - 0.4}] [expr {$x2 + 1.61}] $logic_well_top
        ring mvpsd mvpsc [expr {$x1 - 2.41}] $p_ring_y1 [expr {$x2 + 2.41}] $p_ring_y2
    }

    # ------------------------------------------------------------------
    # Final segments
    # ------------------------------------------------------------------
    set middle [expr {($pullup_x2 + $pulldown_x1) / 2.0}]
    set pitch [finger_pitch 0.5]
    set final_gap [expr {1.2 + 0.29}]

    # Pull-up row, built leftwards from the centre line
    set width_sum 0
    foreach {name width fingers stack_finger} $pullup {
        set width_sum [expr {$width_sum + $fingers * $pitch + $final_gap}]
    }
    set p_x2 [expr {$middle - 1.0 - 0.4 - 1.21 - 0.8 - 0.145}]
    set x [expr {$p_x2 - $width_sum + $final_gap}]
    set p_x1 $x
    set build_order {}
    foreach {name width fingers stack_finger} $pullup {
        set build_order [linsert $build_order 0 $name $width $fingers $stack_finger]
    }
    foreach {name width fingers stack_finger} $build_order {
        set end [final_segment $name $pfet $width $fingers $x $final_y $vdd_strap $pmos_plate \
            $stack_finger [dict get $gate_tracks [string map {Xup gp} $name]]]
        set x [expr {$end + $final_gap}]
    }
    set p_x2 $end

    # Its VDD well and n+ ring
    set pr_x1 [expr {$p_x1 - 0.145 - 0.8 - 0.41}]
    set pr_x2 [expr {$p_x2 + 0.145 + 0.8 + 0.41}]
    set pr_y1 [expr {$final_y - 1.46}]
    set pr_y2 [expr {$final_y + $final_tall + 1.21}]
    ring mvnsd mvnsc $pr_x1 $pr_y1 $pr_x2 $pr_y2
    rect nwell [expr {$pr_x1 - 0.4}] [expr {$pr_y1 - 0.4}] [expr {$pr_x2 + 0.4}] $final_well_top

    # Pull-down row, built rightwards from the centre line, in a VSS p+
    # ring 1.2 um clear of it
    set nr_x1 [expr {$pr_x2 + 0.4 + 1.0}]
    set x [expr {$nr_x1 + 0.41 + 1.2 + 0.145}]
    set n_x1 $x
    foreach {name width fingers stack_finger} $pulldown {
        set end [final_segment $name $nfet $width $fingers $x $final_y $vss_strap $nmos_plate \
            $stack_finger [dict get $gate_tracks [string map {Xdn gn} $name]]]
        set x [expr {$end + $final_gap}]
    }
    set n_x2 $end
    set nr_x2 [expr {$n_x2 + 0.145 + 1.2 + 0.41}]
    set nr_y1 [expr {$final_y - 1.61}]
    set nr_y2 [expr {$final_y + $tallest(pulldown) + 1.61}]
    ring mvpsd mvpsc $nr_x1 $nr_y1 $nr_x2 $nr_y2

    # ------------------------------------------------------------------
    # MIM units
    # ------------------------------------------------------------------
    # A row under each chain, top plates up to their tracks on metal4
    foreach {x side names nets} [list \
            [expr {$pullup_x1 + 2.0}]   $up_cap_side   {XuC2 XuC3 XuC4} {ur2 ur3 ur4} \
            [expr {$pulldown_x1 + 2.0}] $down_cap_side {XdC2 XdC3 XdC4} {dr2 dr3 dr4}] {
        foreach name $names net $nets {
            lappend caps $name $x $net $side
            set x [expr {$x + $side + 1.86 + 1.5}]
        }
    }
    foreach {name x net side} $caps {
        kit_cell sky130_fd_pr__cap_mim_m3_1 $name w [list w $side l $side nx 1 ny 1]
        centre $name m3 $x $cap_y
        set xl [expr {$x - 0.7}]
        set to [dict get $tracks $net]
        rect m4 [expr {$xl - 0.2}] $cap_y [expr {$xl + 0.2}] [expr {$to + 0.2}]
        track_via3 $xl $to
        dict lappend net_drops $net $xl

        # Bottom plate down to the VSS ring
        rect m3 [expr {$x - 3.0}] [expr {$bottom + 0.05}] [expr {$x + 3.0}] [expr {$cap_y - $side / 2.0 - 0.1}]
        foreach dx {-2.4 -1.2 0 1.2 2.4} {
            stack [expr {$x + $dx}] [expr {$bottom + 0.205}] m3
        }
    }

    # ------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------
    foreach net {PD PU UP UPB} {
        dict lappend net_drops $net 0.2
    }
    dict for {net xs} $net_drops {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $gate_tracks $net]} {
            net_track $net [dict get $gate_tracks $net] $x1 $x2
        } else {
            net_track $net [dict get $tracks $net] [expr {max(0, $x1)}] $x2
        }
    }

    # ------------------------------------------------------------------
    # Supplies and PLATE
    # ------------------------------------------------------------------
    set right [expr {max($right, $nr_x2 + 3.0)}]

    # VSS p+ ring round the cell, tied to each group ring and to the
    # pull-down row's ring
    ring mvpsd mvpsc 0 $bottom $right $top
    set band [expr {$p_ring_y1 + 0.04}]
    set edges [list 0.2]
    foreach {x1 x2} $groups {
        lappend edges [expr {$x1 - 2.41 + 0.2}] [expr {$x2 + 2.41 - 0.2}]
    }
    lappend edges [expr {$right - 0.2}]
    foreach {x1 x2} $edges {
        rect m1 $x1 $band $x2 [expr {$band + 0.33}]
    }

    # VDD: a wide rail left of the pull-up row, narrowing to the strap
    # over its sources, and VSS likewise on the right
    set rail_y1 [expr {$final_y - 0.8}]
    set rail_y2 [expr {$top - 3.0 - 0.5}]
    lassign $vdd_strap y1 y2
    rect m3 0 $y1 [expr {$p_x2 + 0.6}] $y2
    rect m3 0 $rail_y1 [expr {$pr_x1 + 0.41}] $rail_y2
    lassign $vss_strap y1 y2
    rect m3 [expr {$n_x1 - 0.6}] $y1 $right $y2
    rect m3 [expr {$nr_x2 - 0.41}] $rail_y1 $right $rail_y2

    # PLATE over the drains and along the top edge
    lassign $pmos_plate y1 y2
    rect m3 [expr {$pr_x1 + 0.41 + 0.5}] $y1 [expr {$n_x1 - 0.6}] $y2
    lassign $nmos_plate y1 y2
    rect m3 [expr {$n_x1 - 0.6}] $y1 [expr {$n_x2 + 0.6}] $y2
    rect m3 0 [expr {$top - 3.0}] $right $top

    # Ring ties: the pull-up row's ring and the latch ring to VDD, the
    # pull-down row's ring and the cell ring to VSS
    lassign $vdd_strap y1 y2
    ring_tie [expr {$pr_x1 + 0.205}] [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
    lassign $vss_strap y1 y2
    ring_tie [expr {$nr_x2 - 0.205}] [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
    ring_tie [expr {$right - 0.205}] [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
    lassign [lrange $groups 0 1] x1 x2
    set tie_x [expr {$x2 - 1.0}]
    rect m1 [expr {$tie_x - 0.5}] [expr {$n_ring_y2 - 0.37}] [expr {$tie_x + 0.5}] [expr {$rail_y1 + 1.0}]
    via1_column $tie_x [expr {$rail_y1 + 0.2}] [expr {$rail_y1 + 1.0}]
    via2_column $tie_x [expr {$rail_y1 + 0.2}] [expr {$rail_y1 + 1.0}]

    # Logic VDD ring up to the pull-up row's ring in metal1
    foreach x [list [expr {$pr_x1 + 1.0}] [expr {($pr_x1 + $pr_x2) / 2.0}] [expr {$pr_x2 - 1.0}]] {
        rect m1 [expr {$x - 0.5}] [expr {$n_ring_y2 - 0.37}] [expr {$x + 0.5}] [expr {$pr_y1 + 0.37}]
    }

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------
    pin PU    1 m3 0 [expr {[dict get $tracks PU] - 0.2}]  0.4 [expr {[dict get $tracks PU] + 0.2}]
    pin PD    2 m3 0 [expr {[dict get $tracks PD] - 0.2}]  0.4 [expr {[dict get $tracks PD] + 0.2}]
    pin PLATE 3 m3 [expr {$middle - 0.5}] [expr {$top - 3.0}] [expr {$middle + 0.5}] $top
    pin UP    4 m3 0 [expr {[dict get $tracks UP] - 0.2}]  0.4 [expr {[dict get $tracks UP] + 0.2}]
    pin UPB   5 m3 0 [expr {[dict get $tracks UPB] - 0.2}] 0.4 [expr {[dict get $tracks UPB] + 0.2}]
    lassign $vdd_strap y1 y2
    pin VDD   6 m3 0 $y1 1.0 $y2
    lassign $vss_strap y1 y2
    pin VSS   7 m3 [expr {$right - 1.0}] $y1 $right $y2

    write_cell plate_driver
}

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
# Magic exits with status 0 after an error in a script, so errors are
# caught here and turned into a failing status for make.
foreach cell {booster level_shifter transfer plate_driver nonoverlap flying_cap} {
    if {[catch {$cell} message]} {
        puts stderr "core.tcl: $cell: $message"
        exit 1
    }
}
quit -noprompt

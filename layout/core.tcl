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

# Place a generated device with the centre of its gates on x y. The
# generator centres its bounding box, which a one-sided gate contact
# makes uneven, so the gates are located after placing the device well
# away from those already drawn.
proc device {name model x y width fingers parameters} {
    box values [grid -500] [grid -500] [grid -500] [grid -500]
    magic::gencell sky130::$model $name w [expr {$width / double($fingers)}] \
        nf $fingers {*}$parameters guard 0
    centre $name mvnfet,mvpfet $x $y
}

# Move a generated cell so that its shapes on the given layers are
# centred on x y
proc centre {name layers x y} {
    select cell $name
    select clear
    select area $layers
    lassign [select bbox] x1 y1 x2 y2
    select cell $name
    set dx [expr {$x - ($x1 + $x2) / 400.0}]
    set dy [expr {$y - ($y1 + $y2) / 400.0}]
    move [format %.3fum $dx] [format %.3fum $dy]
    select clear
}

# Row of res_high_po_1p41 segments centred on x y, running upwards. The
# generator sets them 1.89 um apart, with a 1.31 um by 2.1 um metal1
# head at each end.
proc resistor_row {name x y length count} {
    box values [grid -500] [grid -500] [grid -500] [grid -500]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $length \
        nx $count guard 0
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
# Cells
# ------------------------------------------------------------------
# Magic exits with status 0 after an error in a script, so errors are
# caught here and turned into a failing status for make.
foreach cell {booster level_shifter transfer} {
    if {[catch {$cell} message]} {
        puts stderr "core.tcl: $cell: $message"
        exit 1
    }
}
quit -noprompt

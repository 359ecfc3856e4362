# Drawing steps shared by the block layouts

# Snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Paint a rectangle, corners in microns
proc rect {layer x0 y0 x1 y1} {
    set left [grid [expr {min($x0, $x1)}]]
    set right [grid [expr {max($x0, $x1)}]]
    set bottom [grid [expr {min($y0, $y1)}]]
    set top [grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Centre vias on (x, y) with their metal surround
proc via1 {x y {height 0.26}} {
    set half [expr {$height / 2.0}]
    rect m1 [expr {$x - 0.13}] [expr {$y - $half - 0.03}] [expr {$x + 0.13}] [expr {$y + $half + 0.03}]
    rect m2 [expr {$x - 0.13}] [expr {$y - $half - 0.03}] [expr {$x + 0.13}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc via2 {x y {height 0.28}} {
    set half [expr {$height / 2.0}]
    rect m2 [expr {$x - 0.14}] [expr {$y - $half - 0.05}] [expr {$x + 0.14}] [expr {$y + $half + 0.05}]
    rect m3 [expr {$x - 0.2}] [expr {$y - $half - 0.05}] [expr {$x + 0.2}] [expr {$y + $half + 0.05}]
    rect via2 [expr {$x - 0.14}] [expr {$y - $half}] [expr {$x + 0.14}] [expr {$y + $half}]
}

proc via3 {x y {height 0.32}} {
    set half [expr {$height / 2.0}]
    rect m3 [expr {$x - 0.2}] [expr {$y - $half - 0.05}] [expr {$x + 0.2}] [expr {$y + $half + 0.05}]
    rect m4 [expr {$x - 0.2}] [expr {$y - $half - 0.05}] [expr {$x + 0.2}] [expr {$y + $half + 0.05}]
    rect via3 [expr {$x - 0.16}] [expr {$y - $half}] [expr {$x + 0.16}] [expr {$y + $half}]
}

# Fill an area with via1, via2 or via3 cuts, with the metal enclosures that the
# single vias above use. Magic writes an array of cuts at the kit's pitch: via1
# 0.15 um cuts at 0.32 um, via2 and via3 0.2 um cuts at 0.4 um, and each cut
# carries 0.29 mA (via1) or 0.48 mA (via2, via3) at 90 C by the kit's technology LEF.
proc via1_area {x0 y0 x1 y1} {
    rect m1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    rect m2 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    rect via1 $x0 $y0 $x1 $y1
}

proc via2_area {x0 y0 x1 y1} {
    rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    rect m3 [expr {$x0 - 0.06}] [expr {$y0 - 0.05}] [expr {$x1 + 0.06}] [expr {$y1 + 0.05}]
    rect via2 $x0 $y0 $x1 $y1
}

proc via3_area {x0 y0 x1 y1} {
    rect m3 [expr {$x0 - 0.04}] [expr {$y0 - 0.05}] [expr {$x1 + 0.04}] [expr {$y1 + 0.05}]
    rect m4 [expr {$x0 - 0.04}] [expr {$y0 - 0.05}] [expr {$x1 + 0.04}] [expr {$y1 + 0.05}]
    rect via3 $x0 $y0 $x1 $y1
}

# Land metal 3 on a resistor's metal 1 head with arrays of both vias: a via1 row
# across the head's lower part and a row of n via2 cuts 0.6 um above (x, y), on a
# metal 2 plate, with metal 3 down to (x, y) where a riser ends
proc head_landing {x y half n} {
    rect m2 [expr {$x - $half}] [expr {$y - 0.75}] [expr {$x + $half}] [expr {$y + 0.8}]
    via1_area [expr {$x - $half}] [expr {$y - 0.72}] [expr {$x + $half}] [expr {$y - 0.46}]
    set width [expr {0.4 * $n - 0.12}]
    via2_area [expr {$x - $width / 2.0}] [expr {$y + 0.46}] [expr {$x + $width / 2.0}] [expr {$y + 0.74}]
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.6}]
}

# Metal 5 is wide: its landing is 1.6 um square
proc via4 {x y} {
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Run metal 3 between two metal 2 landings
proc riser {x y0 y1} {
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    via2 $x $y0
    via2 $x $y1
}

# Place a generator cell by its centre
proc place {name x y} {
    select cell $name
    set area [box values]
    set width [expr {[lindex $area 2] - [lindex $area 0]}]
    set height [expr {[lindex $area 3] - [lindex $area 1]}]
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

# Place a transistor from the kit's generator, centred on (x, y)
# Gates are contacted on one side only, top for an nfet and bottom for a pfet,
# and the far side of the guard ring carries metal 1 for its body tie. Gates
# shorter than 0.3 um take one finger a cell, because the generator then
# alternates the contacts between both sides.
proc mos {name type x y w l nf} {
    global geo
    if {$l < 0.3 && $nf > 1} {
        error "mos $name: give short gates one finger a cell"
    }
    box values 0 0 0 0
    if {$type eq "nfet"} {
        set side 1
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf topc 1 botc 0 viagb 100
        set shift 0.155
        set pad [expr {$w / 2.0 + 0.12}]
        set ring_y [expr {$w / 2.0 + 0.715}]
    } else {
        set side -1
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $nf topc 0 botc 1 viagt 100
        set shift 0.18
        set pad [expr {$w / 2.0 + 0.14}]
        set ring_y [expr {$w / 2.0 + 0.74}]
    }
    place $name $x $y
    set pitch [expr {$l + 0.29}]
    set geo($name,x) $x
    set geo($name,y) $y
    set geo($name,nf) $nf
    set geo($name,l) $l
    set geo($name,pitch) $pitch
    set geo($name,side) $side
    set geo($name,diff_low) [expr {$y - $side * $shift - $w / 2.0}]
    set geo($name,diff_high) [expr {$y - $side * $shift + $w / 2.0}]
    set geo($name,pad) [expr {$y + $side * $pad}]
    set geo($name,ring_y) $ring_y
    # body tie bar on the far ring side
    set geo($name,tie) [expr {$y - $side * ($ring_y - 0.085)}]
}

# x of contact column k (0 to nf) and of finger j (0 to nf - 1)
proc col {name k} {
    global geo
    return [expr {$geo($name,x) + ($k - $geo($name,nf) / 2.0) * $geo($name,pitch)}]
}

proc finger {name j} {
    global geo
    return [expr {$geo($name,x) + ($j + 0.5 - $geo($name,nf) / 2.0) * $geo($name,pitch)}]
}

# Contact the columns of one parity (0 even, 1 odd) at height y with a metal 2 strap
# A column is stretched in metal 1 where y lies beyond its diffusion, on the tie
# side only, because the gate contacts sit on the other side.
proc strap {name parity y {reach 0}} {
    global geo
    set nf $geo($name,nf)
    set first ""
    set last ""
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [col $name $k]
        set low [expr {min($geo($name,diff_low), $y - 0.16)}]
        set high [expr {max($geo($name,diff_high), $y + 0.16)}]
        rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
        via1 $x $y
        if {$first eq ""} {set first $x}
        set last $x
    }
    set left [expr {min($first, $first + min($reach, 0))}]
    set right [expr {max($last, $last + max($reach, 0))}]
    rect m2 [expr {$left - 0.13}] [expr {$y - 0.16}] [expr {$right + 0.13}] [expr {$y + 0.16}]
}

# Join the gate contacts with a metal 1 bar and run it out through the gate-side ring
# to a via at height y. The via sits at x, or at the device's centre.
proc gate {name y {x ""}} {
    global geo
    set pad $geo($name,pad)
    set nf $geo($name,nf)
    set half [expr {max($geo($name,l) / 2.0 - 0.02, 0.145)}]
    set left [expr {[finger $name 0] - $half}]
    set right [expr {[finger $name [expr {$nf - 1}]] + $half}]
    rect m1 $left [expr {$pad - 0.115}] $right [expr {$pad + 0.115}]
    if {$x eq ""} {set x $geo($name,x)}
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $y
    if {$x - 0.13 < $left || $x + 0.13 > $right} {
        rect m1 [expr {min($x - 0.13, $left)}] [expr {$pad - 0.115}] [expr {max($x + 0.13, $right)}] [expr {$pad + 0.115}]
    }
    via1 $x $y
}

# Land metal 3 on a resistor's metal 1 terminal, with via1 beside via2
proc landing {x y} {
    via1 [expr {$x - 0.35}] $y
    rect m2 [expr {$x - 0.48}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    via2 $x $y
}

# Place a resistor by its lower ring edge
proc resistor {name x bottom w l} {
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    box values 0 0 0 0
    magic::gencell $generator $name w $w l $l
    place $name $x [expr {$bottom + $l / 2.0 + 2.73}]
}

# Place a MIM capacitor from the kit's generator, centred on (x, y)
proc capacitor {name x y side} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    place $name $x $y
}

# Tie the columns of one parity to the body bar of the device's ring
proc tie_columns {name parity} {
    global geo
    for {set k $parity} {$k <= $geo($name,nf)} {incr k 2} {
        set x [col $name $k]
        if {$geo($name,side) > 0} {
            rect m1 [expr {$x - 0.115}] [expr {$geo($name,tie) - 0.1}] [expr {$x + 0.115}] $geo($name,diff_low)
        } else {
            rect m1 [expr {$x - 0.115}] $geo($name,diff_high) [expr {$x + 0.115}] [expr {$geo($name,tie) + 0.1}]
        }
    }
}

# Tie a dummy wholly to its body: every column to the body bar, the gate to column 0
proc dummy {name} {
    global geo
    tie_columns $name 0
    tie_columns $name 1
    set x [col $name 0]
    set pad $geo($name,pad)
    set half [expr {max($geo($name,l) / 2.0 - 0.02, 0.145)}]
    set right [expr {[finger $name [expr {$geo($name,nf) - 1}]] + $half}]
    rect m1 [expr {[finger $name 0] - $half}] [expr {$pad - 0.115}] $right [expr {$pad + 0.115}]
    if {$geo($name,side) > 0} {
        rect m1 [expr {$x - 0.115}] [expr {$geo($name,diff_high) - 0.3}] [expr {$x + 0.3}] [expr {$pad + 0.115}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$pad - 0.115}] [expr {$x + 0.3}] [expr {$geo($name,diff_low) + 0.3}]
    }
}

# Label a port on metal in the top cell
proc port_label {name layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}


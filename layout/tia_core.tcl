# TIA core layout

source [file join [file dirname [info script]] draw.tcl]

# Stack vias from metal 1 up to metal 3 or 4, each 0.6 um above the last
proc stack {x y top} {
    via1 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.79}]
    via2 $x [expr {$y + 0.6}]
    if {$top >= 4} {
        rect m3 [expr {$x - 0.2}] [expr {$y + 0.41}] [expr {$x + 0.2}] [expr {$y + 1.41}]
        via3 $x [expr {$y + 1.2}]
    }
}

proc nfet {name x y w l nf args} {
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf {*}$args
    place $name $x $y
}

proc pfet {name x y w l nf args} {
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $nf {*}$args
    place $name $x $y
}

# Finger geometry of the kit's MOS generator
# The contact pitch is l + 0.29 um, with l stretched to 0.19 um on short gates.
proc column {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * (max($l, 0.19) + 0.29)}]
}

# Half width of a guard ring, to its outer edge
proc ring {l nf} {
    return [expr {$nf * (max($l, 0.19) + 0.29) / 2.0 + 0.655}]
}

# Space two cells so that their rings share one side
proc shared {l0 nf0 l1 nf1} {
    return [expr {[ring $l0 $nf0] + [ring $l1 $nf1] - 0.17}]
}

# Strap every other contact column to a metal 2 strap from y0 to y1
proc tap_columns {x l nf parity y0 y1} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via1 [column $x $l $nf $k] [expr {($y0 + $y1) / 2.0}] [expr {$y1 - $y0}]
    }
}

# Offset a riser towards the centre line
proc inward {x centre} {
    return [expr {$x < $centre ? 1.2 : -1.2}]
}

# Open the top cell
load tia_core -silent
units microns
snap internal
box values 0 0 0 0

# Rows of the signal path, centred on one axis
puts "drawing the signal path"
set x_centre 32.0
set y_tail 12.0
set y_pair [expr {$y_tail + 13.4}]
set y_cascode [expr {$y_pair + 14.0}]
set y_stage [expr {$y_cascode + 12.0}]
set y_load [expr {$y_stage + 7.5}]
set y_vdd [expr {$y_load + 31.5}]
set y_bias 12.0
set x_spine 62.0

# Place the tail Mtail1 under the pair's centre
# Its gates are contacted below, so the tref bus runs under the ring, and the
# vss columns reach up to the top side of the ring, which is the vss bus.
nfet Mtail1 $x_centre $y_tail 10 0.5 64 topc 0 botc 1 viagt 100
set tail_left [column $x_centre 0.5 64 0]
set tail_right [column $x_centre 0.5 64 64]
rect m1 [expr {$tail_left - 0.115}] [expr {$y_tail - 6.4}] [expr {$tail_right + 0.115}] [expr {$y_tail - 5.005}]

# Strap the tail sources on metal 2 across the lower half of the fingers
# 1.6 mA: 33 source columns of 13 via1 cuts (50 uA a column), a 4.6 um metal 2
# strap, and four metal 3 drops of 1.2 um (6.8 mA per um) to the vss rail, each on
# 18 via2 cuts above and 6 on the rail (0.07 mA a cut). The ring keeps its own tie,
# which carries no tail current.
rect m2 [expr {$tail_left - 0.3}] [expr {$y_tail - 4.9}] [expr {$tail_right + 0.3}] [expr {$y_tail - 0.3}]
tap_columns $x_centre 0.5 64 0 [expr {$y_tail - 4.8}] [expr {$y_tail - 0.4}]
foreach dx {-19.0 -6.5 6.5 19.0} {
    set x [expr {$x_centre + $dx}]
    rect m3 [expr {$x - 0.6}] 0.2 [expr {$x + 0.6}] [expr {$y_tail - 0.4}]
    via2_area [expr {$x - 0.34}] [expr {$y_tail - 4.4}] [expr {$x + 0.34}] [expr {$y_tail - 0.8}]
    via2_area [expr {$x - 0.34}] 0.3 [expr {$x + 0.34}] 1.5
}

# Strap the tail drains to src
rect m2 [expr {$tail_left - 0.3}] [expr {$y_tail + 0.3}] [expr {$tail_right + 0.3}] [expr {$y_tail + 4.9}]
tap_columns $x_centre 0.5 64 1 [expr {$y_tail + 0.4}] [expr {$y_tail + 4.8}]

# Place a row of 12 five-finger units in ABBA order, with a two-finger dummy at each end
# Each dummy is tied to its ring, which taps vss. The row's units go to the named list
# as side and centre pairs, and its pitch and dummy offset to the named variables.
proc abba_row {prefix row y l tie_in tie_out units_var pitch_var dummy_var} {
    upvar $units_var units $pitch_var pitch $dummy_var dummy
    global x_centre
    set pattern {a b b a a b b a a b b a}
    set pitch [shared $l 5 $l 5]
    set units {}
    for {set i 0} {$i < 12} {incr i} {
        set side [lindex $pattern $i]
        set x [expr {$x_centre + ($i - 5.5) * $pitch}]
        lappend units $side $x
        nfet ${prefix}${side}_$i $x $y 10 $l 5
    }
    set dummy [expr {5.5 * $pitch + [shared $l 5 $l 2]}]
    nfet Mdummy_${row}_left [expr {$x_centre - $dummy}] $y 10 $l 2 viagl 100
    nfet Mdummy_${row}_right [expr {$x_centre + $dummy}] $y 10 $l 2 viagr 100
    foreach {x edge} [list [expr {$x_centre - $dummy}] -1 [expr {$x_centre + $dummy}] 1] {
        rect m1 [expr {$x - $edge * $tie_in}] [expr {$y - 5.39}] [expr {$x + $edge * $tie_out}] [expr {$y + 5.39}]
    }
}

# Place the input pair M1a and M1b
abba_row M1 pair $y_pair 0.25 0.655 1.225 pair_units pair_pitch pair_dummy
set pair_left [expr {$x_centre - 5.5 * $pair_pitch}]
set pair_right [expr {$x_centre + 5.5 * $pair_pitch}]

# Strap the pair sources to src and the drains to c1a and c1b
set x_sense [expr {$x_centre + $pair_dummy + [shared 0.25 2 0.25 2]}]
rect m2 [expr {$pair_left - 1.5}] [expr {$y_pair - 4.8}] [expr {$x_sense + 0.93}] [expr {$y_pair - 1.9}]
rect m2 [expr {$pair_left - 1.5}] [expr {$y_pair - 1.45}] [expr {$pair_right + 1.5}] [expr {$y_pair + 1.45}]
rect m2 [expr {$pair_left + $pair_pitch - 1.5}] [expr {$y_pair + 1.9}] [expr {$pair_right - $pair_pitch + 1.5}] [expr {$y_pair + 4.8}]
foreach {side x} $pair_units {
    tap_columns $x 0.25 5 1 [expr {$y_pair - 4.7}] [expr {$y_pair - 2.0}]
    if {$side eq "a"} {
        tap_columns $x 0.25 5 0 [expr {$y_pair - 1.35}] [expr {$y_pair + 1.35}]
    } else {
        tap_columns $x 0.25 5 0 [expr {$y_pair + 2.0}] [expr {$y_pair + 4.7}]
    }
}

# Bring the pair gates to the inp and inn rails
# Contacts on l = 0.25 um gates alternate between top and bottom, so every
# unit has a gate bar on both sides and reaches rails above and below.
foreach {side x} $pair_units {
    set bar_left [expr {[column $x 0.25 5 0] - 0.115}]
    set bar_right [expr {[column $x 0.25 5 5] + 0.115}]
    set reach [expr {$side eq "a" ? 6.45 : 7.15}]
    foreach sign {1 -1} {
        rect m1 $bar_left [expr {$y_pair + $sign * 5.16}] $bar_right [expr {$y_pair + $sign * 5.39}]
        rect m1 [expr {$x - 0.2}] [expr {$y_pair + $sign * 5.16}] [expr {$x + 0.2}] [expr {$y_pair + $sign * $reach}]
        via1 $x [expr {$y_pair + $sign * ($reach - 0.2)}]
    }
}
foreach sign {1 -1} {
    rect m2 [expr {$pair_left - 1.0}] [expr {$y_pair + $sign * 6.05}] [expr {$pair_right + 0.3}] [expr {$y_pair + $sign * 6.45}]
    rect m2 [expr {$pair_left + $pair_pitch - 0.3}] [expr {$y_pair + $sign * 6.75}] [expr {$pair_right + 1.0}] [expr {$y_pair + $sign * 7.15}]
}

# Join the rails above and below the pair
riser [expr {$pair_left + 0.5}] [expr {$y_pair - 6.25}] [expr {$y_pair + 6.25}]
riser [expr {$pair_right - 0.5}] [expr {$y_pair - 6.95}] [expr {$y_pair + 6.95}]

# Join src to the tail drains
foreach {side x} $pair_units {
    riser [expr {$x - [inward $x $x_centre]}] [expr {$y_tail + 2.6}] [expr {$y_pair - 3.35}]
}

# Place the cascodes Mc1a and Mc1b in the same order
abba_row Mc1 cascode $y_cascode 0.15 0.595 1.165 cascode_units cascode_pitch cascode_dummy
set cascode_left [expr {$x_centre - 5.5 * $cascode_pitch}]
set cascode_right [expr {$x_centre + 5.5 * $cascode_pitch}]

# Strap the cascode sources to c1a and c1b and the drains to x1a and x1b
set outer_left [expr {$cascode_left - 1.5}]
set outer_right [expr {$cascode_right + 1.5}]
set inner_left [expr {$cascode_left + $cascode_pitch - 1.5}]
set inner_right [expr {$cascode_right - $cascode_pitch + 1.5}]
rect m2 $outer_left [expr {$y_cascode - 4.85}] $outer_right [expr {$y_cascode - 2.75}]
rect m2 $inner_left [expr {$y_cascode - 2.35}] $inner_right [expr {$y_cascode - 0.25}]
rect m2 $outer_left [expr {$y_cascode + 0.25}] $outer_right [expr {$y_cascode + 2.35}]
rect m2 $inner_left [expr {$y_cascode + 2.75}] $inner_right [expr {$y_cascode + 4.85}]
foreach {side x} $cascode_units {
    if {$side eq "a"} {
        tap_columns $x 0.15 5 1 [expr {$y_cascode - 4.75}] [expr {$y_cascode - 2.85}]
        tap_columns $x 0.15 5 0 [expr {$y_cascode + 0.35}] [expr {$y_cascode + 2.25}]
    } else {
        tap_columns $x 0.15 5 1 [expr {$y_cascode - 2.25}] [expr {$y_cascode - 0.35}]
        tap_columns $x 0.15 5 0 [expr {$y_cascode + 2.85}] [expr {$y_cascode + 4.75}]
    }
}

# Join c1a and c1b between the rows
foreach {side x} $pair_units {
    set x [expr {$x + [inward $x $x_centre]}]
    if {$side eq "a"} {
        riser $x $y_pair [expr {$y_cascode - 3.8}]
    } else {
        riser $x [expr {$y_pair + 3.35}] [expr {$y_cascode - 1.3}]
    }
}

# Run the vcas buses along both sides of the cascode row
set bus_left [expr {[column $cascode_left 0.15 5 0] - 0.115}]
set bus_right [expr {[column $cascode_right 0.15 5 5] + 0.115}]
foreach sign {1 -1} {
    rect m1 $bus_left [expr {$y_cascode + $sign * 5.16}] $bus_right [expr {$y_cascode + $sign * 6.0}]
}
foreach x [list [expr {$x_centre - 18.0}] [expr {$x_centre + 18.0}]] {
    landing $x [expr {$y_cascode - 5.58}]
    landing $x [expr {$y_cascode + 5.58}]
    rect m3 [expr {$x - 0.2}] [expr {$y_cascode - 5.58}] [expr {$x + 0.2}] [expr {$y_cascode + 5.58}]
}

# Place stage 2: M2a and M2b as ABBA, then Mtail2 and Mcmdiode
# Rings of unequal height must not overlap, because Magic refuses contacts
# that partly overlap between cells, so these stand 0.3 um apart.
set stage_pitch [shared 0.3 4 0.3 4]
set stage_units {}
foreach side {a b b a} i {0 1 2 3} {
    set x [expr {$x_centre + ($i - 1.5) * $stage_pitch}]
    lappend stage_units $side $x
    nfet M2${side}_$i $x $y_stage 10 0.3 4 botc 0
}
set x_tail2 [expr {$x_centre + 1.5 * $stage_pitch + [ring 0.3 4] + 0.3 + [ring 0.5 6]}]
set x_diode [expr {$x_tail2 + [ring 0.5 6] + 0.3 + [ring 0.5 1]}]
nfet Mtail2 $x_tail2 $y_stage 8 0.5 6 botc 0 viagb 100
nfet Mcmdiode $x_diode $y_stage 2 0.5 1 botc 0 viagb 100

# Strap s2, outn and outp
rect m2 [expr {$x_centre - 7.0}] [expr {$y_stage - 5.0}] [expr {$x_tail2 + 2.8}] [expr {$y_stage - 2.3}]
rect m2 [expr {$x_centre - 3.3}] [expr {$y_stage - 1.85}] [expr {$x_centre + 9.9}] [expr {$y_stage + 0.85}]
rect m2 [expr {$x_centre - 6.6}] [expr {$y_stage + 1.3}] [expr {$x_centre + 6.6}] [expr {$y_stage + 4.0}]
foreach {side x} $stage_units {
    tap_columns $x 0.3 4 0 [expr {$y_stage - 4.9}] [expr {$y_stage - 2.4}]
    if {$side eq "a"} {
        tap_columns $x 0.3 4 1 [expr {$y_stage + 1.4}] [expr {$y_stage + 3.9}]
    } else {
        tap_columns $x 0.3 4 1 [expr {$y_stage - 1.75}] [expr {$y_stage + 0.75}]
    }
}
tap_columns $x_tail2 0.5 6 1 [expr {$y_stage - 3.9}] [expr {$y_stage - 2.4}]

# Bring the stage-2 gates to the x1a and x1b rails
foreach {side x} $stage_units {
    set reach [expr {$side eq "a" ? 6.3 : 7.0}]
    rect m1 [expr {[column $x 0.3 4 0] - 0.115}] [expr {$y_stage + 5.005}] [expr {[column $x 0.3 4 4] + 0.115}] [expr {$y_stage + 5.235}]
    rect m1 [expr {$x - 0.2}] [expr {$y_stage + 5.005}] [expr {$x + 0.2}] [expr {$y_stage + $reach}]
    via1 $x [expr {$y_stage + $reach - 0.2}]
}
rect m2 [expr {$x_centre - 8.4}] [expr {$y_stage + 5.9}] [expr {$x_centre + 5.55}] [expr {$y_stage + 6.3}]
rect m2 [expr {$x_centre - 1.95}] [expr {$y_stage + 6.6}] [expr {$x_centre + 3.965}] [expr {$y_stage + 7.0}]

# Join x1a and x1b to the cascode drains
foreach sign {1 -1} {
    riser [expr {$x_centre + $sign * 4.2}] [expr {$y_cascode + 1.3}] [expr {$y_stage + 6.1}]
    riser [expr {$x_centre + $sign * 0.9}] [expr {$y_cascode + 3.8}] [expr {$y_stage + 6.8}]
}

# Strap the sources of Mtail2 on metal 2 over its upper half and run the strap to
# the spine: 0.57 mA on 4 columns of 6 via1 cuts, 2.2 um of metal 2 (6.2 mA) and 16
# via2 cuts into the spine. Mcmdiode's 24 uA source leaves on its lower ring side,
# which meets the spine through Mtail2's ring bar.
rect m2 [expr {[column $x_tail2 0.5 6 0] - 0.3}] [expr {$y_stage + 1.3}] [expr {$x_spine + 0.75}] [expr {$y_stage + 3.5}]
tap_columns $x_tail2 0.5 6 0 [expr {$y_stage + 1.4}] [expr {$y_stage + 3.4}]
set x [column $x_diode 0.5 1 1]
rect m1 [expr {$x - 0.115}] [expr {$y_stage - 1.6}] [expr {$x + 0.115}] [expr {$y_stage - 1.1}]
rect m1 [expr {$x_tail2 + 2.8}] [expr {$y_stage - 4.745}] [expr {$x_tail2 + 3.1}] [expr {$y_stage - 1.515}]
rect m1 [expr {$x_tail2 + 2.5}] [expr {$y_stage - 4.745}] [expr {$x_tail2 + 3.1}] [expr {$y_stage - 4.515}]
rect m1 [expr {$x_tail2 + 2.8}] [expr {$y_stage - 1.745}] [expr {$x_diode + 0.9}] [expr {$y_stage - 1.515}]

# Join the Mcmdiode drain to its gate and to the Mtail2 gate
set x [column $x_diode 0.5 1 0]
rect m1 [expr {$x - 0.115}] [expr {$y_stage + 0.7}] [expr {$x_diode + 0.05}] [expr {$y_stage + 1.235}]
rect m1 [expr {$x_diode - 0.35}] [expr {$y_stage + 1.005}] [expr {$x_diode + 0.05}] [expr {$y_stage + 4.235}]
rect m1 [expr {[column $x_tail2 0.5 6 0] - 0.115}] [expr {$y_stage + 4.005}] [expr {$x_diode + 0.05}] [expr {$y_stage + 4.235}]

# Place the loads R1a, R2a, R1b and R2b, interleaved on one baseline
set loads [list R1a [expr {$x_centre - 8.115}] 5.73 10.5 R2a [expr {$x_centre - 2.225}] 2.85 25.59 \
                R1b [expr {$x_centre + 3.665}] 5.73 10.5 R2b [expr {$x_centre + 9.555}] 2.85 25.59]
foreach {name x w l} $loads {
    resistor $name $x $y_load $w $l
}

# Land x1a, outp, x1b and outn on the lower terminals
# R1a and R1b carry 0.75 mA, R2a and R2b 0.29 mA: a via1 row across each head
# (16 or 7 cuts) and two via2 cuts beside the riser's own (0.25 mA a cut at most).
foreach {name x w l} $loads {
    head_landing $x [expr {$y_load + 1.73}] [expr {$w / 2.0 - 0.3}] 2
}
riser [expr {$x_centre - 8.115}] [expr {$y_stage + 6.1}] [expr {$y_load + 1.73}]
riser [expr {$x_centre - 2.225}] [expr {$y_stage + 2.65}] [expr {$y_load + 1.73}]
riser [expr {$x_centre + 3.665}] [expr {$y_stage + 6.8}] [expr {$y_load + 1.73}]
# x1a and x1b take 0.75 mA from their rails: two more via2 cuts at each foot
via2_area [expr {$x_centre - 8.455}] [expr {$y_stage + 5.96}] [expr {$x_centre - 7.775}] [expr {$y_stage + 6.24}]
via2_area [expr {$x_centre + 3.325}] [expr {$y_stage + 6.66}] [expr {$x_centre + 4.005}] [expr {$y_stage + 6.94}]
riser [expr {$x_centre + 9.555}] [expr {$y_stage - 0.5}] [expr {$y_load + 1.73}]

# Feed the upper terminals from the vdd rail
# A via1 array of 5 rows across each head (up to 80 cuts) and a 2 um metal 2 feed
# (5.6 mA) for the 0.75 or 0.29 mA of each load.
foreach {name x w l} $loads {
    set y [expr {$y_load + $l + 3.73}]
    set half [expr {$w / 2.0 - 0.3}]
    via1_area [expr {$x - $half}] [expr {$y - 0.8}] [expr {$x + $half}] [expr {$y + 0.8}]
    rect m2 [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] $y_vdd
}

# Place Cc across the outputs, top plate on outp
set x_cc [expr {$x_centre + 23.33}]
capacitor Cc $x_cc [expr {$y_load + 10.9}] 20.4
rect m3 [expr {$x_centre + 9.555}] [expr {$y_load + 1.2}] [expr {$x_cc - 11.0}] [expr {$y_load + 2.2}]
rect m3 [expr {$x_centre - 2.425}] [expr {$y_load + 1.73}] [expr {$x_centre - 2.025}] [expr {$y_load + 4.1}]
via3 [expr {$x_centre - 2.225}] [expr {$y_load + 3.8}]
rect m4 [expr {$x_centre - 2.425}] [expr {$y_load + 3.5}] [expr {$x_cc - 10.5}] [expr {$y_load + 4.1}]

# Place Mcmsense beside the pair, on src
nfet Mcmsense $x_sense $y_pair 10 0.25 2
tap_columns $x_sense 0.25 2 0 [expr {$y_pair - 4.7}] [expr {$y_pair - 2.0}]
rect m2 [expr {$x_sense - 0.8}] [expr {$y_pair + 1.9}] [expr {$x_sense + 0.8}] [expr {$y_pair + 4.8}]
tap_columns $x_sense 0.25 2 1 [expr {$y_pair + 2.0}] [expr {$y_pair + 4.7}]

# Loop its two vref gate bars round the outer side of the ring
set loop [expr {$x_sense + 1.43}]
foreach sign {1 -1} {
    rect m1 [expr {[column $x_sense 0.25 2 0] - 0.115}] [expr {$y_pair + $sign * 5.16}] [expr {$loop + 0.4}] [expr {$y_pair + $sign * 5.39}]
}
rect m1 $loop [expr {$y_pair - 5.39}] [expr {$loop + 0.4}] [expr {$y_pair + 5.39}]

# Channel between the signal path and the bias block
puts "drawing the bias block"
set x_cmgate 68.0
set x_vcas 70.5

# Take cmgate from Mcmdiode to Mcmsense and into the channel
via1 [expr {$x_diode - 0.15}] [expr {$y_stage + 4.1}]
rect m2 [expr {$x_diode - 0.3}] [expr {$y_stage + 3.9}] [expr {$x_cmgate + 0.2}] [expr {$y_stage + 4.3}]
riser [expr {$x_sense + 0.03}] [expr {$y_pair + 3.35}] [expr {$y_stage + 4.1}]

# Take vcas from the cascode buses into the channel
rect m2 [expr {$x_centre + 18.0}] [expr {$y_cascode + 5.4}] [expr {$x_vcas + 0.2}] [expr {$y_cascode + 5.8}]

# Place the bias pfets in one row under the vdd rail, gates contacted below
# The w = 7.7 um pair sits 0.15 um higher so that every ring top lines up
# under the rail. Rings with contacts on their top side must not overlap
# either, so they stand 0.3 um apart.
set y_pfet 86.2
set x 72.0
foreach {name w nf} {Mcmfeed 8 16 Mrefsrc_0 7.7 2 Mrefsrc_1 7.7 2 Mpdiode 8 2 Mtfeed 8 8} {
    set x_of($name) [expr {$x + [ring 2 $nf]}]
    set nf_of($name) $nf
    set x [expr {$x + 2 * [ring 2 $nf] + 0.3}]
    set x_pfet $x_of($name)
    set y [expr {$y_pfet + (8 - $w) / 2.0}]
    pfet $name $x_pfet $y $w 2 $nf topc 0 botc 1 viagt 100
    for {set k 0} {$k <= $nf} {incr k 2} {
        set column_x [column $x_pfet 2 $nf $k]
        rect m1 [expr {$column_x - 0.115}] [expr {$y_pfet + 4.1}] [expr {$column_x + 0.115}] [expr {$y_pfet + 4.6}]
        via1 $column_x [expr {$y_pfet + 4.655}]
    }
    tap_columns $x_pfet 2 $nf 1 [expr {$y_pfet - 3.2}] [expr {$y_pfet + 3.4}]
    set pad_top [expr {$y - $w / 2.0 - 0.025}]
    rect m1 [expr {[column $x_pfet 2 $nf 0] + 0.165}] [expr {$y_pfet - 5.3}] [expr {[column $x_pfet 2 $nf $nf] - 0.165}] $pad_top
}
set pfet_right [expr {$x - 0.3}]
rect m1 72.1 [expr {$y_pfet + 4.54}] [expr {$pfet_right - 0.1}] [expr {$y_pfet + 4.77}]

# Strap the pfet drains to cmgate, vcas, pbias and tref
proc pfet_edge {name k offset} {
    global x_of nf_of
    return [expr {[column $x_of($name) 2 $nf_of($name) $k] + $offset}]
}
set pfet_drains [list [expr {$x_cmgate - 0.2}] [pfet_edge Mcmfeed 15 0.3] \
                      [pfet_edge Mrefsrc_0 1 -0.5] [pfet_edge Mrefsrc_1 1 0.5] \
                      [pfet_edge Mpdiode 1 -0.5] [pfet_edge Mpdiode 1 0.5] \
                      [pfet_edge Mtfeed 1 -0.3] [pfet_edge Mtfeed 7 0.3]]
foreach {left right} $pfet_drains {
    rect m2 $left [expr {$y_pfet - 3.3}] $right [expr {$y_pfet + 3.5}]
}

# Join the gates on the pbf and pbias buses, Mpdiode as the diode
rect m1 [pfet_edge Mcmfeed 0 0.165] [expr {$y_pfet - 5.3}] [pfet_edge Mcmfeed 16 -0.165] [expr {$y_pfet - 4.7}]
rect m1 [pfet_edge Mrefsrc_0 0 0.165] [expr {$y_pfet - 5.3}] [pfet_edge Mtfeed 8 -0.165] [expr {$y_pfet - 4.7}]
rect m2 [pfet_edge Mpdiode 1 -0.5] [expr {$y_pfet - 5.2}] [pfet_edge Mpdiode 1 0.5] [expr {$y_pfet - 3.3}]
via1 $x_of(Mpdiode) [expr {$y_pfet - 5.0}]

# Lay the filter resistor Rpbf along the top, above the vdd rail
# Its 141 um body is longer than the core is tall.
set x_filter 75.0
set y_filter [expr {$y_vdd + 3.395}]
set filter_end [expr {141.1 / 2.0 + 1.0}]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 Rpbf w 0.69 l 141.1
select cell Rpbf
clockwise 90
place Rpbf $x_filter $y_filter

# Bring pbf from its left end and pbias from its right end down to the buses
set x_pbf 108.0
set x_pbias 149.2
landing [expr {$x_filter - $filter_end + 0.15}] $y_filter
rect m3 [expr {$x_filter - $filter_end - 0.05}] [expr {$y_filter - 0.2}] [expr {$x_pbf + 0.2}] [expr {$y_filter + 0.2}]
rect m3 [expr {$x_pbf - 0.2}] [expr {$y_pfet - 5.0}] [expr {$x_pbf + 0.2}] [expr {$y_filter + 0.2}]
landing $x_pbf [expr {$y_pfet - 5.0}]
landing [expr {$x_filter + $filter_end - 0.15}] $y_filter
rect m3 [expr {$x_filter + $filter_end - 0.35}] [expr {$y_filter - 0.2}] [expr {$x_pbias + 0.2}] [expr {$y_filter + 0.2}]
rect m3 [expr {$x_pbias - 0.2}] [expr {$y_pfet - 5.0}] [expr {$x_pbias + 0.2}] [expr {$y_filter + 0.2}]
landing $x_pbias [expr {$y_pfet - 5.0}]
rect m1 [pfet_edge Mtfeed 8 -0.2] [expr {$y_pfet - 5.3}] [expr {$x_pbias - 0.2}] [expr {$y_pfet - 4.7}]

# Run vcas under the pfet row to its drains, Rcas and Cvcas
set y_vcas 79.4
riser $x_vcas [expr {$y_cascode + 5.6}] $y_vcas
rect m2 [expr {$x_vcas - 0.2}] [expr {$y_vcas - 0.2}] 146.5 [expr {$y_vcas + 0.2}]
rect m2 116.1 [expr {$y_vcas - 0.2}] 116.5 [expr {$y_pfet - 3.3}]

# Run pbias over Cvref to the pbias bus
set y_pbias 80.2
rect m3 75.3 $y_pbias 117.9 [expr {$y_pbias + 0.4}]
rect m1 117.6 [expr {$y_pfet - 6.5}] 118.6 [expr {$y_pfet - 4.7}]
via1 118.3 [expr {$y_pbias + 0.2}]
rect m2 117.56 [expr {$y_pbias + 0.01}] 118.43 [expr {$y_pbias + 0.39}]
via2 117.7 [expr {$y_pbias + 0.2}]

# Take cmgate and tref down from their drain straps
set x_tref 132.0
riser $x_cmgate [expr {$y_stage + 4.1}] $y_pfet
rect m3 [expr {$x_tref - 0.2}] [expr {$y_bias + 2.7}] [expr {$x_tref + 0.2}] $y_pfet
via2 $x_tref $y_pfet

# Place Msink and Mbias on one ibias gate bar, Mbias as the diode
set x_sink [expr {72.0 + [ring 8 2]}]
set x_bias [expr {$x_sink + 2 * [ring 8 2] + 0.3}]
nfet Msink $x_sink $y_bias 8 8 2 botc 0 viagb 100
nfet Mbias $x_bias $y_bias 8 8 2 botc 0 viagb 100
rect m1 [expr {[column $x_sink 8 2 0] + 0.165}] [expr {$y_bias + 4.005}] [expr {[column $x_bias 8 2 2] - 0.165}] [expr {$y_bias + 4.235}]
rect m1 [expr {$x_bias - 0.115}] [expr {$y_bias + 3.8}] [expr {$x_bias + 0.115}] [expr {$y_bias + 4.1}]
foreach x [list $x_sink $x_bias] {
    foreach k {0 2} {
        set column_x [column $x 8 2 $k]
        rect m1 [expr {$column_x - 0.115}] [expr {$y_bias - 4.6}] [expr {$column_x + 0.115}] [expr {$y_bias - 4.1}]
    }
}
rect m1 72.1 [expr {$y_bias - 4.745}] 108.0 [expr {$y_bias - 4.515}]

# Take pbias from Msink up beside Cvref
# Unrelated metal 3 must keep 1.34 um from a MIM top plate.
via1 $x_sink $y_bias 6.0
rect m2 75.3 [expr {$y_bias - 0.5}] [expr {$x_sink + 0.255}] [expr {$y_bias + 0.5}]
riser 75.5 $y_bias [expr {$y_pbias + 0.2}]

# Place the reference diode Mtref under Mtfeed
nfet Mtref $x_tref $y_bias 3.6 0.5 4 botc 0 viagb 100
foreach k {0 2 4} {
    set x [column $x_tref 0.5 4 $k]
    rect m1 [expr {$x - 0.115}] [expr {$y_bias - 2.4}] [expr {$x + 0.115}] [expr {$y_bias - 1.9}]
}
rect m1 [expr {[column $x_tref 0.5 4 0] + 0.165}] [expr {$y_bias + 1.805}] [expr {[column $x_tref 0.5 4 4] - 0.165}] [expr {$y_bias + 2.035}]
foreach k {1 3} {
    set x [column $x_tref 0.5 4 $k]
    rect m1 [expr {$x - 0.115}] [expr {$y_bias + 1.6}] [expr {$x + 0.115}] [expr {$y_bias + 1.9}]
}
stack $x_tref [expr {$y_bias + 2.1}] 3

# Run tref along the bottom to the tail gate bus
set y_tref [expr {$y_tail - 6.0}]
rect m2 [expr {$x_tref - 0.2}] [expr {$y_tref - 0.4}] [expr {$x_tref + 0.2}] [expr {$y_bias + 2.0}]
rect m2 [expr {$tail_left + 0.2}] [expr {$y_tref - 0.4}] [expr {$x_tref + 0.2}] [expr {$y_tref + 0.4}]
for {set x [expr {$tail_left + 1.0}]} {$x < $tail_right} {set x [expr {$x + 4.0}]} {
    via1 $x $y_tref
}

# Place the replica Mreplica with Rrep below it and Rcas beside
set x_replica 139.5
set y_replica 44.0
set x_rrep 143.0
set x_rcas 146.3
set rrep_top [expr {3.0 + 41.34 + 3.73}]
set rcas_top [expr {3.0 + 65.32 + 3.73}]
nfet Mreplica $x_replica $y_replica 8.9 0.25 1 botc 0
rect m1 [expr {$x_replica - 0.385}] [expr {$y_replica + 4.2}] $x_replica [expr {$y_replica + 4.685}]
resistor Rrep $x_rrep 3.0 1.41 41.34
resistor Rcas $x_rcas 3.0 1.41 65.32

# Join vrep to Rrep and vcas to Rcas
via1 [column $x_replica 0.25 1 1] $y_replica 3.0
rect m2 [column $x_replica 0.25 1 1] [expr {$y_replica - 0.2}] [expr {$x_rrep + 0.2}] [expr {$y_replica + 0.2}]
rect m2 [expr {$x_rrep - 0.2}] [expr {$y_replica - 0.2}] [expr {$x_rrep + 0.2}] $rrep_top
via1 $x_rrep $rrep_top 1.2
rect m2 [expr {$x_rcas - 0.2}] [expr {$rcas_top - 0.53}] [expr {$x_rcas + 0.2}] $y_vcas
via1 $x_rcas $rcas_top 1.2

# Collect vref on metal 4 from Mcmsense, Mreplica, Rcas and Cvref
set y_vref 29.5
set x_drain [column $x_replica 0.25 1 0]
rect m4 [expr {$loop - 0.2}] [expr {$y_vref - 0.3}] [expr {$x_rcas + 0.2}] [expr {$y_vref + 0.3}]
stack [expr {$loop + 0.2}] [expr {$y_vref - 1.2}] 4
stack $x_drain [expr {$y_replica - 3.0}] 4
rect m4 [expr {$x_drain - 0.2}] $y_vref [expr {$x_drain + 0.2}] [expr {$y_replica - 1.8}]
stack $x_rcas 4.5 4
rect m4 [expr {$x_rcas - 0.2}] 5.7 [expr {$x_rcas + 0.2}] $y_vref

# Place Cvref and Cvcas, top plates on vref and vcas
set x_cvref 92.93
set y_cvref 62.2
set x_cvcas 125.0
set y_cvcas 68.0
capacitor Cvref $x_cvref $y_cvref 30
rect m4 [expr {$x_cvref - 0.13}] $y_vref [expr {$x_cvref + 0.27}] [expr {$y_cvref - 14.6}]
capacitor Cvcas $x_cvcas $y_cvcas 10
via2 124.0 $y_vcas
rect m3 123.8 [expr {$y_vcas - 0.9}] 124.2 $y_vcas
via3 124.0 [expr {$y_vcas - 0.8}]
rect m4 123.8 [expr {$y_cvcas + 4.6}] 124.2 [expr {$y_vcas - 0.8}]

# Draw the supply rails, vss along the bottom and vdd along the top
# Under the signal path the vss rail has metal 3 over its metal 2, joined by a
# via2 row (about 420 cuts): 0.018 Ohm per um for the 1.6 mA tail that enters it
# through the four drops, so the rail is about 1 mV above the port under the tail.
rect m2 0.0 0.0 150.0 2.0
rect m3 0.5 0.2 [expr {$tail_right + 0.6}] 1.8
via2_area 0.9 0.35 [expr {$tail_right + 0.3}] 1.65
rect m2 [expr {$x_centre - 8.6}] $y_vdd 148.5 [expr {$y_vdd + 2.0}]

# Drop the capacitor bottom plates to vss
foreach {x top} [list [expr {$x_cvref - 14.93}] [expr {$y_cvref - 15.1}] 120.0 [expr {$y_cvcas - 5.1}]] {
    rect m3 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] $top
    via2 $x 1.0
}

# Drop the bias sources and Rrep to vss
set drops [list 74.0 [expr {$y_bias - 4.6}] 90.0 [expr {$y_bias - 4.6}] 100.0 [expr {$y_bias - 4.6}] \
                107.0 [expr {$y_bias - 4.6}] $x_rrep 5.0]
foreach {x top} $drops {
    rect m1 [expr {$x - 0.2}] 0.8 [expr {$x + 0.2}] $top
    via1 $x 1.0
}

# Take Mtref's source from the middle of the tail's source strap, not from the
# rail, so that the rail's drop under the tail does not add to the tail's gate
# drive: 40 uA on 1.2 um of metal 4 and via arrays at both ends (0.3 mV in all)
set x_kelvin [column $x_tref 0.5 4 0]
set x_kelvin_end [column $x_tref 0.5 4 4]
foreach x [list $x_kelvin $x_kelvin_end] {
    rect m1 [expr {$x - 0.2}] 2.45 [expr {$x + 0.2}] [expr {$y_bias - 2.4}]
}
rect m1 [expr {$x_kelvin - 0.2}] 2.45 [expr {$x_kelvin_end + 0.2}] 3.0
rect m2 [expr {$x_kelvin - 0.2}] 2.45 [expr {$x_kelvin_end + 0.2}] 4.6
via1_area $x_kelvin 2.6 $x_kelvin_end 2.86
via2_area $x_kelvin 3.3 $x_kelvin_end 3.58
rect m3 [expr {$x_kelvin - 0.2}] 3.2 [expr {$x_kelvin_end + 0.2}] 4.6
via3_area $x_kelvin 4.0 $x_kelvin_end 4.32
rect m4 [expr {$x_centre - 0.5}] 3.3 [expr {$x_kelvin_end + 0.2}] 4.5
via3_area [expr {$x_centre - 0.34}] 3.5 [expr {$x_centre + 0.34}] 4.3
rect m3 [expr {$x_centre - 0.4}] 3.4 [expr {$x_centre + 0.4}] [expr {$y_tail - 0.8}]
via2_area [expr {$x_centre - 0.34}] [expr {$y_tail - 4.4}] [expr {$x_centre + 0.34}] [expr {$y_tail - 0.8}]

# Join the vss buses of Mtail1 and Mtail2 to the rail through a spine
rect m1 [expr {$x_centre + 25.0}] [expr {$y_tail + 5.515}] [expr {$x_spine + 0.5}] [expr {$y_tail + 5.745}]
rect m1 [expr {$x_tail2 + 3.1}] [expr {$y_stage - 4.745}] [expr {$x_spine + 0.5}] [expr {$y_stage - 4.515}]
landing $x_spine [expr {$y_tail + 5.63}]
landing $x_spine [expr {$y_stage - 4.63}]
# The spine: 1.5 um of metal 3 (10 mA) from Mtail2's source strap to the vss
# rail, on 16 via2 cuts at the top and 12 on the rail
rect m3 [expr {$x_spine - 0.75}] 0.2 [expr {$x_spine + 0.75}] [expr {$y_stage + 3.5}]
via2_area [expr {$x_spine - 0.74}] [expr {$y_stage + 1.5}] [expr {$x_spine + 0.74}] [expr {$y_stage + 3.3}]
via2_area [expr {$x_spine - 0.74}] 0.3 [expr {$x_spine + 0.74}] 1.5

# Column left of the signal path: input clamps, output floors and their bias
puts "drawing the clamps and floors"
set x_clamp -12.0
set y_clamp_p 22.0
set y_clamp_n 41.0
set x_clq -23.0
set x_cclq -16.5
set x_body [expr {$x_cclq - 14.93}]
set y_cclq 62.2

# Extend the rails over the column
rect m2 -32.0 0.0 0.0 2.0
rect m2 -32.0 $y_vdd [expr {$x_centre - 8.6}] [expr {$y_vdd + 2.0}]

# Place the clamps, Mclp under the inp rail and Mcln over the inn rail
# The input straps lie on the clamps' lower side, away from Cclq, and inn rises
# beside Mcln rather than over its gates, so that both inputs couple to the
# supply and clq alike (to 0.04 fF). A difference there turns a supply step into
# a differential output of dC/Cf times the step, 7.5 mV a femtofarad for 0.18 V.
mos Mclp pfet $x_clamp $y_clamp_p 10 0.3 30
mos Mcln pfet $x_clamp $y_clamp_n 10 0.3 30
strap Mclp 0 [expr {$y_clamp_p - 3.6}] 1.0
strap Mclp 1 [expr {$y_clamp_p + 4.0}]
strap Mcln 0 [expr {$y_clamp_n - 3.6}] 2.1
strap Mcln 1 [expr {$y_clamp_n + 4.0}]
gate Mclp 15.0
gate Mcln 34.2

# Take inp and inn from the pair's upper rails to the clamp sources
rect m2 -2.64 [expr {$y_pair + 6.05}] [expr {$pair_left - 0.9}] [expr {$y_pair + 6.45}]
riser -2.5 [expr {$y_clamp_p - 3.6}] [expr {$y_pair + 6.25}]
rect m2 -1.6 [expr {$y_pair + 6.75}] [expr {$pair_left + $pair_pitch - 0.2}] [expr {$y_pair + 7.15}]
riser -1.4 [expr {$y_pair + 6.95}] [expr {$y_clamp_n - 3.6}]

# Drop both clamp drains to vss
riser -20.0 1.0 [expr {$y_clamp_p + 4.0}]
riser -20.0 [expr {$y_clamp_p + 4.0}] [expr {$y_clamp_n + 4.0}]

# Tie the clamp wells to vdd through a riser on the column's far side
foreach y [list $geo(Mclp,tie) $geo(Mcln,tie)] {
    via1 -20.8 $y
    rect m2 [expr {$x_body - 0.2}] [expr {$y - 0.16}] -20.67 [expr {$y + 0.16}]
    via2 $x_body $y
}

# Place the clamp bias sink under Mclp, its gate on ibias
mos Mclsink nfet -17.0 5.8 8 8 2
tie_columns Mclsink 0
strap Mclsink 1 7.0 -6.1
gate Mclsink 11.0
stack -17.0 11.0 4
via1 -22.0 $geo(Mclsink,tie)

# Join clq from Mclsink up the column to both clamp gates
riser $x_clq 7.0 15.0
riser $x_clq 15.0 [expr {$y_clamp_n - 6.8}]
rect m2 $x_clq [expr {15.0 - 0.16}] [expr {$x_clamp + 0.13}] [expr {15.0 + 0.16}]
rect m2 $x_clq [expr {$y_clamp_n - 6.96}] [expr {$x_clamp + 0.13}] [expr {$y_clamp_n - 6.64}]

# Bring ibias from the Mbias drain along the bottom on metal 4
via1 $x_bias 11.0 4.0
stack $x_bias 11.0 4
rect m4 -17.2 12.0 [expr {$x_bias + 0.2}] 12.4

# Place Cclq, top plate on clq and bottom plate on vdd
capacitor Cclq $x_cclq $y_cclq 30
set y_cap_low [expr {$y_cclq - 14.6}]
set y_cap_high [expr {$y_cclq + 14.6}]
via3 $x_clq [expr {$y_clamp_n + 3.2}]
rect m3 [expr {$x_clq - 0.2}] [expr {$y_clamp_n - 6.8}] [expr {$x_clq + 0.2}] [expr {$y_clamp_n + 3.4}]
rect m4 [expr {$x_clq - 0.2}] [expr {$y_clamp_n + 3.0}] [expr {$x_cclq + 0.27}] [expr {$y_clamp_n + 3.4}]
rect m4 [expr {$x_cclq - 0.13}] [expr {$y_clamp_n + 3.0}] [expr {$x_cclq + 0.27}] $y_cap_low
rect m3 [expr {$x_body - 0.2}] $geo(Mclp,tie) [expr {$x_body + 0.2}] [expr {$y_cclq - 15.1}]
rect m3 [expr {$x_body - 0.2}] [expr {$y_cclq + 14.7}] [expr {$x_body + 0.2}] [expr {$y_vdd + 1.0}]
via2 $x_body [expr {$y_vdd + 1.0}]

# Place the clamp replica and the floor replica's source under the vdd rail
mos Mclrep pfet $x_cclq 85.0 10 0.3 1
mos Mflsrc pfet [expr {$x_cclq + 3.8}] 85.0 5 0.3 1
tie_columns Mclrep 0
tie_columns Mflsrc 0
foreach name {Mclrep Mflsrc} {
    via1 [expr {$geo($name,x) - 0.3}] $geo($name,tie)
    rect m2 [expr {$geo($name,x) - 0.43}] $geo($name,tie) [expr {$geo($name,x) - 0.17}] [expr {$y_vdd + 0.1}]
}
strap Mclrep 1 81.0 3.7
gate Mclrep 78.6
gate Mflsrc 81.0
rect m2 [expr {$x_cclq - 0.14}] 78.44 [expr {[col Mclrep 1] + 0.13}] 81.0

# Join the clamp replica to Cclq's top plate
via2 $x_cclq 79.25
via3 $x_cclq 79.85
rect m3 [expr {$x_cclq - 0.2}] 79.06 [expr {$x_cclq + 0.2}] 80.06
rect m4 [expr {$x_cclq - 0.2}] $y_cap_high [expr {$x_cclq + 0.2}] 80.06

# Take vfl from Mflsrc over to the floors
strap Mflsrc 1 86.5 12.7
riser 0.5 74.0 86.5

# Place the floor followers in the corner over the column, drains to vdd
mos Mflp nfet 8.0 66.0 10 0.3 8
mos Mfln nfet 15.0 64.5 10 0.3 8
strap Mflp 0 61.5
strap Mflp 1 69.8
strap Mfln 0 59.6
strap Mfln 1 68.6
gate Mflp 74.0
gate Mfln 74.0
riser [col Mflp 7] 69.8 [expr {$y_vdd + 1.0}]
riser [col Mfln 7] 68.6 [expr {$y_vdd + 1.0}]

# Place the floor replica Mflrep over Mflbase, both diodes
mos Mflrep nfet 2.5 66.0 10 0.3 1
mos Mflbase nfet 2.5 57.8 2.2 0.25 1
strap Mflrep 1 70.0
gate Mflrep 74.0 [col Mflrep 1]
rect m2 [expr {[col Mflrep 1] - 0.13}] 70.0 [expr {[col Mflrep 1] + 0.13}] 74.16
rect m2 0.5 73.84 [expr {[col Mfln 4] + 0.13}] 74.16
strap Mflrep 0 61.9
tie_columns Mflbase 0
strap Mflbase 1 58.2
gate Mflbase 58.2 [col Mflbase 1]
rect m2 [expr {[col Mflrep 0] - 0.13}] 58.04 [expr {[col Mflbase 1] + 0.13}] 58.36
rect m2 [expr {[col Mflrep 0] - 0.13}] 58.2 [expr {[col Mflrep 0] + 0.13}] 61.9

# Tie Mflbase's source to the vss rail by metal
via1 3.0 $geo(Mflbase,tie)
rect m2 2.86 [expr {$geo(Mflbase,tie) - 0.7}] 3.14 [expr {$geo(Mflbase,tie) + 0.16}]
riser 3.0 1.0 [expr {$geo(Mflbase,tie) - 0.5}]

# Extend outp on metal 4 and outn up to metal 4 to the floor sources
rect m4 7.5 [expr {$y_load + 3.5}] [expr {$x_centre - 2.4}] [expr {$y_load + 4.1}]
stack [col Mflp 4] 61.5 4
via3 [expr {$x_centre + 10.0}] [expr {$y_load + 1.7}]
rect m4 [col Mfln 4] [expr {$y_load + 1.45}] [expr {$x_centre + 10.2}] [expr {$y_load + 1.95}]
stack [col Mfln 4] 59.6 4

# Label the ports on metal
port_label vdd m2 [expr {$x_centre - 8.0}] $y_vdd [expr {$x_centre - 6.0}] [expr {$y_vdd + 2.0}]
port_label vss m2 1.0 0.0 3.0 2.0
port_label inp m2 [expr {$pair_left - 1.0}] [expr {$y_pair + 6.05}] [expr {$pair_left - 0.4}] [expr {$y_pair + 6.45}]
port_label inn m2 [expr {$pair_right + 0.4}] [expr {$y_pair + 6.75}] [expr {$pair_right + 1.0}] [expr {$y_pair + 7.15}]
port_label outp m4 [expr {$x_centre + 1.0}] [expr {$y_load + 3.5}] [expr {$x_centre + 2.0}] [expr {$y_load + 4.1}]
port_label outn m3 [expr {$x_centre + 10.5}] [expr {$y_load + 1.2}] [expr {$x_centre + 11.5}] [expr {$y_load + 2.2}]
port_label ibias m1 85.0 [expr {$y_bias + 4.005}] 86.0 [expr {$y_bias + 4.235}]

# Write the GDS
select top cell
puts "writing build/layout/tia_core.gds"
file mkdir build/layout
gds write build/layout/tia_core.gds

# Write the abstract, every metal under a pin or an obstruction
puts "writing build/lef/tia_core.lef"
file mkdir build/lef
lef write build/lef/tia_core.lef -hide
quit -noprompt

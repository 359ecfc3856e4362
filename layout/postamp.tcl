# Post-amplifier layout

source [file join [file dirname [info script]] draw.tcl]

load postamp -silent
units microns
snap internal
box values 0 0 0 0

# Collect a point on a channel track, drawn once all its points are known
proc reach {net x} {
    global track_points
    lappend track_points($net) $x
}

# Ccal array, 8 columns of 5 MIM units, ABBA ABBA by column
# Each column's bottom plates are one metal 3 piece and its top plates are joined on
# metal 4. The p columns reach fin_p (metal 4) above and bot_p (metal 3) below; the
# n columns cross them on metal 5 to fin_n and on metal 2 to bot_n.
puts "drawing the Ccal array"
set sides {p n n p p n n p}
set y_bot_n -17.1
set y_bot_p -14.85
set y_fin_p 131.55
set y_fin_n 134.1
proc unit_x {c} {
    return [expr {16.0 + 30.5 * $c}]
}
proc unit_y {r} {
    return [expr {1.4 + 28.6 * $r}]
}
set y_low [expr {[unit_y 0] - 13.7}]
set y_high [expr {[unit_y 4] + 13.0}]
for {set c 0} {$c < 8} {incr c} {
    set x [unit_x $c]
    set side [lindex $sides $c]
    for {set r 0} {$r < 5} {incr r} {
        capacitor XCcal${side}_${c}_$r $x [unit_y $r] 27
    }
    for {set r 0} {$r < 4} {incr r} {
        rect m3 [expr {$x - 14.43}] [expr {[unit_y $r] + 13.7}] [expr {$x + 14.43}] [expr {[unit_y [expr {$r + 1}]] - 13.7}]
        rect m4 [expr {$x - 14.0}] [expr {[unit_y $r] + 13.0}] [expr {$x + 12.5}] [expr {[unit_y [expr {$r + 1}]] - 13.0}]
    }
    if {$side eq "p"} {
        rect m3 [expr {$x - 14.43}] [expr {$y_bot_p - 0.75}] [expr {$x + 14.43}] $y_low
        rect m4 [expr {$x - 14.0}] $y_high [expr {$x + 12.5}] [expr {$y_fin_p + 0.75}]
    } else {
        rect m3 [expr {$x - 14.43}] [expr {$y_low - 0.5}] [expr {$x + 14.43}] $y_low
        foreach offset {-10.0 -5.0 0.0 5.0 10.0} {
            via2 [expr {$x + $offset}] [expr {$y_low - 0.2}]
            rect m2 [expr {$x + $offset - 0.2}] [expr {$y_bot_n - 0.5}] [expr {$x + $offset + 0.2}] [expr {$y_low - 0.01}]
        }
        rect m4 [expr {$x - 14.0}] $y_high [expr {$x + 12.5}] [expr {$y_high + 1.4}]
        foreach offset {-6.0 0.0 6.0} {
            via4 [expr {$x + $offset}] [expr {$y_high + 0.7}]
        }
        rect m5 [expr {$x - 7.0}] [expr {$y_high - 0.1}] [expr {$x + 7.0}] [expr {$y_fin_n + 0.8}]
    }
}
set array_left [expr {[unit_x 0] - 14.43}]
set array_right [expr {[unit_x 7] + 14.43}]
rect m2 $array_left [expr {$y_bot_n - 0.5}] $array_right [expr {$y_bot_n + 0.5}]
rect m3 $array_left [expr {$y_bot_p - 0.75}] $array_right [expr {$y_bot_p + 0.75}]
rect m4 $array_left [expr {$y_fin_p - 0.75}] $array_right [expr {$y_fin_p + 0.75}]
rect m5 $array_left [expr {$y_fin_n - 0.8}] $array_right [expr {$y_fin_n + 0.8}]

# Cal switches under the array, beside the bottom-plate buses
set y_vss_low -26.23
set y_cal -19.0
foreach {name x} {Mcalp_0 115.0 Mcalp_1 117.05 Mcaln_0 127.0 Mcaln_1 129.05} {
    mos $name nfet $x [expr {$y_vss_low + 3.13}] 5 0.15 1
    tie_columns $name 0
    gate $name $y_cal
}
set y_switch_strap [expr {$y_vss_low + 5.13}]
strap Mcalp_0 1 $y_switch_strap
strap Mcalp_1 1 $y_switch_strap -2.05
via2 116.2 $y_switch_strap
rect m3 116.0 [expr {$y_switch_strap - 0.24}] 116.4 $y_bot_p
strap Mcaln_0 1 $y_switch_strap
strap Mcaln_1 1 $y_switch_strap -2.05
riser 128.2 $y_switch_strap $y_bot_n

# Tails, bias diode and pfet reference feed in one nfet row over the array
puts "drawing the amplifier rows"
set y_vss_a 138.4
set y_a [expr {$y_vss_a + 5.63}]
set y_tail_strap 147.5
set y_ibias 150.6
foreach {name x nf} {Mtail1a 14.0 6 Mtail1b 41.35 6 Mbias 60.12 2 Mpref 74.6 4 Mtail2a 127.69 20 Mtail2b 215.1 20} {
    mos $name nfet $x $y_a 10 4 $nf
    tie_columns $name 0
    gate $name $y_ibias
}
foreach name {Mtail1a Mtail1b Mtail2a} {
    strap $name 1 $y_tail_strap
}
strap Mtail2b 1 $y_tail_strap -3.0
strap Mbias 1 $y_tail_strap 1.3
riser 61.42 $y_tail_strap $y_ibias
strap Mpref 1 $y_tail_strap
rect m2 13.87 [expr {$y_ibias - 0.16}] 215.23 [expr {$y_ibias + 0.16}]

# Channel tracks over the signal row, a micron apart to keep their coupling low
# Each stage's output lies between unrelated tracks, so that no gate sees its
# own drain through a neighbouring track.
set tracks {fin_p 170.0 fin_n 171.0 src1p 172.0 src1n 173.0 mid_p 174.0 mid_n 175.0 src2p 176.0 src2n 177.0 outp 178.0 outn 179.0 pgate 180.0}

# Signal row, on one vss line: a pair cell's sources and drains are strapped at four
# heights, so that the a straps pass over the b cells and the b straps stay inside
set y_vss_b 152.2
proc pair {cells x_list w l nf straps} {
    global y_vss_b
    set y [expr {$y_vss_b + $w / 2.0 + 0.63}]
    foreach name $cells x $x_list {
        if {[string match *dummy* $name]} {
            mos $name nfet $x $y $w $l 2
            dummy $name
            continue
        }
        mos $name nfet $x $y $w $l $nf
    }
    lassign $straps a_source b_source a_drain b_drain
    set a [lsearch -all -inline -glob $cells *a_*]
    set b [lsearch -all -inline -glob $cells *b_*]
    set last [expr {$nf - ($nf % 2)}]
    set odd_last [expr {$nf % 2 ? $nf : $nf - 1}]
    foreach group [list $a $b] source_y [list $a_source $b_source] drain_y [list $a_drain $b_drain] {
        foreach name $group {
            strap $name 0 $source_y
            strap $name 1 $drain_y
        }
        set first [lindex $group 0]
        set final [lindex $group end]
        rect m2 [expr {[col $first 0] - 0.13}] [expr {$source_y - 0.16}] [expr {[col $final $last] + 0.13}] [expr {$source_y + 0.16}]
        rect m2 [expr {[col $first 1] - 0.13}] [expr {$drain_y - 0.16}] [expr {[col $final $odd_last] + 0.13}] [expr {$drain_y + 0.16}]
    }
}

# Stage 1: M1a and M1b ABBA between dummies, over Mtail1a and Mtail1b
pair {M1dummy_0 M1a_0 M1b_0 M1b_1 M1a_1 M1dummy_1} {1.81 9.66 21.67 33.68 45.69 53.54} 15 0.75 10 {153.6 154.4 165.8 166.6}
set riser_points {}
foreach {x y0 net} {6.66 147.5 src1p 36.68 147.5 src1n 24.67 166.6 mid_p 48.69 165.8 mid_n} {
    riser $x $y0 [dict get $tracks $net]
    reach $net $x
}
via2 6.66 153.6
via2 36.68 154.4
# A second source tap for each side, so that every unit's source lies within 3 um
# of a tap: each side's stage-1 current (60 uA) then meets the same strap resistance
foreach {x y0 net} {44.0 153.6 src1p 19.0 154.4 src1n} {
    riser $x $y0 [dict get $tracks $net]
    reach $net $x
}
foreach name {M1a_0 M1a_1} {
    gate $name [dict get $tracks fin_p]
    reach fin_p $geo($name,x)
}
foreach name {M1b_0 M1b_1} {
    gate $name [dict get $tracks fin_n]
    reach fin_n $geo($name,x)
}

# Stage 2: M2a and M2b ABBA between dummies, over Mtail2a and Mtail2b
pair {M2dummy_0 M2a_0 M2b_0 M2b_1 M2a_1 M2dummy_1} {158.685 163.06 168.62 174.18 179.74 184.115} 10 0.5 5 {153.6 154.4 160.8 161.6}
foreach {x y0 net} {162.06 147.5 src2p 175.0 147.5 src2n 171.4 161.6 outp 180.74 160.8 outn} {
    riser $x $y0 [dict get $tracks $net]
    reach $net $x
}
via2 162.06 153.6
via2 175.0 154.4
foreach name {M2a_0 M2a_1} {
    gate $name [dict get $tracks mid_p]
    reach mid_p $geo($name,x)
}
foreach name {M2b_0 M2b_1} {
    gate $name [dict get $tracks mid_n]
    reach mid_n $geo($name,x)
}

# MOS capacitors on mid and out, gate on the node and everything else on vss
foreach {name x l net} {Coutp 190.0 1.0 outp Coutn 196.4 1.0 outn} {
    mos $name nfet $x [expr {$y_vss_b + 5.63}] 10 $l 1
    tie_columns $name 0
    tie_columns $name 1
    gate $name [dict get $tracks $net]
    reach $net $x
}

# pfet row: Mpdiode over Mpref, Mpsrca and Mpsrcb ABBA over stage 2
set y_vdd_c 198.295
mos Mpdiode pfet 74.6 [expr {$y_vdd_c - 4.655}] 8 4 4
tie_columns Mpdiode 0
strap Mpdiode 1 191.4
gate Mpdiode [dict get $tracks pgate] 72.1
riser 77.6 [dict get $tracks pgate] 191.4
riser 76.0 $y_tail_strap [dict get $tracks pgate]
foreach x {72.1 76.0 77.6} {
    reach pgate $x
}
set psrc {Mpsrca_0 111.07 Mpsrcb_0 151.29 Mpsrcb_1 191.51 Mpsrca_1 231.73}
foreach {name x} $psrc {
    mos $name pfet $x [expr {$y_vdd_c - 8.655}] 16 4 9
    tie_columns $name 0
    strap $name 1 [expr {[string match *a_* $name] ? 183.4 : 184.4}]
    gate $name [dict get $tracks pgate] [expr {$x - 8.0}]
    reach pgate [expr {$x - 8.0}]
}
rect m2 [expr {[col Mpsrca_0 1] - 0.13}] 183.24 [expr {[col Mpsrca_1 9] + 0.13}] 183.56
rect m2 [expr {[col Mpsrcb_0 1] - 0.13}] 184.24 [expr {[col Mpsrcb_1 9] + 0.13}] 184.56
riser 222.0 [dict get $tracks outp] 183.4
riser 208.0 [dict get $tracks outn] 184.4
reach outp 222.0
reach outn 208.0
rect m1 61.0 [expr {$y_vdd_c - 0.115}] 253.0 [expr {$y_vdd_c + 0.6}]

# Resistors over the pfets, each stage's set mirrored about its Rdeg and placed
# over its own stage
# name, x, width, length, net at the bottom, net at the top
puts "drawing the resistors"
set y_res 200.9
set y_vdd_top 259.4
set y_vss_top 261.4
set resistors {
    Rsp 2.0 1.41 20.92 fin_p inp
    Rsn 5.6 1.41 20.92 fin_n inn
    Rt1a 9.2 1.41 17.0 src1p vss
    RL1a 12.8 1.41 25.04 mid_n vdd
    Rdeg1 16.4 1.41 8.47 src1p src1n
    RL1b 20.0 1.41 25.04 mid_p vdd
    Rt1b 23.6 1.41 17.0 src1n vss
    RLlowp 187.0 1.41 47.6 outp vss
    RLhighp 190.6 0.69 51.44 outp vdd
    Rdeg2 194.2 1.41 9.53 src2p src2n
    RLhighn 197.8 0.69 51.44 outn vdd
    RLlown 201.4 1.41 47.6 outn vss
}
foreach {name x w l bottom top} $resistors {
    resistor $name $x $y_res $w $l
    set low [expr {$y_res + 1.73}]
    set high [expr {$y_res + $l + 3.73}]
    landing $x $low
    riser $x [dict get $tracks $bottom] $low
    reach $bottom $x
    via1 [expr {$x - 0.35}] $high
    rect m2 [expr {$x - 0.48}] [expr {$high - 0.16}] [expr {$x + 0.14}] [expr {$high + 0.16}]
    switch -- $top {
        vdd {riser $x $high $y_vdd_top}
        vss {riser $x $high $y_vss_top}
        inp - inn {port_label $top m2 [expr {$x - 0.48}] [expr {$high - 0.16}] [expr {$x + 0.14}] [expr {$high + 0.16}]}
        default {
            rect m2 $x [expr {$high - 0.16}] [expr {$x + 1.94}] [expr {$high + 0.16}]
            riser [expr {$x + 1.8}] [dict get $tracks $top] $high
            reach $top [expr {$x + 1.8}]
        }
    }
}

# Stage 1's DC currents cross the channel on metal 4 rather than along the
# 0.32 um tracks (0.39 Ohm per um): RL1a's 0.1 mA to the mid_n drains 36 um away
# would drop 1.3 mV there against 0.2 mV on mid_p, and Rt1b's 64 uA from src1n 13
# um away 0.3 mV, an offset of about 4 mV at the output. Each 1 um metal 4 line
# joins the resistor's riser to the drain's or source's riser above the tracks.
foreach {net x_res x_dev y} {src1n 23.6 36.68 188.0} {
    rect m3 [expr {$x_dev - 0.2}] [dict get $tracks $net] [expr {$x_dev + 0.2}] [expr {$y + 0.21}]
    via3 $x_dev $y
    via3 $x_res $y
    rect m4 [expr {min($x_res, $x_dev) - 0.2}] [expr {$y - 0.5}] [expr {max($x_res, $x_dev) + 0.2}] [expr {$y + 0.5}]
}

# Take fin_p (metal 4) and fin_n (metal 5) from the array up to their tracks
rect m4 56.0 $y_fin_p 57.0 169.71
via3 56.5 169.5
rect m3 56.3 169.26 56.7 170.24
via2 56.5 [dict get $tracks fin_p]
reach fin_p 56.5
rect m5 58.7 $y_fin_n 60.3 169.3
via4 59.5 168.5
rect m4 59.3 168.5 59.7 169.91
via3 59.5 169.7
rect m3 59.3 169.44 59.7 [expr {[dict get $tracks fin_n] + 0.24}]
via2 59.5 [dict get $tracks fin_n]
reach fin_n 59.5

# Rs bypass: a pfet a side in the free space right of the stage-1 resistors, each in a
# well of its own tied to its input column, and the inverter that drives their gates.
# Each device's left column takes its input from the top of its Rs on metal 4, and its
# right column drops on metal 3 to its fin track.
puts "drawing the Rs bypass"
set y_bypass 212.0
set y_bypass_gate 217.5
set y_bypass_n 200.5
set y_bypass_in [expr {$y_bypass - 0.7}]
set y_bypass_fin [expr {$y_bypass + 0.4}]
foreach {name x rs y_input fin} {Mbypp 36.0 Rsp 233.0 fin_p Mbypn 45.0 Rsn 235.0 fin_n} {
    mos $name pfet $x $y_bypass 20 0.15 1
    gate $name $y_bypass_n
    tie_columns $name 0
    strap $name 0 $y_bypass_in -2.2
    set x_down [expr {$x - 2.6}]
    set at [lsearch -exact $resistors $rs]
    set x_input [lindex $resistors [expr {$at + 1}]]
    set high [expr {$y_res + [lindex $resistors [expr {$at + 3}]] + 3.73}]
    riser $x_input $high $y_input
    via3 $x_input $y_input
    rect m4 [expr {$x_input - 0.2}] [expr {$y_input - 0.21}] [expr {$x_down + 0.2}] [expr {$y_input + 0.21}]
    via3 $x_down $y_input
    riser $x_down $y_bypass_in $y_input
    strap $name 1 $y_bypass_fin 2.2
    riser [expr {$x + 2.2}] [dict get $tracks $fin] $y_bypass_fin
    reach $fin [expr {$x + 2.2}]
}

# Invert bypass beside them, pfet over nfet on one gate line
set x_inverter 52.0
mos Mbinvp pfet $x_inverter 221.0 2 0.15 1
mos Mbinvn nfet $x_inverter 208.0 1 0.15 1
tie_columns Mbinvp 0
tie_columns Mbinvn 0
gate Mbinvp $y_bypass_gate
gate Mbinvn $y_bypass_gate
rect m2 35.87 [expr {$y_bypass_gate - 0.16}] [expr {$x_inverter + 0.13}] [expr {$y_bypass_gate + 0.16}]
strap Mbinvp 1 221.5 1.0
strap Mbinvn 1 207.9 1.0
set x_bypass_n [expr {[col Mbinvp 1] + 1.0}]
riser $x_bypass_n $y_bypass_n 207.9
riser $x_bypass_n 207.9 221.5
rect m2 35.87 [expr {$y_bypass_n - 0.16}] [expr {$x_bypass_n + 0.14}] [expr {$y_bypass_n + 0.16}]

# Tie the inverter to the rails above the resistors
via1 [expr {$x_inverter - 0.3}] $geo(Mbinvp,tie)
rect m2 [expr {$x_inverter - 1.6}] [expr {$geo(Mbinvp,tie) - 0.16}] [expr {$x_inverter - 0.17}] [expr {$geo(Mbinvp,tie) + 0.16}]
riser [expr {$x_inverter - 1.5}] $geo(Mbinvp,tie) $y_vdd_top
via1 [expr {$x_inverter - 0.3}] $geo(Mbinvn,tie)
rect m2 [expr {$x_inverter - 2.6}] [expr {$geo(Mbinvn,tie) - 0.16}] [expr {$x_inverter - 0.17}] [expr {$geo(Mbinvn,tie) + 0.16}]
rect m3 [expr {$x_inverter - 2.7}] [expr {$geo(Mbinvn,tie) - 0.24}] [expr {$x_inverter - 2.3}] [expr {$y_vss_top + 0.24}]
via2 [expr {$x_inverter - 2.5}] $geo(Mbinvn,tie)
via2 [expr {$x_inverter - 2.5}] $y_vss_top

# Vote filters at the right edge, each switch beside its plate
puts "drawing the vote filters"
set x_cal 296.0
set x_vss_vote 299.15
foreach {cap switch yc top x_riser} {Cmcalp Mmcalp 145.0 mid_p 260.4 Cmcaln Mmcaln 168.0 mid_n 261.2 Cocalp Mocalp 191.0 outp 262.0 Cocaln Mocaln 214.0 outn 262.8} {
    capacitor $cap 277.0 $yc 20
    rect m4 [expr {$x_riser - 0.3}] [expr {$yc - 0.5}] 267.0 [expr {$yc + 0.5}]
    via3 $x_riser $yc
    rect m3 [expr {$x_riser - 0.2}] [expr {min($yc, [dict get $tracks $top]) - 0.24}] [expr {$x_riser + 0.2}] [expr {max($yc, [dict get $tracks $top]) + 0.24}]
    via2 $x_riser [dict get $tracks $top]
    reach $top $x_riser

    set ys [expr {$yc - 3.0}]
    mos $switch nfet 293.0 $ys 2 0.15 1
    tie_columns $switch 0
    strap $switch 1 [expr {$ys - 0.2}] -2.0
    via2 291.5 [expr {$ys - 0.2}]
    rect m3 287.5 [expr {$ys - 0.44}] 291.7 [expr {$ys + 0.04}]
    gate $switch [expr {$ys + 2.2}]
    rect m2 292.87 [expr {$ys + 2.04}] [expr {$x_cal + 0.14}] [expr {$ys + 2.36}]
    via2 $x_cal [expr {$ys + 2.2}]
    rect m1 293.0 [expr {$ys - 1.745}] [expr {$x_vss_vote + 0.15}] [expr {$ys - 1.515}]
}
rect m3 [expr {$x_cal - 0.2}] [expr {$y_cal - 0.24}] [expr {$x_cal + 0.2}] 213.44
via2 $x_cal $y_cal
rect m2 114.87 [expr {$y_cal - 0.16}] [expr {$x_cal + 0.14}] [expr {$y_cal + 0.16}]

# Draw each channel track between its outermost points
foreach {net y} $tracks {
    set xs [lsort -real $track_points($net)]
    rect m2 [expr {[lindex $xs 0] - 0.14}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.14}] [expr {$y + 0.16}]
}

# Supply rails: vss lines under each nfet row, joined at the right edge; vdd over
# the pfets, joined to the resistors' vdd rail
puts "drawing the rails"
set x_vss 259.15
foreach y [list $y_vss_low $y_vss_a $y_vss_b] {
    rect m1 0.0 [expr {$y - 0.115}] 300.0 [expr {$y + 0.115}]
}
rect m1 0.0 [expr {$y_vss_low - 0.97}] 300.0 $y_vss_low
rect m1 [expr {$x_vss - 0.15}] [expr {$y_vss_low - 0.97}] [expr {$x_vss + 0.15}] [expr {$y_vss_top + 0.2}]
rect m1 [expr {$x_vss_vote - 0.15}] $y_vss_a [expr {$x_vss_vote + 0.15}] 212.0
via1 $x_vss $y_vss_top
rect m2 0.0 [expr {$y_vdd_top - 0.3}] 203.0 [expr {$y_vdd_top + 0.3}]
via1 62.0 $y_vdd_c
rect m2 61.6 [expr {$y_vdd_c - 0.16}] 62.4 [expr {$y_vdd_top + 0.3}]

# The vss trunk: 12 um of metal 3 right of the Ccal array, from the lowest vss line
# to the top rail, where the port sits. Every ground current meets it through a
# strap of its own, so no tail's source sits on another's return current.
set trunk_left 245.5
set trunk_right 257.5
rect m3 $trunk_left [expr {$y_vss_low - 0.97}] $trunk_right [expr {$y_vss_top + 2.4}]
rect m1 $trunk_left [expr {$y_vss_low - 0.97}] $trunk_right [expr {$y_vss_low + 0.115}]
via1_area [expr {$trunk_left + 0.2}] [expr {$y_vss_low - 0.8}] [expr {$trunk_right - 0.2}] [expr {$y_vss_low - 0.1}]
via2_area [expr {$trunk_left + 0.2}] [expr {$y_vss_low - 0.75}] [expr {$trunk_right - 0.2}] [expr {$y_vss_low - 0.15}]

# Tail row: the vss line under the rings of Mtail1a, Mtail1b, Mbias, Mpref, Mtail2a
# and Mtail2b (0.29 mA) gets metal 1 down to 137.5, a via1 row along its length
# (about 800 cuts), metal 2, a via2 row (about 640 cuts) and a 3.3 um metal 3 strap
# into the trunk: 0.2 mV between the two halves of stage 2, 87 um apart.
rect m1 0.0 [expr {$y_vss_a - 0.9}] $trunk_right [expr {$y_vss_a + 0.115}]
rect m2 0.3 [expr {$y_vss_a - 1.8}] $trunk_right [expr {$y_vss_a - 0.3}]
via1_area 0.5 [expr {$y_vss_a - 0.65}] [expr {$trunk_right - 0.2}] [expr {$y_vss_a - 0.39}]
via2_area 0.5 [expr {$y_vss_a - 1.65}] [expr {$trunk_right - 0.2}] [expr {$y_vss_a - 1.37}]
rect m3 0.3 [expr {$y_vss_a - 4.6}] $trunk_right [expr {$y_vss_a - 1.3}]

# Top vss rail: 2.4 um of metal 2 under 2.4 um of metal 3, joined by a via2 row,
# for the 0.3 mA of Rt1a, Rt1b, RLlowp and RLlown
rect m2 0.0 [expr {$y_vss_top - 0.3}] $trunk_right [expr {$y_vss_top + 2.1}]
rect m3 0.0 [expr {$y_vss_top - 0.3}] $trunk_right [expr {$y_vss_top + 2.1}]
via2_area 0.3 [expr {$y_vss_top + 1.2}] [expr {$trunk_right - 0.2}] [expr {$y_vss_top + 1.9}]

# vdd: the top rail widened to 4.1 um of metal 2 (11 mA) over the whole row, a
# metal 2 strip on the pfet rings' vdd line with a via1 row (about 600 cuts), and
# five metal 3 feeds between them on via2 rows, so that Mpdiode and the four
# Mpsrc cells (0.23 mA) take their sources from one low-resistance line
rect m2 0.0 [expr {$y_vdd_top - 3.8}] $trunk_right [expr {$y_vdd_top + 0.3}]
rect m2 61.0 [expr {$y_vdd_c - 0.1}] 253.0 [expr {$y_vdd_c + 0.6}]
via1_area 61.3 [expr {$y_vdd_c + 0.12}] 252.7 [expr {$y_vdd_c + 0.38}]
foreach x {90.0 130.0 170.0 215.0 238.0} {
    rect m3 [expr {$x - 1.0}] [expr {$y_vdd_c - 0.1}] [expr {$x + 1.0}] [expr {$y_vdd_top + 0.3}]
    via2_area [expr {$x - 0.94}] [expr {$y_vdd_c + 0.11}] [expr {$x + 0.94}] [expr {$y_vdd_c + 0.39}]
    via2_area [expr {$x - 0.94}] [expr {$y_vdd_top - 3.3}] [expr {$x + 0.94}] [expr {$y_vdd_top - 0.2}]
}

# Name the inner nodes that benches probe; these labels make no ports
foreach net {fin_p fin_n} {
    set y [dict get $tracks $net]
    box values 30.0um [expr {$y - 0.16}]um 31.0um [expr {$y + 0.16}]um
    label $net c m2
}

# Label the remaining ports on metal
port_label vdd m2 1.0 [expr {$y_vdd_top - 0.3}] 3.0 [expr {$y_vdd_top + 0.3}]
port_label vss m3 $trunk_left [expr {$y_vss_top + 0.5}] $trunk_right [expr {$y_vss_top + 2.1}]
port_label cal m2 200.0 [expr {$y_cal - 0.16}] 201.0 [expr {$y_cal + 0.16}]
port_label bypass m2 40.0 [expr {$y_bypass_gate - 0.16}] 41.0 [expr {$y_bypass_gate + 0.16}]
port_label ibias m2 100.0 [expr {$y_ibias - 0.16}] 101.0 [expr {$y_ibias + 0.16}]
foreach net {mid_p mid_n outp outn} {
    set y [dict get $tracks $net]
    port_label $net m2 200.0 [expr {$y - 0.16}] 201.0 [expr {$y + 0.16}]
}

# Write the GDS and the abstract
select top cell
puts "writing build/layout/postamp.gds"
file mkdir build/layout
gds write build/layout/postamp.gds
puts "writing build/lef/postamp.lef"
file mkdir build/lef
lef write build/lef/postamp.lef -hide
quit -noprompt

# Six-bit current DAC layout

source [file join [file dirname [info script]] draw.tcl]

load idac6 -silent
units microns
snap internal
box values 0 0 0 0

# Unit array, bottom row first, one character a unit
# r: reference diode, 0 to 5: bit sinks, h: half unit, q: quarter unit, d: spare
# unit, off. Every net but the odd ones (0, h, q, d) sits in point-symmetric pairs
# about the array's centre. h and q are stacks of units in series in one column.
set floorplan {
    r5r4rr5r3rr5r4r5
    rr5r3r5rr4r5rr2r
    4r5rr1r5r4rr5r3r
    r4r5r2rdqr5r4rr5
    5rr3r50hqdrr4r5r
    r5r4rrdhqd5r3rr5
    5rr4r5rdqr2r5r4r
    r3r5rr4r5r1rr5r4
    r2rr5r4rr5r3r5rr
    5r4r5rr3r5rr4r5r
}
set rows [llength $floorplan]
set columns [string length [lindex $floorplan 0]]

# Cell pitch, and the metal 3 line of each net over every column
proc unit_x {c} {
    return [expr {5.2 + ($c + 1) * 9.9}]
}
proc unit_y {r} {
    return [expr {4.0 + ($r + 1) * 3.73}]
}
set lines {tail5 0 tail4 1 tail3 2 tail2 3 tail1 4 tail0 5 ibias 6 tailh 7 tailq 7 midh 8 stackq1 8 stackq2 7 stackq3 8}
proc line_x {c net} {
    global lines
    return [expr {[unit_x $c] - 3.2 + 0.8 * [dict get $lines $net]}]
}
set bus_order {tail5 tail4 tail3 tail2 tail1 tail0 tailh tailq ibias}
proc bus_y {net} {
    global bus_order
    return [expr {47.6 + 0.6 * [lsearch $bus_order $net]}]
}

# Join a unit's drain (column 1) or source (column 0) to a net's line in its column
proc attach {name c net column} {
    global geo points
    set y [expr {$column == 1 ? $geo($name,y) - 0.2 : $geo($name,y) + 0.4}]
    set x_line [line_x $c $net]
    set x_column [col $name $column]
    via1 $x_column $y
    rect m2 [expr {min($x_line, $x_column) - 0.13}] [expr {$y - 0.16}] [expr {max($x_line, $x_column) + 0.13}] [expr {$y + 0.16}]
    via2 $x_line $y
    lappend points($c,$net) $y
}

# Place the array with a ring of dummies, all units w = 2 um, l = 8 um
puts "drawing the unit array"
set tails {0 tail0 1 tail1 2 tail2 3 tail3 4 tail4 5 tail5}
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set name U_${r}_$c
        mos $name nfet [unit_x $c] [unit_y $r] 2 8 1
        if {$r < 0 || $r == $rows || $c < 0 || $c == $columns} {
            dummy $name
            continue
        }
        set kind [string index [lindex $floorplan $r] $c]
        switch -- $kind {
            r {
                tie_columns $name 0
                attach $name $c ibias 1
            }
            d {
                tie_columns $name 0
                tie_columns $name 1
            }
            h {
                # the lower unit of the stack sits on vss
                if {[string index [lindex $floorplan [expr {$r - 1}]] $c] ne "h"} {
                    tie_columns $name 0
                    attach $name $c midh 1
                } else {
                    attach $name $c midh 0
                    attach $name $c tailh 1
                }
            }
            q {
                set depth 0
                while {[string index [lindex $floorplan [expr {$r - $depth - 1}]] $c] eq "q"} {
                    incr depth
                }
                set nodes {stackq3 stackq2 stackq1 tailq}
                if {$depth == 0} {
                    tie_columns $name 0
                } else {
                    attach $name $c [lindex $nodes [expr {$depth - 1}]] 0
                }
                attach $name $c [lindex $nodes $depth] 1
            }
            default {
                tie_columns $name 0
                attach $name $c [dict get $tails $kind] 1
            }
        }
    }
}

# Join every row's gates on one metal 1 line and drop it onto an ibias line
# The dummies at the ends keep their own gates on vss.
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {[unit_y $r] + 1.12}]
    rect m1 [expr {[unit_x 0] - 3.98}] [expr {$y - 0.115}] [expr {[unit_x [expr {$columns - 1}]] + 3.98}] [expr {$y + 0.115}]
    set c [string first r [lindex $floorplan $r]]
    set x [line_x $c ibias]
    via1 [expr {$x - 0.5}] $y
    rect m2 [expr {$x - 0.63}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    via2 $x $y
    lappend points($c,ibias) $y
}

# Join the body bars of each row into vss lines
set x_right [expr {[unit_x $columns] + 5.2}]
for {set r -1} {$r <= $rows} {incr r} {
    set y [expr {[unit_y $r] - 1.63}]
    rect m1 0.0 [expr {$y - 0.115}] $x_right [expr {$y + 0.115}]
}

# Run each net's lines up to its bus, and the stack nodes between their units
foreach key [array names points] {
    lassign [split $key ,] c net
    set ys [lsort -real $points($key)]
    set x [line_x $c $net]
    if {[lsearch $bus_order $net] >= 0} {
        set top [bus_y $net]
        via2 $x $top
        lappend bus_reach($net) $x
    } else {
        set top [lindex $ys end]
    }
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.24}] [expr {$x + 0.2}] [expr {$top + 0.24}]
}

# Steering switches and bit drivers, one group a bit over every other column
# Within a group the switches' sources (tail) and drains (out) are strapped at two
# heights, so that the tail strap of the second switch can pass the first.
puts "drawing the switches"
set y_vss_switch 53.6
set y_tail_strap 54.3
set y_drain_strap 54.85
set y_b_n 57.6
set y_b_p 58.2
set y_b 58.8
set y_outp 59.6
set y_outn 60.2
set y_vdd 63.675
set y_pfet_strap 62.78
proc switch_y {w} {
    global y_vss_switch
    return [expr {$y_vss_switch + $w / 2.0 + 0.63}]
}
set groups {0 b0 tail0 1 1 b1 tail1 1 2 b2 tail2 1 3 b3 tail3 1 4 b4 tail4 2 5 b5 tail5 2 h half tailh 1 q quarter tailq 1}
set k 0
foreach {suffix bit tail w} $groups {
    set x [expr {[unit_x [expr {2 * $k}]] + 5.77}]
    mos Mswp$suffix nfet $x [switch_y $w] $w 0.15 1
    mos Mswn$suffix nfet [expr {$x + 2.05}] [switch_y $w] $w 0.15 1
    mos Minvn_$bit nfet [expr {$x + 4.1}] [switch_y 0.42] 0.42 0.15 1
    mos Mbufn_$bit nfet [expr {$x + 6.15}] [switch_y 0.42] 0.42 0.15 1
    mos Minvp_$bit pfet [expr {$x + 4.1}] [expr {$y_vdd - 1.075}] 0.84 0.15 1
    mos Mbufp_$bit pfet [expr {$x + 6.15}] [expr {$y_vdd - 1.075}] 0.84 0.15 1

    # tail down to its bus
    strap Mswp$suffix 0 $y_tail_strap -0.6
    strap Mswn$suffix 0 $y_tail_strap [expr {-2.65}]
    riser [expr {$x - 0.82}] [bus_y $tail] $y_tail_strap
    lappend bus_reach($tail) [expr {$x - 0.82}]

    # drains up to outp and outn
    strap Mswp$suffix 1 $y_drain_strap 0.6
    riser [expr {$x + 0.82}] $y_drain_strap $y_outp
    strap Mswn$suffix 1 $y_drain_strap 0.6
    riser [expr {$x + 2.87}] $y_drain_strap $y_outn

    # inverter then buffer, each drain pair on one riser
    foreach name [list Minvn_$bit Mbufn_$bit] {
        tie_columns $name 0
        strap $name 1 $y_tail_strap 0.6
    }
    foreach name [list Minvp_$bit Mbufp_$bit] {
        tie_columns $name 0
        strap $name 1 $y_pfet_strap 0.6
    }
    riser [expr {$x + 4.92}] $y_tail_strap $y_pfet_strap
    via2 [expr {$x + 4.92}] $y_b_n
    riser [expr {$x + 6.97}] $y_tail_strap $y_pfet_strap
    via2 [expr {$x + 6.97}] $y_b_p

    # gates: the switches from the drivers, the drivers from the pin
    gate Mswp$suffix $y_b_p
    gate Mswn$suffix $y_b_n
    gate Minvn_$bit $y_b
    gate Minvp_$bit $y_b
    gate Mbufn_$bit $y_b_n
    gate Mbufp_$bit $y_b_n
    rect m2 [expr {$x + 1.92}] [expr {$y_b_n - 0.16}] [expr {$x + 6.28}] [expr {$y_b_n + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y_b_p - 0.16}] [expr {$x + 7.11}] [expr {$y_b_p + 0.16}]
    rect m2 [expr {$x + 3.5}] [expr {$y_b - 0.16}] [expr {$x + 4.6}] [expr {$y_b + 0.16}]
    port_label $bit m2 [expr {$x + 3.5}] [expr {$y_b - 0.16}] [expr {$x + 3.8}] [expr {$y_b + 0.16}]
    lappend switch_x $x
    incr k
}

# Buses between the array and the switches, and the output tracks
foreach net $bus_order {
    set xs [lsort -real $bus_reach($net)]
    rect m2 [expr {[lindex $xs 0] - 0.14}] [expr {[bus_y $net] - 0.16}] [expr {[lindex $xs end] + 0.14}] [expr {[bus_y $net] + 0.16}]
}
set first [lindex $switch_x 0]
set last [lindex $switch_x end]
rect m2 [expr {$first + 0.68}] [expr {$y_outp - 0.16}] [expr {$last + 0.96}] [expr {$y_outp + 0.16}]
rect m2 [expr {$first + 2.73}] [expr {$y_outn - 0.16}] [expr {$last + 3.01}] [expr {$y_outn + 0.16}]

# Supply rails: the switch row's vss line joins the array's at the left edge
puts "drawing the rails"
rect m1 0.0 [expr {$y_vss_switch - 0.115}] $x_right [expr {$y_vss_switch + 0.115}]
rect m1 0.0 [expr {[unit_y -1] - 2.0}] 0.3 [expr {$y_vss_switch + 0.115}]
rect m1 0.0 [expr {[unit_y -1] - 2.0}] $x_right [expr {[unit_y -1] - 1.63}]
rect m1 [expr {$first - 1.0}] [expr {$y_vdd - 0.115}] [expr {$last + 7.2}] [expr {$y_vdd + 0.6}]

# Feed the drivers' rail (vdrv) from vdd through Rdrv, with Cdrv to vss
puts "drawing the drivers' supply filter"
set x_rdrv [expr {$x_right + 4.0}]
set x_cdrv [expr {$x_right + 19.0}]
set y_vss_low [expr {[unit_y -1] - 1.63}]
set y_rdrv 3.5
set rdrv_low [expr {$y_rdrv + 1.73}]
set rdrv_high [expr {$y_rdrv + 54.0 + 3.73}]
resistor Rdrv $x_rdrv $y_rdrv 0.69 54.0
mos Cdrv nfet $x_cdrv [expr {$y_vss_low + 5.63}] 10 20 1
tie_columns Cdrv 0
tie_columns Cdrv 1
rect m1 $x_right [expr {$y_vss_low - 0.115}] [expr {$x_cdrv + 10.0}] [expr {$y_vss_low + 0.115}]
rect m1 [expr {$last + 7.0}] [expr {$y_vdd - 0.115}] [expr {$x_cdrv - 9.0}] [expr {$y_vdd + 0.6}]

# Rdrv's top to the rail, Cdrv's gate up to the rail on metal 3
via1 [expr {$x_rdrv - 0.35}] $rdrv_high
via1 [expr {$x_rdrv - 0.35}] [expr {$y_vdd + 0.24}]
rect m2 [expr {$x_rdrv - 0.48}] [expr {$rdrv_high - 0.16}] [expr {$x_rdrv - 0.22}] [expr {$y_vdd + 0.4}]
set x_gate [expr {$x_cdrv - 9.4}]
gate Cdrv 15.0 $x_gate
landing [expr {$x_gate + 0.35}] 15.0
riser [expr {$x_gate + 0.35}] 15.0 [expr {$y_vdd + 0.24}]
landing [expr {$x_gate + 0.35}] [expr {$y_vdd + 0.24}]

# Label the remaining ports on metal
via1 [expr {$x_rdrv - 0.35}] $rdrv_low
rect m2 [expr {$x_rdrv - 0.48}] [expr {$rdrv_low - 0.16}] [expr {$x_rdrv + 0.14}] [expr {$rdrv_low + 0.16}]
port_label vdd m2 [expr {$x_rdrv - 0.48}] [expr {$rdrv_low - 0.16}] [expr {$x_rdrv + 0.14}] [expr {$rdrv_low + 0.16}]
port_label vss m1 1.0 [expr {[unit_y -1] - 2.0}] 3.0 [expr {[unit_y -1] - 1.7}]
port_label outp m2 [expr {$first + 1.0}] [expr {$y_outp - 0.16}] [expr {$first + 2.0}] [expr {$y_outp + 0.16}]
port_label outn m2 [expr {$first + 3.0}] [expr {$y_outn - 0.16}] [expr {$first + 4.0}] [expr {$y_outn + 0.16}]
set xs [lsort -real $bus_reach(ibias)]
port_label ibias m2 [lindex $xs 0] [expr {[bus_y ibias] - 0.16}] [expr {[lindex $xs 0] + 1.0}] [expr {[bus_y ibias] + 0.16}]

# Write the GDS and the abstract
select top cell
puts "writing build/layout/idac6.gds"
file mkdir build/layout
gds write build/layout/idac6.gds
puts "writing build/lef/idac6.lef"
file mkdir build/lef
lef write build/lef/idac6.lef -hide
quit -noprompt

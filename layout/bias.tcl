# Bias tree layout

source [file join [file dirname [info script]] draw.tcl]

load bias -silent
units microns
snap internal
box values 0 0 0 0

# Rows and tracks, bottom to top
set y_vss 2.37
set y_nfet 7.0
set y_nfet_drain 10.0
set y_iref 12.6
set y_pgate_low 13.4
set y_pfet_low 16.8
set y_vdd_low 19.455
set tracks {ib_tia 20.4 ib_post 21.0 ib_trim 21.6 ib_thr 22.2 ib_cmp 22.8 pgate 23.4}
set y_pgate_high 23.4
set y_pfet_high 26.8
set y_vdd_high 29.455
set x_right 101.0

# Place the nfet row: Mref and Msink interleaved ABBA ABBA, a dummy at each end
puts "drawing the reference row"
set nfets {Mdummy_n0 Mref_0 Msink_0 Msink_1 Mref_1 Mref_2 Msink_2 Msink_3 Mref_3 Mdummy_n1}
set i 0
foreach name $nfets {
    mos $name nfet [expr {6.2 + $i * 9.9}] $y_nfet 8 8 1
    incr i
}
dummy Mdummy_n0
dummy Mdummy_n1

# Bring every gate to iref and each drain to iref (the diode) or pgate
foreach name [lrange $nfets 1 end-1] {
    tie_columns $name 0
    gate $name $y_iref
    set x [expr {[col $name 1] - 0.6}]
    strap $name 1 $y_nfet_drain -0.6
    riser $x $y_nfet_drain [expr {[string match Mref* $name] ? $y_iref : $y_pgate_low}]
}
rect m2 [expr {$geo(Mref_0,x) - 0.13}] [expr {$y_iref - 0.16}] [expr {[col Mref_3 1] - 0.46}] [expr {$y_iref + 0.16}]
rect m2 6.0 [expr {$y_pgate_low - 0.16}] $x_right [expr {$y_pgate_low + 0.16}]

# Place the two pfet rows; each output has a cell on each row, mirrored about the centre
# Mpdiode sits in the middle of both rows. The rows hang from their vdd bars.
puts "drawing the mirror rows"
set low_row {Mdummy_p0 Mcmp_1 Mthr2_1 Mthr1_1 Mpdiode_1 Mtrim_1 Mpost_1 Mtia_1 Mdummy_p1}
set high_row {Mdummy_p2 Mtia_0 Mpost_0 Mtrim_0 Mpdiode_0 Mthr1_0 Mthr2_0 Mcmp_0 Mdummy_p3}
foreach row [list $low_row $high_row] y [list $y_pfet_low $y_pfet_high] {
    set j 0
    foreach name $row {
        mos $name pfet [expr {6.6 + $j * 10.77}] $y 4 2 4
        incr j
    }
    dummy [lindex $row 0]
    dummy [lindex $row end]
}

# Tie the sources up, gates down to their pgate track, drains to their output tracks
# The low row's drains rise past the vdd bar, the high row's fall past the gate track.
foreach row [list $low_row $high_row] gate_y [list $y_pgate_low $y_pgate_high] strap_y {18.3 25.6} offset {-0.6 0.6} {
    foreach name [lrange $row 1 end-1] {
        tie_columns $name 0
        gate $name $gate_y [expr {$geo($name,x) - 1.3}]
        strap $name 1 $strap_y
        set net [string map {Mpdiode pgate Mtia ib_tia Mpost ib_post Mtrim ib_trim Mthr1 ib_thr Mthr2 ib_thr Mcmp ib_cmp} [lindex [split $name _] 0]]
        riser [expr {$geo($name,x) + $offset}] $strap_y [dict get $tracks $net]
        lappend reach($net) [expr {$geo($name,x) + $offset}]
    }
}

# Run each output track between its cells, and pgate on to the right edge
foreach {net y} $tracks {
    set xs [lsort -real $reach($net)]
    set right [expr {$net eq "pgate" ? $x_right : [lindex $xs end] + 0.14}]
    set left [expr {$net eq "pgate" ? $geo(Mtia_0,x) - 1.5 : [lindex $xs 0] - 0.14}]
    rect m2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
}
riser [expr {$x_right - 0.3}] $y_pgate_low $y_pgate_high

# Supply rails: vss under the nfets, vdd bars over both pfet rows, joined at the left
puts "drawing the rails"
rect m1 0.0 1.4 $x_right [expr {$y_vss + 0.115}]
rect m1 0.0 [expr {$y_vdd_low - 0.115}] $x_right [expr {$y_vdd_low + 0.115}]
rect m1 0.0 [expr {$y_vdd_high - 0.115}] $x_right [expr {$y_vdd_high + 0.7}]
rect m1 0.0 [expr {$y_vdd_low - 0.115}] 0.3 [expr {$y_vdd_high + 0.115}]

# Label the ports on metal
port_label vdd m1 1.0 [expr {$y_vdd_high + 0.2}] 3.0 [expr {$y_vdd_high + 0.7}]
port_label vss m1 1.0 1.4 3.0 2.2
port_label iref m2 [expr {$geo(Mref_0,x) + 1.0}] [expr {$y_iref - 0.16}] [expr {$geo(Mref_0,x) + 2.0}] [expr {$y_iref + 0.16}]
foreach {net y} $tracks {
    if {$net eq "pgate"} continue
    set x [lindex [lsort -real $reach($net)] 0]
    port_label $net m2 [expr {$x + 1.0}] [expr {$y - 0.16}] [expr {$x + 2.0}] [expr {$y + 0.16}]
}

# Write the GDS and the abstract
select top cell
puts "writing build/layout/bias.gds"
file mkdir build/layout
gds write build/layout/bias.gds
puts "writing build/lef/bias.lef"
file mkdir build/lef
lef write build/lef/bias.lef -hide
quit -noprompt

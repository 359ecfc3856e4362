# Timing comparator layout

source [file join [file dirname [info script]] draw.tcl]

load comparator -silent
units microns
snap internal
box values 0 0 0 0

# Rows and tracks
# nfets in both rows hang from their body bars at y_vss_tail and y_vss_pair, so
# that one metal 1 rail ties every ring of a row to vss.
set y_vss_tail 2.37
set y_vss_pair 10.37
set y_tail 5.0
set y_tail_strap 4.3
set y_ibias 8.3
set y_source 11.4
set y_drain 14.3
set y_gate_a 16.3
set y_gate_b 16.9
set y_out_n 17.6
set y_out_p 18.2
set y_res 21.0
set y_vdd 60.0
set x_right 83.0

# Centre an nfet of width w on the pair row's body bar
proc pair_y {w} {
    global y_vss_pair
    return [expr {$y_vss_pair + $w / 2.0 + 0.63}]
}

# Place the bias diode and the four tails in one row
puts "drawing the tails"
mos Mbias nfet 2.0 $y_tail 4 1 1
set x_slice {12.0 29.1 46.2}
foreach name {Mtail1 Mtail2 Mtail3} x $x_slice {
    mos $name nfet $x $y_tail 4 1 12
}
set x_stage4 58.2
mos Mtail4 nfet $x_stage4 $y_tail 4 1 4

# Tie the tail sources to vss, strap the drains and bring the gates to ibias
foreach name {Mbias Mtail1 Mtail2 Mtail3 Mtail4} {
    tie_columns $name 0
    strap $name 1 $y_tail_strap
    gate $name $y_ibias [expr {$geo($name,x) - ($name eq "Mbias" ? 0 : 2.0)}]
}
rect m2 1.8 [expr {$y_ibias - 0.16}] [expr {$x_stage4 - 1.8}] [expr {$y_ibias + 0.16}]

# Join the Mbias drain to ibias, which makes it the diode
rect m2 [col Mbias 1] [expr {$y_tail_strap - 0.16}] 3.4 [expr {$y_tail_strap + 0.16}]
riser 3.25 $y_tail_strap $y_ibias

# Draw one gain stage above its tail: pair cells in the given order, loads above
# The a cells drain into out_n and the b cells into out_p. The gates of the a cells
# take the previous stage's out_p on y_gate_a, the b cells its out_n on y_gate_b.
proc stage {k x cells w l nf pitch} {
    global geo y_source y_drain y_gate_a y_gate_b y_out_n y_out_p y_tail_strap y_res y_vdd
    set y [pair_y $w]
    set count [llength $cells]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $cells $i]
        set cell_x [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        mos $name nfet $cell_x $y $w $l $nf
        lappend units $name
    }

    # Sources on one strap, fed from the tail below
    set first [col [lindex $units 0] 0]
    set last [col [lindex $units end] [expr {$nf - ($nf % 2)}]]
    foreach name $units {
        strap $name 0 $y_source
    }
    rect m2 [expr {$first - 0.13}] [expr {$y_source - 0.16}] [expr {$last + 0.13}] [expr {$y_source + 0.16}]
    riser $x $y_tail_strap $y_source

    # Drains up to the stage outputs, gates up to the input tracks
    set drain_y [expr {$w >= 4 ? $y_drain : $geo([lindex $units 0],diff_high) - 0.55}]
    foreach name $units {
        set side [string index [string trimleft [string range $name 2 end] 0123456789] 0]
        set column [col $name 1]
        set toward [expr {$column < $x ? 0.6 : -0.6}]
        strap $name 1 $drain_y $toward
        set track [expr {$side eq "a" ? $y_out_n : $y_out_p}]
        riser [expr {$column + $toward}] $drain_y $track
        gate $name [expr {$side eq "a" ? $y_gate_a : $y_gate_b}]
    }

    # Loads, bottoms on the outputs and tops to vdd
    set length [expr {$k == 3 ? 32.88 : 24.42}]
    foreach side {a b} offset {-5.5 5.5} track [list $y_out_n $y_out_p] {
        set name R${k}$side
        set res_x [expr {$x + $offset}]
        resistor $name $res_x $y_res 1.41 $length
        landing $res_x [expr {$y_res + 1.73}]
        riser $res_x $track [expr {$y_res + 1.73}]
        set top [expr {$y_res + $length + 3.73}]
        via1_area [expr {$res_x - 0.4}] [expr {$top - 0.8}] [expr {$res_x + 0.4}] [expr {$top + 0.8}]
        rect m2 [expr {$res_x - 0.4}] [expr {$top - 0.8}] [expr {$res_x + 0.4}] [expr {$y_vdd + 1.0}]
    }
}

# Join the previous stage's outputs to this stage's gate tracks at its left edge
# out_p goes to the a gates and out_n to the b gates, so each stage inverts.
proc crossover {x_previous x} {
    global y_gate_a y_gate_b y_out_n y_out_p
    set x_a [expr {$x - 7.6}]
    set x_b [expr {$x - 6.8}]
    rect m2 [expr {$x_previous - 5.7}] [expr {$y_out_n - 0.16}] [expr {$x_b + 0.14}] [expr {$y_out_n + 0.16}]
    rect m2 [expr {$x_previous - 3.7}] [expr {$y_out_p - 0.16}] [expr {$x_a + 0.14}] [expr {$y_out_p + 0.16}]
    riser $x_a $y_gate_a $y_out_p
    riser $x_b $y_gate_b $y_out_n
}

# Stretch a stage's gate tracks from its jogs across its cells
proc gate_tracks {x left right} {
    global y_gate_a y_gate_b
    rect m2 [expr {min($x - 7.6, $left) - 0.14}] [expr {$y_gate_a - 0.16}] [expr {$right + 0.13}] [expr {$y_gate_a + 0.16}]
    rect m2 [expr {min($x - 6.8, $left) - 0.14}] [expr {$y_gate_b - 0.16}] [expr {$right + 0.13}] [expr {$y_gate_b + 0.16}]
}

puts "drawing the gain stages"
set x1 [lindex $x_slice 0]
set x2 [lindex $x_slice 1]
set x3 [lindex $x_slice 2]
stage 1 $x1 {M1a_0 M1b_0 M1b_1 M1a_1} 4 0.3 2 2.79
stage 2 $x2 {M2a_0 M2b_0 M2b_1 M2a_1} 4 0.15 1 2.05
stage 3 $x3 {M3a M3b} 2 0.15 1 2.05

# Run each stage's outputs to its loads and on to the next stage
foreach x [list $x1 $x2 $x3] {
    rect m2 [expr {$x - 5.7}] [expr {$y_out_n - 0.16}] [expr {$x + 4.8}] [expr {$y_out_n + 0.16}]
    rect m2 [expr {$x - 4.8}] [expr {$y_out_p - 0.16}] [expr {$x + 5.7}] [expr {$y_out_p + 0.16}]
}
gate_tracks $x1 [expr {$x1 - 4.2}] [expr {$x1 + 4.2}]
gate_tracks $x2 [expr {$x2 - 3.1}] [expr {$x2 + 3.1}]
gate_tracks $x3 [expr {$x3 - 1.1}] [expr {$x3 + 1.1}]
crossover $x1 $x2
crossover $x2 $x3

# Differential to CMOS stage
puts "drawing the output stage"
set y4 [pair_y 4]
mos M4a nfet [expr {$x_stage4 - 1.025}] $y4 4 0.15 1
mos M4b nfet [expr {$x_stage4 + 1.025}] $y4 4 0.15 1
strap M4a 0 $y_source
strap M4b 0 $y_source
rect m2 [col M4a 0] [expr {$y_source - 0.16}] [col M4b 0] [expr {$y_source + 0.16}]
riser $x_stage4 $y_tail_strap $y_source
gate M4a $y_gate_a
gate M4b $y_gate_b
crossover $x3 [expr {$x_stage4 + 2.4}]
rect m2 [expr {$x_stage4 - 5.34}] [expr {$y_gate_a - 0.16}] [expr {$geo(M4a,x) + 0.13}] [expr {$y_gate_a + 0.16}]
rect m2 [expr {$x_stage4 - 4.54}] [expr {$y_gate_b - 0.16}] [expr {$geo(M4b,x) + 0.13}] [expr {$y_gate_b + 0.16}]

# Mn5a as the diode, Mn5b as the sink, and the inverter's nfet
mos Mn5a nfet 62.0 [pair_y 6] 6 1 1
mos Mn5b nfet 64.9 [pair_y 6] 6 1 1
mos Mninv nfet 67.4 [pair_y 1.5] 1.5 0.15 1
foreach name {Mn5a Mn5b Mninv} {
    tie_columns $name 0
}

# pfet row, its body bars on one vdd rail
set y_vdd_pfet 27.655
proc pfet_y {w} {
    global y_vdd_pfet
    return [expr {$y_vdd_pfet - $w / 2.0 - 0.655}]
}
set pfets {Mp5a_0 Mp5a_1 Mp5a_2 Mp5a_3 Mp4a_0 Mp4a_1 Mp4b_1 Mp4b_0 Mp5b_3 Mp5b_2 Mp5b_1 Mp5b_0}
set x 55.5
foreach name $pfets {
    mos $name pfet $x [pfet_y 4] 4 0.15 1
    tie_columns $name 0
    set x [expr {$x + 2.05}]
}
mos Mpinv pfet 80.1 [pfet_y 1.5] 1.5 0.15 1
tie_columns Mpinv 0
rect m1 54.4 [expr {$y_vdd_pfet - 0.115}] 81.2 [expr {$y_vdd_pfet + 0.115}]
# A via1 row along the pfet row's vdd line onto a metal 2 strip, so that the
# mirror's diodes and copies take their sources from one point
via1_area 54.6 [expr {$y_vdd_pfet - 0.13}] 81.0 [expr {$y_vdd_pfet + 0.13}]

# Output stage nets on their own tracks
set y_d4a 21.4
set y_d4b 20.8
set y_d5 20.2
set y_dcmos 19.6
set y_out 19.0
set y_pfet_drain 24.0

# d4a: M4a drain, Mp4a diodes and the Mp5a gates
strap M4a 1 $y_drain -0.6
riser [expr {[col M4a 1] - 0.6}] $y_drain $y_d4a
foreach name {Mp5a_0 Mp5a_1 Mp5a_2 Mp5a_3 Mp4a_0 Mp4a_1} {
    gate $name $y_d4a
}
strap Mp4a_0 1 $y_pfet_drain
strap Mp4a_1 1 $y_pfet_drain
rect m2 [col Mp4a_0 1] [expr {$y_pfet_drain - 0.16}] [col Mp4a_1 1] [expr {$y_pfet_drain + 0.16}]
riser 64.9 $y_d4a $y_pfet_drain
rect m2 55.3 [expr {$y_d4a - 0.16}] [expr {$geo(Mp4a_1,x) + 0.13}] [expr {$y_d4a + 0.16}]

# d4b: M4b drain, Mp4b diodes and the Mp5b gates
strap M4b 1 $y_drain 0.6
riser [expr {[col M4b 1] + 0.6}] $y_drain $y_d4b
foreach name {Mp4b_1 Mp4b_0 Mp5b_3 Mp5b_2 Mp5b_1 Mp5b_0} {
    gate $name $y_d4b
}
strap Mp4b_1 1 $y_pfet_drain
strap Mp4b_0 1 $y_pfet_drain
rect m2 [col Mp4b_1 1] [expr {$y_pfet_drain - 0.16}] [col Mp4b_0 1] [expr {$y_pfet_drain + 0.16}]
riser 69.0 $y_d4b $y_pfet_drain
rect m2 [expr {[col M4b 1] + 0.46}] [expr {$y_d4b - 0.16}] [expr {$geo(Mp5b_0,x) + 0.13}] [expr {$y_d4b + 0.16}]

# d5: Mp5a drains, the Mn5a diode and the Mn5b gate
foreach name {Mp5a_0 Mp5a_1 Mp5a_2 Mp5a_3} {
    strap $name 1 $y_pfet_drain
}
rect m2 [col Mp5a_0 1] [expr {$y_pfet_drain - 0.16}] [col Mp5a_3 1] [expr {$y_pfet_drain + 0.16}]
riser 61.0 $y_d5 $y_pfet_drain
gate Mn5a $y_d5
gate Mn5b $y_d5
strap Mn5a 1 16.0 0.6
riser [expr {[col Mn5a 1] + 0.6}] 16.0 $y_d5
rect m2 60.86 [expr {$y_d5 - 0.16}] [expr {$geo(Mn5b,x) + 0.13}] [expr {$y_d5 + 0.16}]

# dcmos: Mp5b drains, the Mn5b drain and the inverter gates
foreach name {Mp5b_3 Mp5b_2 Mp5b_1 Mp5b_0} {
    strap $name 1 $y_pfet_drain
}
rect m2 [col Mp5b_3 1] [expr {$y_pfet_drain - 0.16}] [col Mp5b_0 1] [expr {$y_pfet_drain + 0.16}]
riser 75.0 $y_dcmos $y_pfet_drain
strap Mn5b 1 16.0 0.6
riser [expr {[col Mn5b 1] + 0.6}] 16.0 $y_dcmos
gate Mninv $y_dcmos
gate Mpinv $y_dcmos
rect m2 [expr {[col Mn5b 1] + 0.46}] [expr {$y_dcmos - 0.16}] [expr {$geo(Mpinv,x) + 0.13}] [expr {$y_dcmos + 0.16}]

# out: the inverter drains
strap Mninv 1 11.8 0.6
riser [expr {[col Mninv 1] + 0.6}] 11.8 $y_out
strap Mpinv 1 26.2 0.6
riser [expr {[col Mpinv 1] + 0.6}] $y_out 26.2
rect m2 [expr {[col Mninv 1] + 0.46}] [expr {$y_out - 0.16}] [expr {[col Mpinv 1] + 0.74}] [expr {$y_out + 0.16}]

# Supply rails
puts "drawing the rails"
rect m1 0.0 [expr {$y_vss_tail - 0.115}] $x_right [expr {$y_vss_tail + 0.115}]
rect m1 0.0 1.4 $x_right [expr {$y_vss_tail - 0.115}]
rect m1 0.0 [expr {$y_vss_pair - 0.115}] $x_right [expr {$y_vss_pair + 0.115}]
rect m1 0.0 1.4 0.3 [expr {$y_vss_pair + 0.115}]
rect m1 [expr {$x_right - 0.3}] 1.4 $x_right [expr {$y_vss_pair + 0.115}]
# Under the tail row the vss rail also runs on metal 2 and metal 3, joined by a
# via1 row (about 250 cuts) and three via2 rows (about 600): 0.02 Ohm per um for
# the tails' 0.4 mA, so that Mbias by the port and the tails along the row sit
# within 0.3 mV of one another
rect m2 0.3 0.4 [expr {$x_right - 0.3}] 2.23
rect m3 0.3 0.4 [expr {$x_right - 0.3}] 1.84
via1_area 0.5 1.9 [expr {$x_right - 0.5}] 2.16
via2_area 0.5 0.55 [expr {$x_right - 0.5}] 1.73
rect m2 0.0 $y_vdd $x_right [expr {$y_vdd + 2.0}]
via1 81.0 $y_vdd_pfet
rect m2 80.6 [expr {$y_vdd_pfet - 0.16}] 81.4 [expr {$y_vdd + 1.0}]

# Name stage 3's outputs, which benches probe; these labels make no ports
box values [expr {$x3 - 5.0}]um [expr {$y_out_n - 0.16}]um [expr {$x3 - 4.5}]um [expr {$y_out_n + 0.16}]um
label s3n c m2
box values [expr {$x3 + 4.5}]um [expr {$y_out_p - 0.16}]um [expr {$x3 + 5.0}]um [expr {$y_out_p + 0.16}]um
label s3p c m2

# Label the ports on metal
port_label vdd m2 1.0 $y_vdd 3.0 [expr {$y_vdd + 2.0}]
port_label vss m1 1.0 1.4 3.0 2.2
port_label inp m2 [expr {$x1 - 4.0}] [expr {$y_gate_a - 0.16}] [expr {$x1 - 3.5}] [expr {$y_gate_a + 0.16}]
port_label inn m2 [expr {$x1 - 4.0}] [expr {$y_gate_b - 0.16}] [expr {$x1 - 3.5}] [expr {$y_gate_b + 0.16}]
port_label out m2 72.0 [expr {$y_out - 0.16}] 73.0 [expr {$y_out + 0.16}]
port_label ibias m2 5.0 [expr {$y_ibias - 0.16}] 6.0 [expr {$y_ibias + 0.16}]

# Write the GDS
select top cell
puts "writing build/layout/comparator.gds"
file mkdir build/layout
gds write build/layout/comparator.gds

# Write the abstract, every metal under a pin or an obstruction
puts "writing build/lef/comparator.lef"
file mkdir build/lef
lef write build/lef/comparator.lef -hide
quit -noprompt

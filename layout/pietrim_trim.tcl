# pietrim_trim: common-centroid PMOS trim array, segment switches, cascodes and feed
drc off
load pietrim_trim

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a lone cut; the wires on both sides give its enclosure
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via1 and via2 stacked on an M2 pad large enough for its minimum area
proc stack {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
}

# one kit device, drawn once and then placed by its origin
proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device template {*}$args
    set def [instance list celldef template]
    select cell template
    delete
    return $def
}

proc place {def name x y {orientation 0}} {
    set instance [getcell $def $orientation child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

# tie strip (n: in the n-well, p: on the substrate), contacted along its length
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set diffusion hvnsd; set contact hvnsc} else {set diffusion hvpsd; set contact hvpsc}
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
        hline m1 $y $x1 $x2 0.4
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
        vline m1 $x $y1 $y2 0.4
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Gates are joined in Metal1, so no device gets gate vias. The kit's vias on a 0.3 um or
# 0.5 um wide source or drain do not fit, so the small devices get none and are wired here.
set unit [generate sg13_hv_pmos w 2 l 8 viagate 0 doports 0]
set switch_p [generate sg13_hv_pmos w 0.3 l 1 viagate 0 viasrc 0 viadrn 0 botc 0 doports 0]
set switch_n [generate sg13_hv_nmos w 0.3 l 1 viagate 0 viasrc 0 viadrn 0 botc 0 doports 0]
set cascode [generate sg13_hv_pmos w 2 l 1 viagate 0 viasrc 0 viadrn 0 botc 0 doports 0]
set diode [generate sg13_hv_nmos w 0.5 l 4 viagate 0 viasrc 0 viadrn 0 botc 0 doports 0]
set feed_cascode [generate sg13_hv_nmos w 2 l 1 viagate 0 viasrc 0 viadrn 0 botc 0 doports 0]
set feed [generate sg13_hv_nmos w 10 l 10 nf 10 viagate 0 doports 0]

# ---------------------------------------------------------------------------
# Unit array

# Groups by position, top row first: R reference (tref), B base (isum), 0 to 4 the segments.
# Every group is point-symmetric about the 1-unit segment at the centre, and the pairs were
# chosen so that each group's mean square distance from the centre, along x and along y,
# is close to the array's.
set plan {
    BR4RB
    RBRBR
    BR24B
    RB3BR
    34R43
    4RBRB
    RB31R
    BRBR4
    4BRBR
    BRBRB
    RBRBR
    24042
    RBRBR
    BRBRB
    RBRB4
    4RBRB
    R13BR
    BRBR4
    34R43
    RB3BR
    B42RB
    RBRBR
    BR4RB
}

set pitch_x 10.0
set pitch_y 4.4
set columns 7
set rows 25
set right [expr {($columns - 1) * $pitch_x}]
set top [expr {($rows - 1) * $pitch_y}]
set tie_bottom [expr {-$pitch_y / 2.0}]
array set group_net {R tref B isum 0 seg0 1 seg1 2 seg2 3 seg3 4 seg4}
array set group_name {R MR B MB 0 MU0 1 MU1 2 MU2 3 MU3 4 MU4}
array set count {R 0 B 0 0 0 1 0 2 0 3 0 4 0}

# M3 track offsets from a row's centre; tref lies between the two vdd tracks
array set track {vdd_high 1.64 tref 1.22 vdd_low 0.80 isum 0.38 seg4 -0.04 seg3 -0.46 seg2 -0.88 seg1 -1.30 seg0 -1.72}

# vertical M2 buses right of the array, tref between two vdd buses
set bus_x 67.2
foreach net {vdd_left tref vdd_right isum seg4 seg3 seg2 seg1 seg0} {
    set bus($net) $bus_x
    set bus_x [expr {$bus_x + 0.8}]
}

rect nwell -5.6 -3.35 [expr {$right + 5.6}] [expr {$top + 3.35}]

# ring of dummies: gate, drain and source on vdd
set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
            place $unit MD_$dummies $x $y
            incr dummies
            rect m1 [expr {$x - 4.34}] [expr {$y - 1.325}] [expr {$x - 3.9}] [expr {$y + 1.325}]
            rect m1 [expr {$x + 3.9}] [expr {$y - 1.325}] [expr {$x + 4.34}] [expr {$y + 1.325}]
        }
    }
}
foreach row [list 0 [expr {$rows - 1}]] {
    set y [expr {$row * $pitch_y}]
    foreach side {1 -1} {
        hline m1 [expr {$y + $side * 1.22}] -4.34 [expr {$right + 4.34}] 0.21
    }
}

# active units, the gate lines of each row and its M3 tracks
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $pitch_y}]
    set line [lindex $plan [expr {$rows - 2 - $row}]]
    set nets {vdd_high tref vdd_low}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [expr {$column * $pitch_x}]
        set group [string index $line [expr {$column - 1}]]
        set net $group_net($group)
        place $unit $group_name($group)_$count($group) $x $y
        incr count($group)
        if {$net ni $nets} {lappend nets $net}

        # drain up or down to its track
        set drain [expr {$x - 4.19}]
        set level [expr {$y + $track($net)}]
        vline m2 $drain [expr {min($level - 0.15, $y - 0.97)}] [expr {max($level + 0.15, $y + 0.97)}]
        via via2 $drain $level

        # gate to the tref track
        stack $x [expr {$y + $track(tref)}]
    }
    foreach side {1 -1} {
        hline m1 [expr {$y + $side * 1.22}] [expr {$pitch_x - 3.98}] [expr {$right - $pitch_x + 3.98}] 0.21
    }
    foreach net $nets {
        set level [expr {$y + $track($net)}]
        if {[string match vdd* $net]} {
            hline m3 $level 3.9 [expr {$bus(vdd_right) + 0.15}]
            for {set column 0} {$column < $columns} {incr column} {
                via via2 [expr {$column * $pitch_x + 4.19}] $level
            }
            via via2 $bus(vdd_left) $level
            via via2 $bus(vdd_right) $level
        } else {
            hline m3 $level 3.9 [expr {$bus($net) + 0.15}]
            via via2 $bus($net) $level
        }
    }
}

# n-well ties between the rows, on the vdd line over each column's sources
for {set row -1} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y + $pitch_y / 2.0}]
    tap n -4.6 [expr {$y - 0.5}] [expr {$right + 4.6}] [expr {$y + 0.5}]
    for {set column 0} {$column < $columns} {incr column} {
        via via1 [expr {$column * $pitch_x + 4.19}] $y
    }
}
for {set column 0} {$column < $columns} {incr column} {
    vline m2 [expr {$column * $pitch_x + 4.19}] [expr {$tie_bottom - 0.15}] [expr {$top - $tie_bottom + 0.15}]
}

# ---------------------------------------------------------------------------
# Segment switches, inverters and cascodes, right of the buses

# Each slice's segment track, and the isum track to the cascode, cross the buses at the
# height of a row's tie, the one height where no array track reaches the buses.
set y_slice [expr {1.5 * $pitch_y + 0.26}]
set y_cascode [expr {6.5 * $pitch_y}]
set x_switch 79.0
set x_dump 81.6
set x_inverter_p 84.2
set x_inverter_n 89.0
set x_isum [expr {$x_switch - 0.69}]
set x_dsum [expr {$x_dump + 0.69}]
set x_vdd [expr {$x_inverter_p - 0.69}]
set x_vss 91.3
set edge 101.0

rect nwell -5.6 -3.35 86.3 31.0
tap n 75.0 -2.7 76.0 30.0
hline m1 $tie_bottom [expr {$right + 4.6}] 85.5 0.4
tap p 91.0 -4.8 91.6 30.0

# source and drain pads of the small devices, grown below the contact for a via1 at y - 0.26
proc terminal {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.42}] [expr {$x + 0.13}] [expr {$y - 0.015}]
}

proc gate_via {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y + 0.17}] [expr {$x + 0.15}] [expr {$y + 0.38}]
    via via1 $x [expr {$y + 0.275}]
}

for {set bit 0} {$bit < 5} {incr bit} {
    set y [expr {$y_slice + $bit * $pitch_y}]
    place $switch_p MS$bit $x_switch $y
    place $switch_p MH$bit $x_dump $y h
    place $switch_p MIP$bit $x_inverter_p $y h
    place $switch_n MIN$bit $x_inverter_n $y
    set level_segment [expr {$y - 0.26}]
    set level_high [expr {$y + 0.275}]
    set level_low [expr {$y - 0.68}]

    foreach x [list $x_isum [expr {$x_switch + 0.69}] [expr {$x_dump - 0.69}] $x_dsum \
                   $x_vdd [expr {$x_inverter_p + 0.69}] [expr {$x_inverter_n - 0.69}] [expr {$x_inverter_n + 0.69}]] {
        terminal $x $y
    }
    foreach x [list $x_isum $x_dsum $x_vdd [expr {$x_inverter_p + 0.69}]] {
        via via1 $x $level_segment
    }

    # segment to both switch sources
    rect m1 [expr {$x_switch + 0.56}] [expr {$y - 0.3}] [expr {$x_dump - 0.56}] [expr {$y - 0.015}]
    stack [expr {$x_switch + 0.69}] $level_segment
    hline m3 $level_segment [expr {$bus(seg$bit) - 0.15}] [expr {$x_switch + 0.84}]
    via via2 $bus(seg$bit) $level_segment

    # inverter: gates on trim, drains on trim_b, source to the vss tie
    rect m1 [expr {$x_inverter_p - 0.48}] [expr {$y + 0.17}] [expr {$x_inverter_n + 0.48}] [expr {$y + 0.38}]
    rect m1 [expr {$x_inverter_p + 0.56}] [expr {$y - 0.3}] [expr {$x_inverter_n - 0.56}] [expr {$y - 0.015}]
    rect m1 [expr {$x_inverter_n + 0.56}] [expr {$y - 0.3}] $x_vss [expr {$y - 0.015}]
    stack [expr {$x_inverter_p + 2.0}] $level_high
    vline m2 [expr {$x_inverter_p + 0.69}] [expr {$level_low - 0.15}] [expr {$y - 0.09}]
    via via2 [expr {$x_inverter_p + 0.69}] $level_low

    # switch gates: trim4 is the sign bit, so its pair is steered the other way
    if {$bit < 4} {
        set gates [list $x_switch $level_low $x_dump $level_high]
    } else {
        set gates [list $x_switch $level_high $x_dump $level_low]
    }
    foreach {x level} $gates {
        gate_via $x $y
        if {$level == $level_high} {
            stack $x $level_high
        } else {
            vline m2 $x [expr {$level_low - 0.15}] [expr {$level_high + 0.15}]
            via via2 $x $level_low
        }
    }
    set first_high [expr {$bit < 4 ? $x_dump : $x_switch}]
    set first_low [expr {$bit < 4 ? $x_switch : $x_dump}]
    hline m3 $level_high [expr {$first_high - 0.15}] $edge
    hline m3 $level_low [expr {$first_low - 0.15}] [expr {$x_inverter_p + 0.84}]
    pin trim$bit [expr {5 + $bit}] m3 [expr {$edge - 0.4}] [expr {$level_high - 0.1}] $edge [expr {$level_high + 0.1}]
}
vline m2 $x_vdd [expr {$tie_bottom - 0.15}] [expr {$y - 0.11}]
via via1 $x_vdd $tie_bottom

# cascodes on py: isum to itrim, dsum to vss
place $cascode MCI [expr {$x_isum - 0.69}] $y_cascode
place $cascode MCD [expr {$x_dsum + 0.69}] $y_cascode h
foreach x [list $x_isum $x_dsum] {
    vline m2 $x [expr {$y_slice - 0.41}] [expr {$y_cascode + 0.8}]
}
foreach level {-0.8 -0.35 0.1 0.55} {
    via via1 $x_isum [expr {$y_cascode + $level}]
    via via1 $x_dsum [expr {$y_cascode + $level}]
}
hline m3 $y_cascode [expr {$bus(isum) - 0.15}] [expr {$x_isum + 0.15}]
via via2 $bus(isum) $y_cascode
via via2 $x_isum $y_cascode
rect m1 [expr {$x_dsum + 1.25}] [expr {$y_cascode - 0.25}] $x_vss [expr {$y_cascode + 0.05}]
rect m1 [expr {$x_isum - 1.17}] [expr {$y_cascode + 1.045}] [expr {$x_dsum + 1.17}] [expr {$y_cascode + 1.255}]
stack 80.3 [expr {$y_cascode + 1.15}]
hline m3 [expr {$y_cascode + 1.15}] 80.15 $edge
pin py 12 m3 [expr {$edge - 0.4}] [expr {$y_cascode + 1.05}] $edge [expr {$y_cascode + 1.25}]
set x_itrim [expr {$x_isum - 1.38}]
set y_itrim [expr {$y_cascode + 4.4}]
foreach level {-0.8 -0.35 0.1 0.55} {
    via via1 $x_itrim [expr {$y_cascode + $level}]
}
vline m2 $x_itrim [expr {$y_cascode - 0.95}] [expr {$y_itrim + 0.15}]
via via2 $x_itrim $y_itrim
hline m3 $y_itrim [expr {$x_itrim - 0.15}] $edge
pin itrim 10 m3 [expr {$edge - 0.4}] [expr {$y_itrim - 0.1}] $edge [expr {$y_itrim + 0.1}]

# ---------------------------------------------------------------------------
# Feed bias: MPB into the diodes MNB1 and MNB2 makes vbf for the feed cascode MC

set x_bias 81.0
place $unit MPB $x_bias 1.0
set x_bias_drain [expr {$x_bias - 4.19}]
set x_bias_source [expr {$x_bias + 4.19}]
vline m2 $x_bias_source [expr {$tie_bottom - 0.15}] 1.0
via via1 $x_bias_source $tie_bottom
stack $x_bias 2.22
hline m1 2.22 [expr {$x_bias - 3.98}] [expr {$x_bias + 3.98}] 0.21
hline m3 2.22 [expr {$x_bias - 0.15}] $edge
pin pq 13 m3 [expr {$edge - 0.4}] 2.12 $edge 2.32

set x_feed_cascode 88.8
place $feed_cascode MC $x_feed_cascode -1.0
place $diode MNB1 95.5 1.095
place $diode MNB2 95.5 -0.505 h

# vbf: MPB drain, MC gate, MNB1 drain and gate
hline m3 1.0 [expr {$x_bias_drain - 0.15}] 93.46
via via2 $x_bias_drain 1.0
rect m1 [expr {$x_feed_cascode - 0.15}] -0.03 [expr {$x_feed_cascode + 0.15}] 0.28
via via1 $x_feed_cascode 0.125
vline m2 $x_feed_cascode -0.025 1.15
via via2 $x_feed_cascode 1.0
rect m1 93.18 0.82 93.44 1.55
rect m1 93.18 1.39 94.0 1.55
stack 93.31 1.0

# nb1: MNB1 source, MNB2 drain and gate; MNB2 source to the vss tie
rect m1 97.56 -0.78 97.82 1.18
rect m1 97.0 -0.21 97.82 -0.05
rect m1 $x_vss -0.75 93.44 -0.45

# tref from its bus to MC's drain, between vdd tracks; MC's source down to the feed rail
set x_tref_drain [expr {$x_feed_cascode - 0.69}]
hline m3 -1.0 [expr {$bus(tref) - 0.15}] [expr {$x_tref_drain + 0.15}]
via via2 $bus(tref) -1.0
stack $x_tref_drain -1.0
foreach level {-1.42 -0.58} {
    hline m3 $level [expr {$bus(vdd_left) - 0.15}] [expr {$x_bias_source + 0.15}]
    foreach x [list $bus(vdd_left) $bus(vdd_right) $x_vdd $x_bias_source] {
        via via2 $x $level
    }
}
set x_feed_source [expr {$x_feed_cascode + 0.69}]
via via1 $x_feed_source -1.0
vline m2 $x_feed_source -5.25 -0.85
via via2 $x_feed_source -5.1

# buses from the top active row down to their lowest connection
foreach net {vdd_left vdd_right} {
    vline m2 $bus($net) [expr {$tie_bottom - 0.15}] [expr {$top - $pitch_y + 1.8}] 0.3
    via via1 $bus($net) $tie_bottom
}
vline m2 $bus(tref) -1.15 [expr {$top - $pitch_y + 1.4}] 0.3
foreach net {isum seg4 seg3 seg2 seg1 seg0} {
    vline m2 $bus($net) [expr {$pitch_y + $track(seg0) - 0.15}] [expr {$top - $pitch_y + 0.6}] 0.3
}

# ---------------------------------------------------------------------------
# Feed MF: eight fingers between two dummy fingers, in a substrate tie ring

set x_mf 47.0
set y_mf -11.3
set finger 10.38
place $feed MF $x_mf $y_mf
set y_feed [expr {$y_mf + 6.2}]
set y_tail [expr {$y_mf - 6.2}]
for {set strip 0} {$strip <= 10} {incr strip} {
    set x [expr {$x_mf + ($strip - 5) * $finger}]
    if {$strip % 2 == 1 || $strip == 0 || $strip == 10} {
        vline m2 $x [expr {$y_tail - 0.15}] [expr {$y_mf - 4.9}]
        via via2 $x $y_tail
    } else {
        vline m2 $x [expr {$y_mf + 4.9}] [expr {$y_feed + 0.15}]
        via via2 $x $y_feed
    }
}
hline m3 $y_feed [expr {$x_mf - 5 * $finger - 0.15}] [expr {$x_mf + 5 * $finger + 0.15}]
hline m3 $y_tail [expr {$x_mf - 5 * $finger - 0.15}] [expr {$x_mf + 5 * $finger + 0.15}]
pin tail 4 m3 [expr {$x_mf - 5 * $finger - 0.15}] [expr {$y_tail - 0.1}] [expr {$x_mf - 5 * $finger + 0.25}] [expr {$y_tail + 0.1}]

# Gates of the working fingers are joined on top. Each dummy finger's gate goes to its outer
# strip, so all of its terminals are on tail and LVS drops it as a shorted dummy. The outer
# strips are sources: on feed, the dummies' gate area would load the cascoded feed drain,
# which must stay still when the supply steps.
hline m1 [expr {$y_mf + 5.22}] [expr {$x_mf - 4 * $finger + 0.21}] [expr {$x_mf + 4 * $finger - 0.21}] 0.21
pin loop_in 3 m1 [expr {$x_mf - 4 * $finger + 0.21}] [expr {$y_mf + 5.115}] [expr {$x_mf - 4 * $finger + 1.21}] [expr {$y_mf + 5.325}]
foreach side {-1 1} {
    set x [expr {$x_mf + $side * 5 * $finger}]
    rect m1 [expr {$x - 0.15 - max(0, $side) * 0.3}] [expr {$y_mf + 4.8}] [expr {$x + 0.15 + max(0, -$side) * 0.3}] [expr {$y_mf + 5.3}]
}

set x_ring_left [expr {$x_mf - 5 * $finger - 1.6}]
set x_ring_right [expr {$x_mf + 5 * $finger + 1.6}]
tap p [expr {$x_ring_left - 0.3}] [expr {$y_feed + 0.3}] [expr {$x_ring_right + 0.3}] [expr {$y_feed + 0.9}]
tap p [expr {$x_ring_left - 0.3}] [expr {$y_tail - 0.9}] [expr {$x_ring_right + 0.3}] [expr {$y_tail - 0.3}]
tap p [expr {$x_ring_left - 0.3}] [expr {$y_tail - 0.9}] [expr {$x_ring_left + 0.3}] [expr {$y_feed + 0.9}]
tap p [expr {$x_ring_right - 0.3}] [expr {$y_tail - 0.9}] [expr {$x_ring_right + 0.3}] [expr {$y_feed + 0.9}]

# ---------------------------------------------------------------------------
# Supply and tref ports

pin vdd 1 m2 [expr {$bus(vdd_left) - 0.15}] [expr {$top - $pitch_y}] [expr {$bus(vdd_left) + 0.15}] [expr {$top - $pitch_y + 1.8}]
pin vss 2 m1 [expr {$x_ring_left - 0.2}] [expr {$y_tail - 0.8}] [expr {$x_ring_left + 0.2}] [expr {$y_tail - 0.4}]
pin tref 11 m2 [expr {$bus(tref) - 0.15}] [expr {$top - $pitch_y}] [expr {$bus(tref) + 0.15}] [expr {$top - $pitch_y + 1.4}]

gds write pietrim_trim
quit -noprompt

# Layout of pietrim_core, drawn from the kit's device generators

drc off
load pietrim_core

# Rectangle whose corners may be expressions in the caller's variables
proc rect {layer x0 y0 x1 y1} {
    set corner {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend corner [format %.3fum [uplevel 1 [list expr $value]]]
    }
    box {*}$corner
    paint $layer
}

# One cut with 0.05 um of metal around it on every side
proc via {cut x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    foreach metal [dict get {via1 {m1 m2} via2 {m2 m3}} $cut] {
        rect $metal $x-0.145 $y-0.145 $x+0.145 $y+0.145
    }
    rect $cut $x-0.1 $y-0.1 $x+0.1 $y+0.1
}

# Via1 and via2 stacked. The Metal2 landing is made taller to meet the Metal2 minimum area.
proc stack {x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    via via1 $x $y
    via via2 $x $y
    rect m2 $x-0.145 $y-0.275 $x+0.145 $y+0.275
}

# Tie strip with one row of contacts
proc tie {diffusion contact x0 y0 x1 y1} {
    foreach name {x0 y0 x1 y1} {
        set $name [uplevel 1 [list expr [set $name]]]
    }
    set yc [expr {($y0 + $y1) / 2.0}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect m1 $x0+0.07 $yc-0.13 $x1-0.07 $yc+0.13
    rect $contact $x0+0.12 $yc-0.08 $x1-0.12 $yc+0.08
}

# Generated device with its origin at (x, y), mirrored left to right on request
proc place {name device x y mirror args} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    if {$mirror} {
        sideways
    }
    select clear
}

proc pin {name layer x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Every device comes from the generator with its origin on the middle of the gate. Its
# source and drain contacts lie l/2 + 0.19 um to either side, its gate contact rows
# w/2 + 0.22 um above and below, and fingers repeat every l + 0.38 um. With polycov 50 the
# gate rows cover half the gate length, so a source or drain column can run past them in
# Metal1.

# Floorplan
set xc 57.0
set x5 8.0
set xst 14.3
set xkick 15.1
set yr 11.0
set y4 33.0
set y3 53.2
set yk 54.2
set y1 60.5
set yp 64.7
set ptap_low 22.5
set ptap_high 44.7
set nwell_low 46.1
set ntap_low [expr {$nwell_low + 0.62}]
set ntap_mid 62.1
set ntap_top 72.95

# R4 serpentine
set segments 90
set pitch 0.98
set xr0 [expr {45.5 - ($segments - 1) * $pitch / 2.0}]
set xr1 [expr {$xr0 + ($segments - 1) * $pitch}]
set head [expr {$yr + 10.03}]
place R4 rppd 45.5 $yr 0 w 0.5 l 19.5 nx $segments bar 0 guard 0 vias 0
for {set i 0} {$i < $segments - 1} {incr i} {
    set x [expr {$xr0 + $i * $pitch}]
    if {$i % 2 == 0} {
        rect m1 $x-0.23 $yr-10.11 $x+$pitch+0.23 $yr-9.95
    } else {
        rect m1 $x-0.23 $head-0.08 $x+$pitch+0.23 $head+0.08
    }
}
rect m1 $xr0-0.1 $head $xr0+0.1 $ptap_low+0.3

# Substrate ties
tie hvpsd hvpsc 0.5 $ptap_low 24.0 $ptap_low+0.6
tie hvpsd hvpsc 0.5 $ptap_high 89.5 $ptap_high+0.6

# M5 group: Mk Mrst M5 Mrst Mk
# The five units share their gate rows. The dummies sit 3.44 um off, which keeps their
# gates apart and their ThickGateOx at least 0.86 um (TGO.e) from that of the group.
set unit {w 2 l 10 nf 1 polycov 50}
set ym5 [expr {$y4 + 0.92}]
set ymk1 [expr {$ym5 - 4.88}]
set ymrst1 [expr {$ym5 - 2.44}]
set ymrst2 [expr {$ym5 + 2.44}]
set ymk2 [expr {$ym5 + 4.88}]
set ydum1 [expr {$ymk1 - 3.44}]
set ydum2 [expr {$ymk2 + 3.44}]
place Mdum1 sg13_hv_nmos $x5 $ydum1 0 {*}$unit
place Mk_1 sg13_hv_nmos $x5 $ymk1 0 {*}$unit
place Mrst_1 sg13_hv_nmos $x5 $ymrst1 0 {*}$unit
place M5 sg13_hv_nmos $x5 $ym5 0 {*}$unit
place Mrst_2 sg13_hv_nmos $x5 $ymrst2 0 {*}$unit
place Mk_2 sg13_hv_nmos $x5 $ymk2 0 {*}$unit
place Mdum2 sg13_hv_nmos $x5 $ydum2 0 {*}$unit

# sources and dummies to vss
rect m1 $x5-5.32 $ptap_low+0.3 $x5-5.06 $ptap_high+0.4
rect m1 $x5-0.1 $ptap_low+0.3 $x5+0.1 $ydum1-1.22
rect m1 $x5+5.06 $ptap_low+0.3 $x5+5.32 $ydum1
rect m1 $x5-0.1 $ydum2+1.22 $x5+0.1 $ptap_high+0.4
rect m1 $x5+5.06 $ydum2 $x5+5.32 $ptap_high+0.4

# gates and M5 drain on loop_out
foreach y [list $ymk1-1.22 $ymk1+1.22 $ymrst1+1.22 $ym5+1.22 $ymrst2+1.22 $ymk2+1.22] {
    via via1 $x5 $y
}
rect m2 $x5-0.1 $ymk1-1.22 $x5+0.1 $ymk2+1.22
via via1 $x5+5.19 $ym5
rect m2 $x5 $ym5-0.1 $x5+5.19 $ym5+0.1
via via2 $x5 $ymk2+1.22

# Mk drains to st, Mrst drains to kick
foreach y [list $ymk1 $ymk2] {
    rect m1 $x5+5.19 $y-0.1 $xst $y+0.1
    via via1 $xst $y
}
foreach y [list $ymrst1 $ymrst2] {
    rect m1 $x5+5.19 $y-0.1 $xkick $y+0.1
    via via1 $xkick $y
}

# Mc clamp diode
set xmc 19.0
set ymc 34.0
place Mc sg13_hv_nmos $xmc $ymc 0 w 1 l 1 nf 1
rect m1 $xmc-0.82 $ymc+0.43 $xmc-0.4 $ymc+0.8
rect m1 $xst $ymc-0.1 $xmc-0.69 $ymc+0.1
via via1 $xst $ymc
stack $xmc+0.69 $ymc
rect m3 $x5 $ymc-0.1 $xmc+0.69 $ymc+0.1
via via2 $x5 $ymc

# Mst start device
set xmst 21.4
set ymst 40.0
place Mst sg13_hv_nmos $xmst $ymst 1 w 0.5 l 5 nf 1 polycov 50
rect m1 $xmst-2.82 $ymst $xmst-2.56 $ptap_high+0.4
rect m1 $xst $ymst-0.55 $xmst-1.0 $ymst-0.39
via via1 $xst $ymst-0.47
via via1 $xmst+2.69 $ymst
rect m2 $xmst+2.69 $ymst-0.1 $xc $ymst+0.1

# M4 with a dummy finger at each end
place M4 sg13_hv_nmos $xc $y4 0 w 10 l 10 nf 6 polycov 50
set column {}
for {set k 0} {$k <= 6} {incr k} {
    lappend column [expr {$xc + ($k - 3) * 10.38}]
}

# tail bar under M4, on to the end of R4
set ytail [expr {$y4 - 5.6}]
foreach k {0 1 3 5 6} {
    set x [lindex $column $k]
    rect m1 $x-0.13 $ytail $x+0.13 $y4
}
rect m1 [lindex $column 0]-0.13 $ytail-0.1 $xr1+0.13 $ytail+0.1
rect m1 $xr1-0.13 $head-0.08 $xr1+0.13 $ytail

# py bar over M4
set ypy [expr {$y4 + 6.0}]
foreach k {2 4} {
    set x [lindex $column $k]
    rect m1 $x-0.13 $y4 $x+0.13 $ypy
}
rect m1 [lindex $column 2]-0.13 $ypy-0.1 [lindex $column 4]+0.13 $ypy+0.1

# loop_in gates
# The dummy gates go to tail like the dummies' source and drain, so that LVS drops them
# as shorted devices.
set ygate [expr {$y4 + 5.22}]
foreach k {1 2 3 4} {
    via via1 [lindex $column $k]+5.19 $ygate
}
rect m2 [lindex $column 1]+5.19 $ygate-0.1 [lindex $column 4]+5.19 $ygate+0.1
foreach k {0 5} {
    set x [expr {[lindex $column $k] + 5.19}]
    rect m1 $x-0.1 $ytail $x+0.1 $y4-5.22
}

# Wells
# The vdd well wraps around the pq well of M3 with 1.85 um of substrate between them (NW.b1).
set ytop 74.57
set xright 90.2
rect nwell 0 $nwell_low 46.0 $ytop
rect nwell 68.0 $nwell_low $xright $ytop
rect nwell 0 59.67 $xright $ytop
rect nwell 47.85 $nwell_low 66.15 57.82

# vdd ties
tie hvnsd hvnsc 0.8 $ntap_low 45.3 $ntap_low+1.0
tie hvnsd hvnsc 0.8 $ntap_mid 89.5 $ntap_mid+1.0
tie hvnsd hvnsc 0.8 $ntap_top 89.5 $ntap_top+1.0
rect m1 0.3 $ntap_low+0.37 0.58 $ntap_top+0.63
foreach y [list $ntap_low $ntap_mid $ntap_top] {
    rect m1 0.3 $y+0.37 0.9 $y+0.63
}

# pq tie
tie hvnsd hvnsc 49.0 $ntap_low 65.0 $ntap_low+1.0
rect m1 48.49 $ntap_low+0.37 65.51 $ntap_low+0.63

# M2 and M3
# M2 is split into its two fingers, mirrored either side of the well of M3, so that M2,
# M3 and the M1 stack above them share one centre line. The M2 drains face M3.
set pmos8 {w 8 l 8 polycov 50}
place M2_1 sg13_hv_pmos $xc-16.0 $y3 1 nf 1 {*}$pmos8
place M2_2 sg13_hv_pmos $xc+16.0 $y3 0 nf 1 {*}$pmos8
place M3 sg13_hv_pmos $xc $y3 0 nf 2 {*}$pmos8

# M2 diodes, sources to vdd, drains to the M3 sources
set yjog [expr {$y3 + 4.6}]
foreach side {-1 1} {
    set xgate [expr {$xc + $side * 16.0}]
    set xdrain [expr {$xc + $side * 11.81}]
    set xsource [expr {$xc + $side * 20.19}]
    set xm3 [expr {$xc + $side * 8.38}]
    rect m1 $xdrain-0.13 $y3 $xdrain+0.13 $yjog+0.1
    rect m1 $xgate-0.1 $y3+4.22 $xgate+0.1 $yjog+0.1
    rect m1 min($xgate,$xdrain)-0.13 $yjog-0.1 max($xgate,$xdrain)+0.13 $yjog+0.1
    rect m1 $xsource-0.13 $y3 $xsource+0.13 $ntap_mid+0.5
    via via1 $xdrain $y3
    via via1 $xm3 $y3
    rect m2 min($xdrain,$xm3) $y3-0.1 max($xdrain,$xm3) $y3+0.1
    rect m1 $xm3-0.13 $ntap_low+0.4 $xm3+0.13 $y3
}

# M3 diode, on to the M1 gates
rect m1 $xc-0.13 $y3 $xc+0.13 $yjog+0.1
foreach x [list $xc-4.19 $xc+4.19] {
    rect m1 $x-0.1 $y3+4.22 $x+0.1 $yjog+0.1
}
rect m1 $xc-4.29 $yjog-0.1 $xc+4.29 $yjog+0.1
rect m1 $xc-0.1 $yjog $xc+0.1 $y1-0.37

# py down to M4 and Mst
via via1 $xc $y3
rect m2 $xc-0.1 $ypy $xc+0.1 $y3
via via1 $xc $ypy

# M1a, M1b, M1c stack
place M1 sg13_hv_pmos $xc $y1 1 w 0.3 l 7 nf 3 conn_gates 1
# The inner contacts of a 0.3 um finger hold too little Metal1 (M1.d), so each gets a pad.
foreach x [list $xc-3.69 $xc+3.69] {
    rect m1 $x-0.22 $y1-0.105 $x+0.22 $y1+0.105
}
rect m1 $xc+11.07 $y1-0.08 $xc+11.95 $y1+0.08
rect m1 $xc+11.65 $ntap_mid+0.5 $xc+11.95 $y1+0.08
rect m1 $xc-12.0 $y1-0.08 $xc-11.07 $y1+0.08

# loop_out from M1c down to the M5 group
stack $xc-12.0 $y1
rect m3 $x5-0.1 $y1-0.1 $xc-12.0 $y1+0.1
rect m3 $x5-0.1 $ymc-0.1 $x5+0.1 $y1+0.1

# Kick capacitors
set xk1 6.5
set xk2 22.7
set pmos10 {w 10 l 10 nf 1 polycov 50}
place Mkick1 sg13_hv_pmos $xk1 $yk 0 {*}$pmos10
place Mkick2 sg13_hv_pmos $xk2 $yk 0 {*}$pmos10
foreach x [list $xk1-5.19 $xk1+5.19 $xk2-5.19 $xk2+5.19] {
    rect m1 $x-0.13 $ntap_low+0.4 $x+0.13 $yk
}
rect m1 $xk1 $yk+5.14 $xk2 $yk+5.30
via via1 $xkick $yk+5.22

# Msw kick switch
set xsw 31.5
place Msw sg13_hv_pmos $xsw $yk 1 w 1 l 1 nf 1
via via1 $xsw-0.69 $yk
rect m2 $xkick $yk-0.1 $xsw-0.69 $yk+0.1
stack $xsw+0.69 $yk
rect m3 $xst $yk-0.1 $xsw+0.69 $yk+0.1
via via2 $xst $yk
stack $xsw $yk+0.72
rect m3 $x5-0.1 $yk+0.62 $xsw $yk+0.82

# st and kick lines
rect m2 $xst-0.1 $ymk1 $xst+0.1 $yp+9*0.74
rect m2 $xkick-0.1 $ymrst1 $xkick+0.1 $yk+5.22

# Pull-up: ten rows of seven fingers
# The rows are joined in Metal1 at alternate ends, vdd enters the bottom row and st leaves
# the top row, both on the west side.
set xpu 53.0
set xw [expr {$xpu - 36.33}]
set xe [expr {$xpu + 36.33}]
place Mpu sg13_hv_pmos $xpu $yp+4.5*0.74 0 w 0.3 l 10 nf 7 m 10 poverlap 1 conn_gates 1
for {set row 0} {$row < 9} {incr row} {
    set y [expr {$yp + $row * 0.74}]
    if {$row % 2 == 0} {
        rect m1 $xe $y-0.08 $xe+0.75 $y+0.08
        rect m1 $xe+0.45 $y-0.08 $xe+0.75 $y+0.82
        rect m1 $xe $y+0.66 $xe+0.75 $y+0.82
    } else {
        rect m1 $xw-0.75 $y-0.08 $xw $y+0.08
        rect m1 $xw-0.75 $y-0.08 $xw-0.45 $y+0.82
        rect m1 $xw-0.75 $y+0.66 $xw $y+0.82
    }
}
rect m1 $xw-0.75 $yp-0.08 $xw $yp+0.08
rect m1 $xw-0.75 $ntap_mid+0.5 $xw-0.45 $yp+0.08
rect m1 $xst $yp+9*0.74-0.1 $xw $yp+9*0.74+0.1
via via1 $xst $yp+9*0.74

# inner contact pads, as on the M1 stack
for {set row 0} {$row < 10} {incr row} {
    for {set k 1} {$k < 7} {incr k} {
        set x [expr {$xw + $k * 10.38}]
        rect m1 $x-0.22 $yp+$row*0.74-0.105 $x+0.22 $yp+$row*0.74+0.105
    }
}

# pull-up gates to vss
set xvss [expr {$xe - 5.19}]
via via1 $xvss $yp-0.37
rect m2 $xvss-0.1 $ptap_high+0.3 $xvss+0.1 $yp-0.37
via via1 $xvss $ptap_high+0.3

# Ports
pin vdd m1 30.0 $ntap_mid+0.5
pin vss m1 30.0 $ptap_high+0.3
pin loop_in m2 $xc $ygate
pin loop_out m3 30.0 $y1
pin pq m2 $xc-10.0 $y3
pin st m2 $xst 48.0
pin tail m1 $xc $ytail
pin py m2 $xc 45.5

gds write pietrim_core
quit -noprompt

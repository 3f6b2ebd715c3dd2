v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5-bit trim mirror} -520 -880 0 0 0.4 0.4 {}
T {reference and feed} -460 -640 0 0 0.3 0.3 {}
T {44 separate units on the 78 nA feed, so each
mismatches on its own; 56 units give about 100 nA at tt} 120 -440 0 0 0.2 0.2 {}
T {cascode on vbf: the feed drain
stays near 0.5 V when vdd moves,
and out of GIDL} 120 -230 0 0 0.2 0.2 {}
T {two fingers of core M4,
40u/10u each: 2 x I4} 120 -70 0 0 0.2 0.2 {}
T {trim array} 540 -640 0 0 0.3 0.3 {}
T {unit 2u/8u, 3.3 % sigma} 740 -630 0 0 0.2 0.2 {}
T {40 units,
always on} 720 -440 0 0 0.2 0.2 {}
T {1 unit, on
with trim0 high} 1220 -440 0 0 0.2 0.2 {}
T {2 units, on
with trim1 high} 1720 -440 0 0 0.2 0.2 {}
T {4 units, on
with trim2 high} 2220 -440 0 0 0.2 0.2 {}
T {8 units, on
with trim3 high} 2720 -440 0 0 0.2 0.2 {}
T {16 units, on
with trim4 low} 3220 -440 0 0 0.2 0.2 {}
T {segment steering} 740 -310 0 0 0.3 0.3 {}
T {Every unit stays on tref and a segment's drain is steered to isum or dsum, both held one cascode VSG
below vcasc, so unit drains follow vdd and a code change moves no charge onto tref.} 740 -80 0 0 0.2 0.2 {}
T {switch drive} 740 120 0 0 0.3 0.3 {}
T {0.3u/1u PMOS to isum,
full gate drive, < 1 mV drop} 940 -140 0 0 0.2 0.2 {}
T {0.3u/1u PMOS steers
an off segment to dsum} 1160 -140 0 0 0.2 0.2 {}
T {minimum static
inverter} 1220 270 0 0 0.2 0.2 {}
T {cascodes and their bias} 3500 -340 0 0 0.3 0.3 {}
T {cascode to itrim on py, two core diodes
below vdd: isum sits about 0.55 V under vdd} 3500 0 0 0 0.2 0.2 {}
T {the same cascode for the off
segments, into vss} 3920 -150 0 0 0.2 0.2 {}
T {M2 copy, W/L 0.25: about I4/8} -280 -430 0 0 0.2 0.2 {}
T {two NMOS diodes put vbf about
1.1 V over vss for the MC cascode} -280 -150 0 0 0.2 0.2 {}
N -380 -450 -380 -470 {}
N -380 -30 -380 -10 {}
N -420 -420 -500 -420 {}
N -380 -390 -380 -290 {}
N -380 -290 -380 -260 {}
N -380 -260 -380 -230 {}
N -420 -200 -440 -200 {}
N -440 -200 -440 -260 {}
N -440 -260 -380 -260 {}
N -380 -170 -380 -120 {}
N -380 -120 -380 -90 {}
N -420 -60 -440 -60 {}
N -440 -60 -440 -120 {}
N -440 -120 -380 -120 {}
N 20 -450 20 -470 {}
N 20 -390 20 -360 {}
N 20 -360 20 -230 {}
N -20 -420 -40 -420 {}
N -40 -420 -40 -360 {}
N -40 -360 20 -360 {}
N -40 -420 -40 -520 {}
N -380 -290 -60 -290 {}
N -60 -290 -60 -200 {}
N -60 -200 -20 -200 {}
N 20 -170 20 -80 {}
N -20 -50 -120 -50 {}
N 20 -20 20 20 {}
N 20 20 60 20 {}
N 620 -450 620 -470 {}
N 620 -390 620 -160 {}
N -40 -520 560 -520 {}
N 580 -420 560 -420 {}
N 560 -420 560 -520 {}
N 1120 -450 1120 -470 {}
N 560 -520 1060 -520 {}
N 1080 -420 1060 -420 {}
N 1060 -420 1060 -520 {}
N 1120 -390 1120 -320 {}
N 1020 -280 1020 -320 {}
N 1020 -320 1120 -320 {}
N 1120 -320 1220 -320 {}
N 1220 -320 1220 -280 {}
N 1020 -220 1020 -160 {}
N 620 -160 1020 -160 {}
N 1220 -220 1220 -200 {}
N 1120 130 1120 110 {}
N 1120 320 1120 340 {}
N 1080 160 1060 160 {}
N 1060 160 1060 220 {}
N 1060 220 1060 290 {}
N 1060 290 1080 290 {}
N 1060 220 980 220 {}
N 1120 190 1120 220 {}
N 1120 220 1120 260 {}
N 1120 220 1200 220 {}
N 1620 -450 1620 -470 {}
N 1060 -520 1560 -520 {}
N 1580 -420 1560 -420 {}
N 1560 -420 1560 -520 {}
N 1620 -390 1620 -320 {}
N 1520 -280 1520 -320 {}
N 1520 -320 1620 -320 {}
N 1620 -320 1720 -320 {}
N 1720 -320 1720 -280 {}
N 1520 -220 1520 -160 {}
N 1020 -160 1520 -160 {}
N 1720 -220 1720 -200 {}
N 1620 130 1620 110 {}
N 1620 320 1620 340 {}
N 1580 160 1560 160 {}
N 1560 160 1560 220 {}
N 1560 220 1560 290 {}
N 1560 290 1580 290 {}
N 1560 220 1480 220 {}
N 1620 190 1620 220 {}
N 1620 220 1620 260 {}
N 1620 220 1700 220 {}
N 2120 -450 2120 -470 {}
N 1560 -520 2060 -520 {}
N 2080 -420 2060 -420 {}
N 2060 -420 2060 -520 {}
N 2120 -390 2120 -320 {}
N 2020 -280 2020 -320 {}
N 2020 -320 2120 -320 {}
N 2120 -320 2220 -320 {}
N 2220 -320 2220 -280 {}
N 2020 -220 2020 -160 {}
N 1520 -160 2020 -160 {}
N 2220 -220 2220 -200 {}
N 2120 130 2120 110 {}
N 2120 320 2120 340 {}
N 2080 160 2060 160 {}
N 2060 160 2060 220 {}
N 2060 220 2060 290 {}
N 2060 290 2080 290 {}
N 2060 220 1980 220 {}
N 2120 190 2120 220 {}
N 2120 220 2120 260 {}
N 2120 220 2200 220 {}
N 2620 -450 2620 -470 {}
N 2060 -520 2560 -520 {}
N 2580 -420 2560 -420 {}
N 2560 -420 2560 -520 {}
N 2620 -390 2620 -320 {}
N 2520 -280 2520 -320 {}
N 2520 -320 2620 -320 {}
N 2620 -320 2720 -320 {}
N 2720 -320 2720 -280 {}
N 2520 -220 2520 -160 {}
N 2020 -160 2520 -160 {}
N 2720 -220 2720 -200 {}
N 2620 130 2620 110 {}
N 2620 320 2620 340 {}
N 2580 160 2560 160 {}
N 2560 160 2560 220 {}
N 2560 220 2560 290 {}
N 2560 290 2580 290 {}
N 2560 220 2480 220 {}
N 2620 190 2620 220 {}
N 2620 220 2620 260 {}
N 2620 220 2700 220 {}
N 3120 -450 3120 -470 {}
N 2560 -520 3060 -520 {}
N 3080 -420 3060 -420 {}
N 3060 -420 3060 -520 {}
N 3120 -390 3120 -320 {}
N 3020 -280 3020 -320 {}
N 3020 -320 3120 -320 {}
N 3120 -320 3220 -320 {}
N 3220 -320 3220 -280 {}
N 3020 -220 3020 -160 {}
N 2520 -160 3020 -160 {}
N 3220 -220 3220 -200 {}
N 3120 130 3120 110 {}
N 3120 320 3120 340 {}
N 3080 160 3060 160 {}
N 3060 160 3060 220 {}
N 3060 220 3060 290 {}
N 3060 290 3080 290 {}
N 3060 220 2980 220 {}
N 3120 190 3120 220 {}
N 3120 220 3120 260 {}
N 3120 220 3200 220 {}
N 3060 -520 3660 -520 {}
N 3020 -160 3580 -160 {}
N 3580 -100 3580 -40 {}
N 3580 -40 3640 -40 {}
N 3620 -130 3700 -130 {}
N 3700 -130 3780 -130 {}
N 3700 -130 3700 -240 {}
N 3820 -160 3820 -180 {}
N 3820 -100 3820 -80 {}
C {devices/iopin.sym} -500 -760 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -720 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -120 -50 0 1 {name=p3 lab=loop_in}
C {devices/iopin.sym} 60 20 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} 980 220 0 1 {name=p5 lab=trim0}
C {devices/iopin.sym} 1480 220 0 1 {name=p6 lab=trim1}
C {devices/iopin.sym} 1980 220 0 1 {name=p7 lab=trim2}
C {devices/iopin.sym} 2480 220 0 1 {name=p8 lab=trim3}
C {devices/iopin.sym} 2980 220 0 1 {name=p9 lab=trim4}
C {devices/iopin.sym} 3640 -40 0 0 {name=p10 lab=itrim}
C {devices/iopin.sym} 3660 -520 0 0 {name=p11 lab=tref}
C {devices/iopin.sym} 3700 -240 0 0 {name=p12 lab=py}
C {devices/iopin.sym} -500 -420 0 1 {name=p13 lab=pq}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=MR[43:0]
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MF
l=10u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -420 0 0 {name=MB
l=8u
w=2u
ng=1
m=40
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -420 0 0 {name=MU0
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -420 0 0 {name=MU1
l=8u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -420 0 0 {name=MU2
l=8u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -420 0 0 {name=MU3
l=8u
w=2u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -420 0 0 {name=MU4
l=8u
w=2u
ng=1
m=16
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=MS0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -250 0 1 {name=MH0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 160 0 0 {name=MIP0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 290 0 0 {name=MIN0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=MS1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -250 0 1 {name=MH1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 160 0 0 {name=MIP1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 290 0 0 {name=MIN1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -250 0 0 {name=MS2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -250 0 1 {name=MH2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=MIP2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 290 0 0 {name=MIN2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -250 0 0 {name=MS3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -250 0 1 {name=MH3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 160 0 0 {name=MIP3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 290 0 0 {name=MIN3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -250 0 0 {name=MS4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -250 0 1 {name=MH4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 160 0 0 {name=MIP4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 290 0 0 {name=MIN4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -130 0 1 {name=MCI
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -130 0 0 {name=MCD
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -420 0 0 {name=MPB
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=MNB1
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -60 0 0 {name=MNB2
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -470 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -10 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -380 -150 0 0 {name=w6 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -200 -290 0 0 {name=w11 sig_type=std_logic lab=vbf}
C {devices/lab_wire.sym} 20 -125 0 0 {name=w12 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1120 -355 0 0 {name=w19 sig_type=std_logic lab=seg0}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l20 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l21 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l22 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l27 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1620 -355 0 0 {name=w32 sig_type=std_logic lab=seg1}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l33 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l34 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1760 -250 0 1 {name=l35 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1620 110 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l40 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 2120 -470 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2120 -355 0 0 {name=w45 sig_type=std_logic lab=seg2}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l46 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l47 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2260 -250 0 1 {name=l48 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 160 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 220 0 1 {name=l53 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2620 -470 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -250 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2620 -355 0 0 {name=w58 sig_type=std_logic lab=seg3}
C {devices/lab_pin.sym} 2720 -200 0 0 {name=l59 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l60 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 2760 -250 0 1 {name=l61 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2620 110 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 340 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 220 0 1 {name=l66 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 3120 -470 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -420 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -250 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3120 -355 0 0 {name=w71 sig_type=std_logic lab=seg4}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l72 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 2980 -250 0 0 {name=l73 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 3260 -250 0 1 {name=l74 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 3120 110 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 160 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 340 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 290 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 220 0 1 {name=l79 sig_type=std_logic lab=trim4_b}
C {devices/lab_wire.sym} 850 -520 0 0 {name=w80 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 3580 -130 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 850 -160 0 0 {name=w83 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 3820 -180 0 0 {name=l84 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 3820 -80 0 0 {name=l85 sig_type=std_logic lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage B: M4 under two PMOS diodes} -60 -540 0 0 0.3 0.3 {}
T {upper diode, weak inversion keeps gm/I high,
128 um2 for the flag's pq copy} 130 -420 0 0 0.2 0.2 {}
T {own n-well on pq, no body effect} 130 -290 0 0 0.2 0.2 {}
T {W/L 4 holds M4 in weak inversion, so the loop's dVGS
leans PTAT; 400 um2 for the flag's sinks} 130 -150 0 0 0.2 0.2 {}
T {rppd, 0.91 MOhm: degenerates M4 (G under 0.2)
and sets I4, whose spread follows the +-10 % sheet} 130 70 0 0 0.2 0.2 {}
T {stage A: M1 into diode M5} 580 -540 0 0 0.3 0.3 {}
T {M1 is three in series, L = 21 um} 760 -410 0 0 0.2 0.2 {}
T {strong inversion, low gm/I lowers G} 760 -290 0 0 0.2 0.2 {}
T {about 80 nA at tt} 760 -170 0 0 0.2 0.2 {}
T {output diode, gate line for kill device} 760 10 0 0 0.2 0.2 {}
T {start-up} 1200 -760 0 0 0.3 0.3 {}
T {pull-up: 70 in series, L = 700 um, at least 10 nA
at ss 2.2 V 0 C, about 44 nA at tt} 1200 -540 0 0 0.2 0.2 {}
T {kill: k = 2 copies of M5,
flips st above Ipull/2} 1340 -160 0 0 0.2 0.2 {}
T {clamp: feeds M5 while st is high,
reverse biased in operation} 1590 -160 0 0 0.2 0.2 {}
T {kick: 2 x 100 um2 gate from vdd lifts st during a supply ramp, so the pull-up need not charge it alone;
it reaches st through Msw only while loop_out is low, and Mrst empties it while the core runs} 1200 -720 0 0 0.2 0.2 {}
T {start device: st pulls py down while the core is idle,
so M1 starts without waiting on the clamp} 1840 -160 0 0 0.2 0.2 {}
T {kick switch: on while
loop_out is low} 1770 -410 0 0 0.2 0.2 {}
T {two copies of M5: holds kick low in operation,
so a supply step cannot reach st} 2180 -320 0 0 0.2 0.2 {}
N 20 -430 20 -450 {}
N 20 30 20 50 {}
N 20 -370 20 -350 {}
N 20 -350 20 -310 {}
N -20 -400 -60 -400 {}
N -60 -400 -60 -350 {}
N -60 -350 20 -350 {}
N -60 -350 -140 -350 {}
N 20 -250 20 -230 {}
N 20 -230 20 -200 {}
N 20 -200 20 -160 {}
N -20 -280 -60 -280 {}
N -60 -280 -60 -230 {}
N -60 -230 20 -230 {}
N -60 -230 -140 -230 {}
N -20 -130 -140 -130 {}
N 20 -100 20 -70 {}
N 20 -70 20 -30 {}
N 20 -70 -140 -70 {}
N 660 -430 660 -450 {}
N 660 50 660 70 {}
N 20 -200 600 -200 {}
N 620 -400 600 -400 {}
N 600 -400 600 -280 {}
N 600 -280 620 -280 {}
N 600 -280 600 -200 {}
N 600 -200 600 -160 {}
N 600 -160 620 -160 {}
N 660 -370 660 -310 {}
N 660 -250 660 -190 {}
N 660 -130 660 -90 {}
N 660 -90 660 -50 {}
N 660 -50 660 -10 {}
N 620 20 590 20 {}
N 590 20 590 -50 {}
N 590 -50 660 -50 {}
N 1320 -450 1320 -470 {}
N 1320 -390 1320 -350 {}
N 1320 -190 1320 -170 {}
N 1820 -190 1820 -170 {}
N 1200 -300 1320 -300 {}
N 1320 -300 1570 -300 {}
N 1570 -300 1670 -300 {}
N 1670 -300 1760 -300 {}
N 1320 -250 1320 -300 {}
N 1570 -250 1570 -270 {}
N 1570 -270 1570 -300 {}
N 1530 -220 1510 -220 {}
N 1510 -220 1510 -270 {}
N 1510 -270 1570 -270 {}
N 1780 -220 1760 -220 {}
N 1760 -220 1760 -300 {}
N 1820 -250 1820 -290 {}
N 660 -90 1260 -90 {}
N 1260 -90 1570 -90 {}
N 1570 -90 2000 -90 {}
N 1280 -220 1260 -220 {}
N 1260 -220 1260 -90 {}
N 1570 -190 1570 -90 {}
N 1670 -360 1670 -300 {}
N 1820 -630 1820 -650 {}
N 1820 -570 1820 -550 {}
N 2020 -630 2020 -650 {}
N 2020 -570 2020 -550 {}
N 2200 -360 2200 -340 {}
N 1670 -420 1670 -490 {}
N 1670 -490 1760 -490 {}
N 1760 -490 1960 -490 {}
N 1960 -490 2200 -490 {}
N 2200 -490 2200 -420 {}
N 1780 -600 1760 -600 {}
N 1760 -600 1760 -490 {}
N 1980 -600 1960 -600 {}
N 1960 -600 1960 -490 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -140 -130 0 1 {name=p3 lab=loop_in}
C {devices/iopin.sym} 2000 -90 0 0 {name=p4 lab=loop_out}
C {devices/iopin.sym} -140 -350 0 1 {name=p5 lab=pq}
C {devices/iopin.sym} 1200 -300 0 1 {name=p6 lab=st}
C {devices/iopin.sym} -140 -70 0 1 {name=p7 lab=tail}
C {devices/iopin.sym} -140 -230 0 1 {name=p8 lab=py}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M2
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=M3
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -130 0 0 {name=M4
l=10u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R4
w=0.5e-6
l=1755e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -400 0 0 {name=M1a
l=7u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -280 0 0 {name=M1b
l=7u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -160 0 0 {name=M1c
l=7u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 20 0 0 {name=M5
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -420 0 0 {name=Mpu[69:0]
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -220 0 0 {name=Mk
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -220 0 0 {name=Mc
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=Mkick1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=Mkick2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -220 0 0 {name=Mst
l=5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -390 0 0 {name=Msw
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -390 0 0 {name=Mrst
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l3 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -450 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 20 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 660 -340 0 0 {name=w12 sig_type=std_logic lab=m1a}
C {devices/lab_wire.sym} 660 -220 0 0 {name=w13 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l14 sig_type=std_logic lab=vdd,pu[68:0]}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l17 sig_type=std_logic lab=pu[68:0],st}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 -220 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1380 -300 0 0 {name=w23 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1820 -290 0 1 {name=l24 sig_type=std_logic lab=py}
C {devices/lab_wire.sym} 940 -90 0 0 {name=w25 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1630 -390 0 0 {name=l26 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1670 -390 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -650 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -650 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -550 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2160 -390 0 0 {name=l34 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 2200 -340 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 -390 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1900 -490 0 0 {name=w37 sig_type=std_logic lab=kick}

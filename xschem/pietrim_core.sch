v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage B: M4 under two PMOS diodes} -40 -520 0 0 0.3 0.3 {}
T {upper diode, weak inversion keeps gm/I high, 128 um2 for the flag's pq copy} 70 -410 0 0 0.2 0.2 {}
T {own n-well on pq, no body effect} 70 -260 0 0 0.2 0.2 {}
T {W/L 4 holds M4 in weak inversion, so the loop's dVGS leans PTAT; 400 um2 for the flag's sinks} 70 -110 0 0 0.2 0.2 {}
T {rppd, 0.91 MOhm: degenerates M4 (G under 0.2) and sets I4, whose spread follows the +-10 % sheet} 70 10 0 0 0.2 0.2 {}
T {stage A: M1 into diode M5} 560 -520 0 0 0.3 0.3 {}
T {M1 is three in series, L = 21 um} 670 -410 0 0 0.2 0.2 {}
T {strong inversion, low gm/I lowers G} 670 -310 0 0 0.2 0.2 {}
T {about 80 nA at tt} 670 -210 0 0 0.2 0.2 {}
T {output diode, gate line for kill device} 670 -60 0 0 0.2 0.2 {}
T {start-up} 1160 -520 0 0 0.3 0.3 {}
T {pull-up: 70 in series, L = 700 um, at least 10 nA at ss 2.2 V 0 C, about 44 nA at tt} 1270 -410 0 0 0.2 0.2 {}
T {kill: k = 2 copies of M5, flips st above Ipull/2} 1270 -210 0 0 0.2 0.2 {}
T {clamp: feeds M5 while st is high, reverse biased in operation} 1270 -60 0 0 0.2 0.2 {}
T {kick: 2 x 100 um2 gate from vdd lifts st during a supply ramp, so the pull-up need not charge it alone;
it reaches st through Msw only while loop_out is low, and Mrst empties it while the core runs} 1270 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=loop_in}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=loop_out}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=pq}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=st}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=tail}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=py}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M2
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l9 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M3
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l12 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l13 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l14 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l15 sig_type=std_logic lab=pq}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M4
l=10u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l16 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 20 0 0 {name=R4
w=0.5e-6
l=1755e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 50 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M1a
l=7u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l23 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l24 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M1b
l=7u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l26 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l27 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l28 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M1c
l=7u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l30 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l31 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l32 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=M5
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l34 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l36 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=Mpu[69:0]
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l38 sig_type=std_logic lab=vdd,pu[68:0]}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l39 sig_type=std_logic lab=pu[68:0],st}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=Mk
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l42 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l44 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -50 0 0 {name=Mc
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l46 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l47 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l48 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=Mkick1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l91 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=Mkick2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l95 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=Mst
l=5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l98 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l99 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l101 sig_type=std_logic lab=vss}
T {start device: st pulls py down while the core is idle, so M1 starts without waiting on the clamp} 1670 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=Msw
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l300 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l301 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l302 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {kick switch: on while loop_out is low} 1270 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 440 0 0 {name=Mrst
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l304 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l305 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l306 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l307 sig_type=std_logic lab=vss}
T {two copies of M5: holds kick low in operation, so a supply step cannot reach st} 1270 420 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pietrim_dist: itrim in, four cascoded 1:1 outputs} -140 -680 0 0 0.4 0.4 {}
T {input diode, longest single segment for matching
keeps the itrim pin one VGS above vss} -120 340 0 0 0.2 0.2 {}
T {same as MN1, 1:1 master current} 520 190 0 0 0.2 0.2 {}
T {cascode, holds MN2 drain near one VGS like MN1
small to keep ncasc light} 520 40 0 0 0.2 0.2 {}
T {about 0.2 itrim into the pmos stack
narrow to keep itrim light} 2620 180 0 0 0.2 0.2 {}
T {stack top, about one master VSG} 2620 -430 0 0 0.2 0.2 {}
T {stack bottom, one cascode VSG
same source-bulk bias as MPC1 to MPC4} 2620 -320 0 0 0.2 0.2 {}
T {about 15 nA into the nmos stack} 3020 -430 0 0 0.2 0.2 {}
T {stack top, one MN2C VGS} 3020 50 0 0 0.2 0.2 {}
T {stack bottom, about one MN1 VGS} 3020 190 0 0 0.2 0.2 {}
T {master diode, same two 2u/10u fingers
as an output, 100 nA} 80 -440 0 0 0.2 0.2 {}
T {equal to the master for exactly 1:1
W*L = 40 um2 for output matching} 920 -440 0 0 0.2 0.2 {}
T {cascode, small to keep pcasc light} 920 -310 0 0 0.2 0.2 {}
T {as MP1} 1320 -430 0 0 0.2 0.2 {}
T {as MPC1} 1320 -310 0 0 0.2 0.2 {}
T {as MP1} 1720 -430 0 0 0.2 0.2 {}
T {as MPC1} 1720 -310 0 0 0.2 0.2 {}
T {as MP1} 2120 -430 0 0 0.2 0.2 {}
T {as MPC1} 2120 -310 0 0 0.2 0.2 {}
N -20 230 -20 250 {}
N -20 170 -20 140 {}
N -20 140 40 140 {}
N 40 140 40 200 {}
N -20 140 -120 140 {}
N 20 200 40 200 {}
N 40 200 360 200 {}
N 420 -450 420 -470 {}
N 420 230 420 250 {}
N 360 200 380 200 {}
N 360 200 360 300 {}
N 420 -390 420 -360 {}
N 420 -360 420 30 {}
N 380 -420 360 -420 {}
N 360 -420 360 -360 {}
N 360 -360 420 -360 {}
N 360 -420 360 -520 {}
N 420 90 420 170 {}
N 820 -450 820 -470 {}
N 360 -520 760 -520 {}
N 780 -420 760 -420 {}
N 760 -420 760 -520 {}
N 820 -390 820 -330 {}
N 780 -300 760 -300 {}
N 760 -300 760 -190 {}
N 820 -270 820 -230 {}
N 820 -230 860 -230 {}
N 1220 -450 1220 -470 {}
N 760 -520 1160 -520 {}
N 1180 -420 1160 -420 {}
N 1160 -420 1160 -520 {}
N 1220 -390 1220 -330 {}
N 1180 -300 1160 -300 {}
N 1160 -300 1160 -190 {}
N 1220 -270 1220 -230 {}
N 1220 -230 1260 -230 {}
N 1620 -450 1620 -470 {}
N 1160 -520 1560 -520 {}
N 1580 -420 1560 -420 {}
N 1560 -420 1560 -520 {}
N 1620 -390 1620 -330 {}
N 1580 -300 1560 -300 {}
N 1560 -300 1560 -190 {}
N 1620 -270 1620 -230 {}
N 1620 -230 1660 -230 {}
N 2020 -450 2020 -470 {}
N 1560 -520 1960 -520 {}
N 1980 -420 1960 -420 {}
N 1960 -420 1960 -520 {}
N 2020 -390 2020 -330 {}
N 1980 -300 1960 -300 {}
N 1960 -300 1960 -190 {}
N 2020 -270 2020 -230 {}
N 2020 -230 2060 -230 {}
N 2520 -450 2520 -470 {}
N 2520 230 2520 250 {}
N 2520 -390 2520 -360 {}
N 2520 -360 2520 -330 {}
N 2480 -420 2460 -420 {}
N 2460 -420 2460 -360 {}
N 2460 -360 2520 -360 {}
N 2520 -270 2520 -240 {}
N 2520 -240 2520 -190 {}
N 2520 -190 2520 170 {}
N 2480 -300 2460 -300 {}
N 2460 -300 2460 -240 {}
N 2460 -240 2520 -240 {}
N 2520 -190 1960 -190 {}
N 1960 -190 1560 -190 {}
N 1560 -190 1160 -190 {}
N 1160 -190 760 -190 {}
N 2480 200 2460 200 {}
N 2460 200 2460 300 {}
N 2460 300 360 300 {}
N 2920 -450 2920 -470 {}
N 2920 230 2920 250 {}
N 2460 -420 2460 -500 {}
N 2460 -500 2860 -500 {}
N 2860 -500 2860 -420 {}
N 2860 -420 2880 -420 {}
N 2920 -390 2920 0 {}
N 2920 0 2920 30 {}
N 2880 60 2860 60 {}
N 2860 60 2860 0 {}
N 2860 0 2920 0 {}
N 2920 90 2920 140 {}
N 2920 140 2920 170 {}
N 2880 200 2860 200 {}
N 2860 200 2860 140 {}
N 2860 140 2920 140 {}
C {devices/iopin.sym} -120 -560 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -120 -520 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -120 140 0 1 {name=p2 lab=itrim}
C {devices/iopin.sym} 860 -230 0 0 {name=p3 lab=iout0}
C {devices/iopin.sym} 1260 -230 0 0 {name=p4 lab=iout1}
C {devices/iopin.sym} 1660 -230 0 0 {name=p5 lab=iout2}
C {devices/iopin.sym} 2060 -230 0 0 {name=p6 lab=iout3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 1 {name=MN1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN2C
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=MN3
l=5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -420 0 0 {name=MPBA
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=MPBB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -420 0 0 {name=MPB2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 60 0 0 {name=MNBB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 200 0 0 {name=MNBA
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MP0
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -420 0 0 {name=MP1
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPC1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -420 0 0 {name=MP2
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPC2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -420 0 0 {name=MP3
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MPC3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -420 0 0 {name=MP4
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MPC4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 60 0 0 {name=l8 sig_type=std_logic lab=ncasc}
C {devices/lab_wire.sym} 420 130 0 0 {name=w9 sig_type=std_logic lab=nmid}
C {devices/lab_wire.sym} 420 -100 0 0 {name=w10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 820 -360 0 0 {name=w14 sig_type=std_logic lab=pmid0}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1220 -360 0 0 {name=w18 sig_type=std_logic lab=pmid1}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1620 -360 0 0 {name=w22 sig_type=std_logic lab=pmid2}
C {devices/lab_pin.sym} 2020 -470 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2020 -360 0 0 {name=w26 sig_type=std_logic lab=pmid3}
C {devices/lab_wire.sym} 600 -520 0 0 {name=w27 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2520 -470 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2300 -190 0 0 {name=w33 sig_type=std_logic lab=pcasc}
C {devices/lab_wire.sym} 1200 300 0 0 {name=w34 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 2920 -470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 250 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2700 -500 0 0 {name=w40 sig_type=std_logic lab=pstack}
C {devices/lab_wire.sym} 2920 -200 0 0 {name=w41 sig_type=std_logic lab=ncasc}
C {devices/lab_wire.sym} 2890 140 0 0 {name=w42 sig_type=std_logic lab=nstack}

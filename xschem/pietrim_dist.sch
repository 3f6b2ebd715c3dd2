v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pietrim_dist: itrim in, four cascoded 1:1 outputs} -520 -720 0 0 0.4 0.4 {}
T {input diode, longest single segment for matching
keeps the itrim pin one VGS above vss} 60 225 0 0 0.2 0.2 {}
T {same as MN1, 1:1 master current} 460 225 0 0 0.2 0.2 {}
T {cascode, holds MN2 drain near one VGS like MN1
small to keep ncasc light} 460 65 0 0 0.2 0.2 {}
T {about 0.2 itrim into the pmos stack
narrow to keep itrim light} 860 225 0 0 0.2 0.2 {}
T {stack top, about one master VSG} 860 -495 0 0 0.2 0.2 {}
T {stack bottom, one cascode VSG
same source-bulk bias as MPC1 to MPC4} 860 -315 0 0 0.2 0.2 {}
T {about 15 nA into the nmos stack} 1260 -495 0 0 0.2 0.2 {}
T {stack top, one MN2C VGS} 1260 65 0 0 0.2 0.2 {}
T {stack bottom, about one MN1 VGS} 1260 225 0 0 0.2 0.2 {}
T {master diode, same two 2u/10u fingers
as an output, 100 nA} 460 -495 0 0 0.2 0.2 {}
T {equal to the master for exactly 1:1
W*L = 40 um2 for output matching} 1660 -495 0 0 0.2 0.2 {}
T {cascode, small to keep pcasc light} 1660 -315 0 0 0.2 0.2 {}
T {as MP1} 2060 -495 0 0 0.2 0.2 {}
T {as MPC1} 2060 -315 0 0 0.2 0.2 {}
T {as MP1} 2460 -495 0 0 0.2 0.2 {}
T {as MPC1} 2460 -315 0 0 0.2 0.2 {}
T {as MP1} 2860 -495 0 0 0.2 0.2 {}
T {as MPC1} 2860 -315 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -640 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -480 -600 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -480 -560 0 0 {name=p2 lab=itrim}
C {devices/iopin.sym} -480 -520 0 0 {name=p3 lab=iout0}
C {devices/iopin.sym} -480 -480 0 0 {name=p4 lab=iout1}
C {devices/iopin.sym} -480 -440 0 0 {name=p5 lab=iout2}
C {devices/iopin.sym} -480 -400 0 0 {name=p6 lab=iout3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l5 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=MN2C
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 110 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 140 0 0 {name=l10 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 420 170 0 0 {name=l11 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 420 140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN3
l=5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 0 {name=l13 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 780 300 0 0 {name=l14 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 820 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -420 0 0 {name=MPBA
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l18 sig_type=std_logic lab=pstack}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l19 sig_type=std_logic lab=pstack}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=MPBB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l21 sig_type=std_logic lab=pstack}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l22 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l23 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -420 0 0 {name=MPB2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l26 sig_type=std_logic lab=pstack}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l27 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=MNBB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l29 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l30 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l31 sig_type=std_logic lab=nstack}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNBA
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=nstack}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=nstack}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MP0
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l39 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -420 0 0 {name=MP1
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l43 sig_type=std_logic lab=pmid0}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -240 0 0 {name=MPC1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l45 sig_type=std_logic lab=pmid0}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l46 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l47 sig_type=std_logic lab=iout0}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -420 0 0 {name=MP2
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -450 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l50 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2020 -390 0 0 {name=l51 sig_type=std_logic lab=pmid1}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -240 0 0 {name=MPC2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l53 sig_type=std_logic lab=pmid1}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l54 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2020 -210 0 0 {name=l55 sig_type=std_logic lab=iout1}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -420 0 0 {name=MP3
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -450 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l58 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2420 -390 0 0 {name=l59 sig_type=std_logic lab=pmid2}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -240 0 0 {name=MPC3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l61 sig_type=std_logic lab=pmid2}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l62 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2420 -210 0 0 {name=l63 sig_type=std_logic lab=iout2}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -420 0 0 {name=MP4
l=10u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -450 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -420 0 0 {name=l66 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2820 -390 0 0 {name=l67 sig_type=std_logic lab=pmid3}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -240 0 0 {name=MPC4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=l69 sig_type=std_logic lab=pmid3}
C {devices/lab_pin.sym} 2780 -240 0 0 {name=l70 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2820 -210 0 0 {name=l71 sig_type=std_logic lab=iout3}
C {devices/lab_pin.sym} 2820 -240 0 1 {name=l72 sig_type=std_logic lab=vdd}

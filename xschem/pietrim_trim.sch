v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5-bit trim mirror} -440 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=loop_in}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=trim0}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=trim1}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=trim2}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=trim3}
C {devices/iopin.sym} -400 -120 0 0 {name=p9 lab=trim4}
C {devices/iopin.sym} -400 -80 0 0 {name=p10 lab=itrim}
C {devices/iopin.sym} -400 -40 0 0 {name=p11 lab=tref}
C {devices/iopin.sym} -400 0 0 0 {name=p12 lab=py}
C {devices/iopin.sym} -400 40 0 0 {name=p13 lab=pq}
T {reference and feed} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MR[43:0]
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {44 separate units on the 78 nA feed, so each
mismatches on its own; 56 units give about 100 nA at tt} -60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cascode on vbf: the feed drain
stays near 0.5 V when vdd moves,
and out of GIDL} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MF
l=10u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 20 410 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 380 0 0 {name=l11 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 20 380 0 1 {name=l12 sig_type=std_logic lab=vss}
T {two fingers of core M4,
40u/10u each: 2 x I4} -60 430 0 0 0.2 0.2 {}
T {trim array} 240 -180 0 0 0.3 0.3 {}
T {unit 2u/8u, 3.3 % sigma} 400 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=MB
l=8u
w=2u
ng=1
m=40
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l14 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l15 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {40 units,
always on} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 0 {name=MU0
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l18 sig_type=std_logic lab=seg0}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l19 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 unit, on
with trim0 high} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -60 0 0 {name=MU1
l=8u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l22 sig_type=std_logic lab=seg1}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l23 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 units, on
with trim1 high} 680 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -60 0 0 {name=MU2
l=8u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l26 sig_type=std_logic lab=seg2}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l27 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4 units, on
with trim2 high} 900 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -60 0 0 {name=MU3
l=8u
w=2u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l30 sig_type=std_logic lab=seg3}
C {devices/lab_pin.sym} 1160 -60 0 0 {name=l31 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {8 units, on
with trim3 high} 1120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MU4
l=8u
w=2u
ng=1
m=16
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l34 sig_type=std_logic lab=seg4}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l35 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {16 units, on
with trim4 low} 1340 -10 0 0 0.2 0.2 {}
T {segment steering} 480 100 0 0 0.3 0.3 {}
T {Every unit stays on tref and a segment's drain is steered to isum or dsum, both held one cascode VSG
below vcasc, so unit drains follow vdd and a code change moves no charge onto tref.} 480 580 0 0 0.2 0.2 {}
T {switch drive} 480 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MS0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 0 1 {name=l37 sig_type=std_logic lab=seg0}
C {devices/lab_pin.sym} 540 230 0 1 {name=l38 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 500 200 0 0 {name=l39 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 540 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {0.3u/1u PMOS to isum,
full gate drive, < 1 mV drop} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MH0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 370 0 1 {name=l41 sig_type=std_logic lab=seg0}
C {devices/lab_pin.sym} 540 430 0 1 {name=l42 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 500 400 0 0 {name=l43 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 540 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {0.3u/1u PMOS steers
an off segment to dsum} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 760 0 0 {name=MIP0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 730 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 790 0 1 {name=l46 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 500 760 0 0 {name=l47 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 540 760 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {minimum static
inverter} 460 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 960 0 0 {name=MIN0
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 930 0 1 {name=l49 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 540 990 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 960 0 0 {name=l51 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 540 960 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 200 0 0 {name=MS1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 170 0 1 {name=l53 sig_type=std_logic lab=seg1}
C {devices/lab_pin.sym} 760 230 0 1 {name=l54 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 720 200 0 0 {name=l55 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 760 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 400 0 0 {name=MH1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 370 0 1 {name=l57 sig_type=std_logic lab=seg1}
C {devices/lab_pin.sym} 760 430 0 1 {name=l58 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 720 400 0 0 {name=l59 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 760 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 760 0 0 {name=MIP1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 730 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 790 0 1 {name=l62 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 720 760 0 0 {name=l63 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 760 760 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 960 0 0 {name=MIN1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 930 0 1 {name=l65 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 760 990 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 960 0 0 {name=l67 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 760 960 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MS2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 170 0 1 {name=l69 sig_type=std_logic lab=seg2}
C {devices/lab_pin.sym} 980 230 0 1 {name=l70 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 940 200 0 0 {name=l71 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 980 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MH2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 370 0 1 {name=l73 sig_type=std_logic lab=seg2}
C {devices/lab_pin.sym} 980 430 0 1 {name=l74 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 940 400 0 0 {name=l75 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 980 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 760 0 0 {name=MIP2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 730 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 790 0 1 {name=l78 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 940 760 0 0 {name=l79 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 980 760 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 960 0 0 {name=MIN2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 930 0 1 {name=l81 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 980 990 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 960 0 0 {name=l83 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 980 960 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 200 0 0 {name=MS3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l85 sig_type=std_logic lab=seg3}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l86 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l87 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 400 0 0 {name=MH3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l89 sig_type=std_logic lab=seg3}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l90 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l91 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1200 400 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 760 0 0 {name=MIP3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 790 0 1 {name=l94 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1160 760 0 0 {name=l95 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1200 760 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 960 0 0 {name=MIN3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l97 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1200 990 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 960 0 0 {name=l99 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1200 960 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MS4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l101 sig_type=std_logic lab=seg4}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l102 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l103 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MH4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l105 sig_type=std_logic lab=seg4}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l106 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l107 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 760 0 0 {name=MIP4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l110 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l111 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 960 0 0 {name=MIN4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l113 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l115 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l116 sig_type=std_logic lab=vss}
T {cascodes and their bias} 1640 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -60 0 0 {name=MCI
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l400 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l401 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l402 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l403 sig_type=std_logic lab=vdd}
T {cascode to itrim on py, two core diodes
below vdd: isum sits about 0.55 V under vdd} 1760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 140 0 0 {name=MCD
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l404 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l405 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l406 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l407 sig_type=std_logic lab=vdd}
T {the same cascode for the off
segments, into vss} 1760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 340 0 0 {name=MPB
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l409 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l410 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l411 sig_type=std_logic lab=vdd}
T {M2 copy, W/L 0.25: about I4/8} 1760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 480 0 0 {name=MNB1
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l412 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l413 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l414 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l415 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 620 0 0 {name=MNB2
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l416 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l417 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l418 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l419 sig_type=std_logic lab=vss}
T {two NMOS diodes put vbf about
1.1 V over vss for the MC cascode} 1760 540 0 0 0.2 0.2 {}

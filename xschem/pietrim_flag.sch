v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pietrim_flag: bias-ready flag} -560 -1400 0 0 0.5 0.5 {}
T {core condition} -40 -800 0 0 0.4 0.4 {}
T {reference condition} 560 -1280 0 0 0.4 0.4 {}
T {core first stage} 1160 -560 0 0 0.4 0.4 {}
T {reference first stage} 1660 -560 0 0 0.4 0.4 {}
T {output NOR} 2160 -920 0 0 0.4 0.4 {}
T {power-on hold} 2760 -560 0 0 0.4 0.4 {}
T {The cascodes keep the copy drains off dec_core and dec_ref, and} -40 300 0 0 0.25 0.25 {}
T {the clamps stop both nodes near 1 V, so a dip in tref reaches} -40 330 0 0 0.25 0.25 {}
T {the 0.5 V trip in one to two microseconds.} -40 360 0 0 0.25 0.25 {}
T {The output pull-up hangs on tref, so rdy cannot rise} 2160 380 0 0 0.25 0.25 {}
T {before the reference has started to slew.} 2160 410 0 0 0.25 0.25 {}
T {st lags a fast supply ramp, so por is coupled to vdd} 2760 -160 0 0 0.25 0.25 {}
T {and holds rdy low until the core pulls loop_in up.} 2760 -130 0 0 0.25 0.25 {}
T {three 16.9u/10u in series, 507 um2, W/L 0.56 against M4's 4} 150 68 0 0 0.25 0.25 {}
T {M4 family, L = 10u like M4} 150 -52 0 0 0.25 0.25 {}
T {two 45u/10u in series, 900 um2, the
copy's 14 units sit 13 % above it} 750 -52 0 0 0.25 0.25 {}
T {M2 copy, four 10.8u/8u in series like M2, 346 um2} 150 -712 0 0 0.25 0.25 {}
T {the sink W puts it 22 % above the sink,
over 7 sigma of M2, M4, copy and sink} 150 -592 0 0 0.25 0.25 {}
T {fourteen tref units, one instance each} 750 -1192 0 0 0.25 0.25 {}
T {about 1.3 % sigma, 13 % above the sink} 750 -1072 0 0 0.25 0.25 {}
T {cascode hides the copy drains} 150 -232 0 0 0.25 0.25 {}
T {cascode hides the unit drains} 750 -352 0 0 0.25 0.25 {}
T {two diodes hold dec_core near 1 V} 1350 -172 0 0 0.25 0.25 {}
T {about 4 nA from pq} 1350 -472 0 0 0.25 0.25 {}
T {trip near 0.5 V, small gate} 1350 -352 0 0 0.25 0.25 {}
T {two diodes hold dec_ref near 1 V} 1850 -172 0 0 0.25 0.25 {}
T {about 4 nA from pq} 1850 -472 0 0 0.25 0.25 {}
T {trip near 0.5 V, small gate} 1850 -352 0 0 0.25 0.25 {}
T {about 15 nA from tref} 2350 -832 0 0 0.25 0.25 {}
T {series pull-up, W/L 2 each} 2350 -712 0 0 0.25 0.25 {}
T {W/L 2, beats the pull-up at 0.5 V} 2350 -172 0 0 0.25 0.25 {}
T {clears por with about 10 nA} 2950 -272 0 0 0.25 0.25 {}
T {37 fF MIM to vdd} 2950 -472 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -1150 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 -1100 0 0 {name=p3 lab=loop_in}
C {devices/iopin.sym} -500 -1050 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} -500 -1000 0 0 {name=p5 lab=pq}
C {devices/iopin.sym} -500 -950 0 0 {name=p6 lab=tref}
C {devices/iopin.sym} -500 -900 0 0 {name=p7 lab=st}
C {devices/iopin.sym} -500 -850 0 0 {name=p8 lab=rdy}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNC1
l=10u
w=16.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=sink_core1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNC2
l=10u
w=16.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=sink_core2}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=sink_core1}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MNC3
l=10u
w=16.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=dec_core}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l10 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=sink_core2}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNR1
l=10u
w=45u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=sink_ref1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MNR3
l=10u
w=45u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l21 sig_type=std_logic lab=dec_ref}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l22 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l23 sig_type=std_logic lab=sink_ref1}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MPC1
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l26 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l27 sig_type=std_logic lab=stack_core1}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -580 0 0 {name=MPC2
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l29 sig_type=std_logic lab=stack_core1}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l30 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l31 sig_type=std_logic lab=stack_core2}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MPC3
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l33 sig_type=std_logic lab=stack_core2}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l34 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l35 sig_type=std_logic lab=stack_core3}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MPC4
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l37 sig_type=std_logic lab=stack_core3}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l38 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l39 sig_type=std_logic lab=copy_core}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1180 0 0 {name=MPR1
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -1180 0 0 {name=l42 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 620 -1150 0 1 {name=l43 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 620 -1180 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1060 0 0 {name=MPR2
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1090 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -1060 0 0 {name=l46 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l47 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 620 -1060 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -940 0 0 {name=MPR3
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -940 0 0 {name=l50 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 620 -910 0 1 {name=l51 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 620 -940 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -820 0 0 {name=MPR4
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -820 0 0 {name=l54 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 620 -790 0 1 {name=l55 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 620 -820 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=MPR5
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l58 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l59 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -580 0 0 {name=MPR6
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l62 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l63 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -460 0 0 {name=MPR7
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l66 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l67 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1180 0 0 {name=MPR8
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1210 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -1180 0 0 {name=l202 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 920 -1150 0 1 {name=l203 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 920 -1180 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1060 0 0 {name=MPR9
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1090 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -1060 0 0 {name=l206 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l207 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 920 -1060 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -940 0 0 {name=MPR10
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -940 0 0 {name=l210 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 920 -910 0 1 {name=l211 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 920 -940 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -820 0 0 {name=MPR11
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -820 0 0 {name=l302 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 920 -790 0 1 {name=l303 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 920 -820 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MPR12
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l306 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l307 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -580 0 0 {name=MPR13
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -610 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l310 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l311 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -460 0 0 {name=MPR14
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l314 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l315 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MQC
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l69 sig_type=std_logic lab=copy_core}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l70 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l71 sig_type=std_logic lab=dec_core}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -340 0 0 {name=MQR
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l73 sig_type=std_logic lab=copy_ref}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l74 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l75 sig_type=std_logic lab=dec_ref}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -160 0 0 {name=MKC1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l77 sig_type=std_logic lab=dec_core}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l78 sig_type=std_logic lab=dec_core}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l79 sig_type=std_logic lab=clamp_core}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -40 0 0 {name=MKC2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l81 sig_type=std_logic lab=clamp_core}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l82 sig_type=std_logic lab=clamp_core}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -460 0 0 {name=MHC
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l86 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l87 sig_type=std_logic lab=stage_core}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -340 0 0 {name=MICN
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l89 sig_type=std_logic lab=stage_core}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l90 sig_type=std_logic lab=dec_core}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -160 0 0 {name=MKR1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l93 sig_type=std_logic lab=dec_ref}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l94 sig_type=std_logic lab=dec_ref}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l95 sig_type=std_logic lab=clamp_ref}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -40 0 0 {name=MKR2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l97 sig_type=std_logic lab=clamp_ref}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l98 sig_type=std_logic lab=clamp_ref}
C {devices/lab_pin.sym} 1720 -10 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -460 0 0 {name=MHR
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -490 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -460 0 0 {name=l102 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l103 sig_type=std_logic lab=stage_ref}
C {devices/lab_pin.sym} 1720 -460 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -340 0 0 {name=MIRN
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l105 sig_type=std_logic lab=stage_ref}
C {devices/lab_pin.sym} 1680 -340 0 0 {name=l106 sig_type=std_logic lab=dec_ref}
C {devices/lab_pin.sym} 1720 -310 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -340 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -820 0 0 {name=MHO
l=2u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -850 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -820 0 0 {name=l110 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 2220 -790 0 1 {name=l111 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 2220 -820 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -700 0 0 {name=MOP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l113 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l114 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l115 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -580 0 0 {name=MOP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -610 0 1 {name=l117 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 2180 -580 0 0 {name=l118 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 2220 -550 0 1 {name=l119 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 2220 -580 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -460 0 0 {name=MOP3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l121 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l122 sig_type=std_logic lab=stage_core}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l123 sig_type=std_logic lab=nor3}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -340 0 0 {name=MOP4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l125 sig_type=std_logic lab=nor3}
C {devices/lab_pin.sym} 2180 -340 0 0 {name=l126 sig_type=std_logic lab=stage_ref}
C {devices/lab_pin.sym} 2220 -310 0 1 {name=l127 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2220 -340 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -160 0 0 {name=MON1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -190 0 1 {name=l129 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2180 -160 0 0 {name=l130 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -160 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -40 0 0 {name=MON2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l133 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l134 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 80 0 0 {name=MON3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l137 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2180 80 0 0 {name=l138 sig_type=std_logic lab=stage_core}
C {devices/lab_pin.sym} 2220 110 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MON4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l141 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l142 sig_type=std_logic lab=stage_ref}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -260 0 0 {name=MPD
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -290 0 1 {name=l145 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 2780 -260 0 0 {name=l146 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -260 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 -460 0 0 {name=CP
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 -490 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 -430 0 1 {name=l150 sig_type=std_logic lab=por}

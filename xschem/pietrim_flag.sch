v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pietrim_flag: bias-ready flag} -220 -1140 0 0 0.5 0.5 {}
T {core condition} -60 -900 0 0 0.4 0.4 {}
T {reference condition} 3140 -920 0 0 0.4 0.4 {}
T {core first stage} 440 -420 0 0 0.4 0.4 {}
T {reference first stage} 2160 -420 0 0 0.4 0.4 {}
T {NOR, current-starved} 1300 -760 0 0 0.4 0.4 {}
T {power-on hold} 1960 -740 0 0 0.4 0.4 {}
T {The cascodes keep the copy drains off dec_core and dec_ref, and} -40 400 0 0 0.25 0.25 {}
T {the clamps stop both nodes near 1 V, so a dip in tref reaches} -40 430 0 0 0.25 0.25 {}
T {the 0.5 V trip in one to two microseconds.} -40 460 0 0 0.25 0.25 {}
T {The core first stage waits about 12 us before it reports not ready, so the} -40 520 0 0 0.25 0.25 {}
T {lag of pq on a 10 us supply edge does not drop rdy. Faster edges are left} -40 550 0 0 0.25 0.25 {}
T {to the falling-edge detector.} -40 580 0 0 0.25 0.25 {}
T {The NOR's pull-up hangs on tref, so settled cannot rise} 1240 400 0 0 0.25 0.25 {}
T {before the reference has started to slew.} 1240 430 0 0 0.25 0.25 {}
T {st lags a fast supply ramp, so por is coupled to vdd} 1960 -690 0 0 0.25 0.25 {}
T {and holds settled low until the core pulls loop_in up.} 1960 -660 0 0 0.25 0.25 {}
T {three 16.9u/10u in series, 507 um2,
W/L 0.56 against M4's 4} 120 70 0 0 0.25 0.25 {}
T {M4 family, L = 10u like M4} 120 -50 0 0 0.25 0.25 {}
T {two 45u/10u in series, 900 um2, the
copy's 14 units sit 13 % above it} 3280 60 0 0 0.25 0.25 {}
T {M2 copy, four 10.8u/8u in series
like M2, 346 um2} 120 -720 0 0 0.25 0.25 {}
T {the sink W puts it 22 % above the
sink, over 7 sigma of M2, M4, copy
and sink} 120 -600 0 0 0.25 0.25 {}
T {fourteen tref units, one instance each} 4360 -720 0 0 0.25 0.25 {}
T {about 1.3 % sigma, 13 % above the sink} 4360 -500 0 0 0.25 0.25 {}
T {cascode hides the copy drains} 120 -240 0 0 0.25 0.25 {}
T {cascode hides the unit drains} 3280 -240 0 0 0.25 0.25 {}
T {two diodes hold dec_core near 1 V} 620 -60 0 0 0.25 0.25 {}
T {about 1 nA from pq, slow to report a fault} 1120 -280 0 0 0.25 0.25 {}
T {trip near 0.5 V, small gate} 1120 -150 0 0 0.25 0.25 {}
T {24 fF MIM, about 12 us from
ready to not ready} 1420 -160 0 0 0.25 0.25 {}
T {two diodes hold dec_ref near 1 V} 2820 -60 0 0 0.25 0.25 {}
T {about 4 nA from pq} 2400 -280 0 0 0.25 0.25 {}
T {trip near 0.5 V, small gate} 2400 -110 0 0 0.25 0.25 {}
T {about 15 nA from tref} 1740 -640 0 0 0.25 0.25 {}
T {series pull-up, W/L 2 each} 1740 -520 0 0 0.25 0.25 {}
T {W/L 2, beats the pull-up at 0.5 V} 1240 110 0 0 0.25 0.25 {}
T {clears por with about 10 nA} 1960 -300 0 0 0.25 0.25 {}
T {37 fF MIM to vdd} 2040 -460 0 0 0.25 0.25 {}
T {falling-edge detector} 1280 520 0 0 0.4 0.4 {}
T {keeper and push-pull output} 2240 380 0 0 0.4 0.4 {}
T {held stays near vdd while the supply is still. When vdd falls faster than} 1280 1000 0 0 0.25 0.25 {}
T {MFS can discharge CH (about 0.3 V/us), MDT lifts fall and settled is pulled} 1280 1030 0 0 0.25 0.25 {}
T {low, so rdy drops before the outputs sag; 10 us edges do not reach it.} 1280 1060 0 0 0.25 0.25 {}
T {settled has hysteresis through the keeper, so rdy_b and rdy swing rail to} 2240 1000 0 0 0.25 0.25 {}
T {rail and the output stage draws no static current.} 2240 1030 0 0 0.25 0.25 {}
T {weak diode, recharges held
after a rise} 1180 590 0 0 0.25 0.25 {}
T {0.4 to 0.5 nA from tref,
keeps held near vdd} 1500 600 0 0 0.25 0.25 {}
T {24 fF MIM to vss, small so that a 10 us
edge stays under the trip at ff_wcs} 1580 790 0 0 0.25 0.25 {}
T {own n-well on held, small
gate on tref} 1700 700 0 0 0.25 0.25 {}
T {10 to 30 nA from loop_in} 1700 890 0 0 0.25 0.25 {}
T {pulls settled low} 1900 760 0 0 0.25 0.25 {}
T {24 fF MIM, about 1.5 us
of low after a release} 2180 740 0 0 0.25 0.25 {}
T {keeper, weaker than
any NOR input} 2320 520 0 0 0.25 0.25 {}
T {long, so its crowbar stays
small while settled slews} 2460 760 0 0 0.25 0.25 {}
T {1 pF in 0.25 us at 2.2 V} 2660 760 0 0 0.25 0.25 {}
N 20 -730 20 -750 {}
N 20 -670 20 -610 {}
N 20 -550 20 -490 {}
N 20 -430 20 -370 {}
N 20 -310 20 -250 {}
N -120 -700 -40 -700 {}
N -40 -700 -20 -700 {}
N -40 -700 -40 -580 {}
N -40 -580 -20 -580 {}
N -40 -580 -40 -460 {}
N -40 -460 -20 -460 {}
N -40 -460 -40 -340 {}
N -40 -340 -20 -340 {}
N 20 -190 20 -130 {}
N 20 -130 20 -70 {}
N 20 -10 20 50 {}
N 20 110 20 170 {}
N -120 -220 -40 -220 {}
N -40 -220 -20 -220 {}
N -40 -220 -40 -40 {}
N -40 -40 -20 -40 {}
N -40 -40 -40 80 {}
N -40 80 -20 80 {}
N -40 80 -40 200 {}
N -40 200 -20 200 {}
N -40 200 -40 340 {}
N 520 110 520 130 {}
N 1020 -290 1020 -310 {}
N 1020 -100 1020 -80 {}
N 20 -130 520 -130 {}
N 520 -130 980 -130 {}
N 520 -130 520 -100 {}
N 520 -100 520 -70 {}
N 480 -40 460 -40 {}
N 460 -40 460 -100 {}
N 460 -100 520 -100 {}
N 520 -10 520 20 {}
N 520 20 520 50 {}
N 480 80 460 80 {}
N 460 80 460 20 {}
N 460 20 520 20 {}
N 1020 -230 1020 -200 {}
N 1020 -200 1020 -160 {}
N 1620 -650 1620 -670 {}
N 1620 -590 1620 -530 {}
N 1620 -470 1620 -410 {}
N 1620 -350 1620 -290 {}
N 1620 -230 1620 -170 {}
N 1580 -500 1500 -500 {}
N 1020 -200 1400 -200 {}
N 1400 -200 1560 -200 {}
N 1400 -200 1400 -180 {}
N 1560 -200 1560 -260 {}
N 1560 -260 1580 -260 {}
N 1320 60 1320 80 {}
N 1540 60 1540 80 {}
N 1760 60 1760 80 {}
N 1980 60 1980 80 {}
N 1620 -110 1620 -30 {}
N 1320 0 1320 -30 {}
N 1320 -30 1540 -30 {}
N 1540 -30 1620 -30 {}
N 1620 -30 1760 -30 {}
N 1760 -30 1980 -30 {}
N 1980 -30 1980 0 {}
N 1540 0 1540 -30 {}
N 1760 0 1760 -30 {}
N 1980 -30 1980 -70 {}
N 1980 -70 2060 -70 {}
N 1900 -470 1900 -490 {}
N 1900 -260 1900 -240 {}
N 1660 -380 1900 -380 {}
N 1900 -410 1900 -380 {}
N 1900 -380 1900 -320 {}
N 2280 -290 2280 -310 {}
N 2280 -100 2280 -80 {}
N 2720 110 2720 130 {}
N 2280 -230 2280 -200 {}
N 2280 -200 2280 -160 {}
N 2280 -200 1700 -200 {}
N 1700 -200 1700 -140 {}
N 1700 -140 1660 -140 {}
N 2680 -40 2660 -40 {}
N 2660 -40 2660 -100 {}
N 2660 -100 2720 -100 {}
N 2720 -10 2720 20 {}
N 2720 20 2720 50 {}
N 2680 80 2660 80 {}
N 2660 80 2660 20 {}
N 2660 20 2720 20 {}
N 3120 -190 3120 -130 {}
N 3120 -130 3120 -70 {}
N 3120 -130 2720 -130 {}
N 2720 -130 2720 -100 {}
N 2720 -100 2720 -70 {}
N 2720 -130 2320 -130 {}
N 3120 -10 3120 170 {}
N 3160 -220 3180 -220 {}
N 3180 -220 3180 -40 {}
N 3180 -40 3160 -40 {}
N 3180 -40 3180 200 {}
N 3180 200 3160 200 {}
N 3180 200 3180 340 {}
N 3180 340 -40 340 {}
N 20 230 20 280 {}
N 20 280 250 280 {}
N 250 280 3120 280 {}
N 3120 280 3120 230 {}
N 250 280 250 240 {}
N 3180 -730 3180 -750 {}
N 3180 -670 3180 -640 {}
N 3220 -700 3240 -700 {}
N 3240 -700 3240 -800 {}
N 3340 -730 3340 -750 {}
N 3340 -670 3340 -640 {}
N 3380 -700 3400 -700 {}
N 3400 -700 3400 -800 {}
N 3500 -730 3500 -750 {}
N 3500 -670 3500 -640 {}
N 3540 -700 3560 -700 {}
N 3560 -700 3560 -800 {}
N 3660 -730 3660 -750 {}
N 3660 -670 3660 -640 {}
N 3700 -700 3720 -700 {}
N 3720 -700 3720 -800 {}
N 3820 -730 3820 -750 {}
N 3820 -670 3820 -640 {}
N 3860 -700 3880 -700 {}
N 3880 -700 3880 -800 {}
N 3980 -730 3980 -750 {}
N 3980 -670 3980 -640 {}
N 4020 -700 4040 -700 {}
N 4040 -700 4040 -800 {}
N 4140 -730 4140 -750 {}
N 4140 -670 4140 -640 {}
N 4180 -700 4200 -700 {}
N 4200 -700 4200 -800 {}
N 4200 -700 4200 -580 {}
N 3120 -640 3180 -640 {}
N 3180 -640 3340 -640 {}
N 3340 -640 3500 -640 {}
N 3500 -640 3660 -640 {}
N 3660 -640 3820 -640 {}
N 3820 -640 3980 -640 {}
N 3980 -640 4140 -640 {}
N 3240 -800 3400 -800 {}
N 3400 -800 3560 -800 {}
N 3560 -800 3720 -800 {}
N 3720 -800 3880 -800 {}
N 3880 -800 4040 -800 {}
N 4040 -800 4200 -800 {}
N 3180 -510 3180 -530 {}
N 3180 -450 3180 -420 {}
N 3220 -480 3240 -480 {}
N 3240 -480 3240 -580 {}
N 3340 -510 3340 -530 {}
N 3340 -450 3340 -420 {}
N 3380 -480 3400 -480 {}
N 3400 -480 3400 -580 {}
N 3500 -510 3500 -530 {}
N 3500 -450 3500 -420 {}
N 3540 -480 3560 -480 {}
N 3560 -480 3560 -580 {}
N 3660 -510 3660 -530 {}
N 3660 -450 3660 -420 {}
N 3700 -480 3720 -480 {}
N 3720 -480 3720 -580 {}
N 3820 -510 3820 -530 {}
N 3820 -450 3820 -420 {}
N 3860 -480 3880 -480 {}
N 3880 -480 3880 -580 {}
N 3980 -510 3980 -530 {}
N 3980 -450 3980 -420 {}
N 4020 -480 4040 -480 {}
N 4040 -480 4040 -580 {}
N 4140 -510 4140 -530 {}
N 4140 -450 4140 -420 {}
N 4180 -480 4200 -480 {}
N 4200 -480 4200 -580 {}
N 3120 -420 3180 -420 {}
N 3180 -420 3340 -420 {}
N 3340 -420 3500 -420 {}
N 3500 -420 3660 -420 {}
N 3660 -420 3820 -420 {}
N 3820 -420 3980 -420 {}
N 3980 -420 4140 -420 {}
N 3240 -580 3400 -580 {}
N 3400 -580 3560 -580 {}
N 3560 -580 3720 -580 {}
N 3720 -580 3880 -580 {}
N 3880 -580 4040 -580 {}
N 4040 -580 4200 -580 {}
N 3120 -640 3120 -420 {}
N 3120 -420 3120 -250 {}
N 4200 -800 4280 -800 {}
N 3240 -800 1680 -800 {}
N 1680 -800 1680 -620 {}
N 1680 -620 1660 -620 {}
N 1280 660 1300 660 {}
N 1280 660 1280 720 {}
N 1280 720 1340 720 {}
N 1340 690 1340 720 {}
N 1480 690 1480 720 {}
N 1340 720 1480 720 {}
N 1480 720 1560 720 {}
N 1560 720 1560 760 {}
N 1560 720 1680 720 {}
N 1680 720 1680 730 {}
N 1680 790 1680 850 {}
N 1680 850 1680 870 {}
N 1680 850 1900 850 {}
N 1900 850 1900 700 {}
N 1900 700 2020 700 {}
N 2060 -70 2060 640 {}
N 2060 640 2060 670 {}
N 2060 730 2060 750 {}
N 2060 640 2160 640 {}
N 2160 640 2160 660 {}
N 2160 640 2300 640 {}
N 2300 610 2300 640 {}
N 2300 640 2400 640 {}
N 2400 600 2400 640 {}
N 2400 640 2400 700 {}
N 2440 630 2440 650 {}
N 2440 650 2440 670 {}
N 2440 650 2560 650 {}
N 2560 650 2600 650 {}
N 2600 600 2600 650 {}
N 2600 650 2600 700 {}
N 2640 630 2640 650 {}
N 2640 650 2640 670 {}
N 2640 650 2740 650 {}
N 2560 650 2560 480 {}
N 2560 480 2240 480 {}
N 2240 480 2240 580 {}
N 2240 580 2260 580 {}
C {devices/iopin.sym} -200 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -960 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -120 -220 0 1 {name=p3 lab=loop_in}
C {devices/iopin.sym} 250 240 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} -120 -700 0 1 {name=p5 lab=pq}
C {devices/iopin.sym} 4280 -800 0 0 {name=p6 lab=tref}
C {devices/iopin.sym} 1500 -500 0 1 {name=p7 lab=st}
C {devices/iopin.sym} 2740 650 0 0 {name=p8 lab=rdy}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNC1
l=10u
w=16.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNC2
l=10u
w=16.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MNC3
l=10u
w=16.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 200 0 1 {name=MNR1
l=10u
w=45u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -40 0 1 {name=MNR3
l=10u
w=45u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MPC1
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -580 0 0 {name=MPC2
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MPC3
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MPC4
l=8u
w=10.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -700 0 1 {name=MPR1
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -700 0 1 {name=MPR2
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -700 0 1 {name=MPR3
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -700 0 1 {name=MPR4
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -700 0 1 {name=MPR5
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -700 0 1 {name=MPR6
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 -700 0 1 {name=MPR7
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -480 0 1 {name=MPR8
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -480 0 1 {name=MPR9
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -480 0 1 {name=MPR10
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -480 0 1 {name=MPR11
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -480 0 1 {name=MPR12
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -480 0 1 {name=MPR13
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 -480 0 1 {name=MPR14
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MQC
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 -220 0 1 {name=MQR
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -40 0 0 {name=MKC1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 0 {name=MKC2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=MHC
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -130 0 0 {name=MICN
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -40 0 0 {name=MKR1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 80 0 0 {name=MKR2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -260 0 1 {name=MHR
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -130 0 1 {name=MIRN
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -620 0 1 {name=MHO
l=2u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=MOP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -380 0 1 {name=MOP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -260 0 0 {name=MOP3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -140 0 1 {name=MOP4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 30 0 0 {name=MON1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 30 0 0 {name=MON2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 30 0 0 {name=MON3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 30 0 0 {name=MON4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -290 0 0 {name=MPD
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1900 -440 0 0 {name=CP
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 20 -640 0 0 {name=w10 sig_type=std_logic lab=stack_core1}
C {devices/lab_wire.sym} 20 -520 0 0 {name=w11 sig_type=std_logic lab=stack_core2}
C {devices/lab_wire.sym} 20 -400 0 0 {name=w12 sig_type=std_logic lab=stack_core3}
C {devices/lab_wire.sym} 20 -280 0 0 {name=w13 sig_type=std_logic lab=copy_core}
C {devices/lab_wire.sym} 20 20 0 0 {name=w14 sig_type=std_logic lab=sink_core2}
C {devices/lab_wire.sym} 20 140 0 0 {name=w15 sig_type=std_logic lab=sink_core1}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 80 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 130 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l23 sig_type=std_logic lab=pq}
C {devices/lab_wire.sym} 250 -130 0 0 {name=w24 sig_type=std_logic lab=dec_core}
C {devices/lab_wire.sym} 520 0 0 0 {name=w25 sig_type=std_logic lab=clamp_core}
C {devices/lab_pin.sym} 1620 -670 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1620 -560 0 0 {name=w32 sig_type=std_logic lab=pullup}
C {devices/lab_wire.sym} 1620 -440 0 0 {name=w33 sig_type=std_logic lab=nor1}
C {devices/lab_wire.sym} 1620 -320 0 0 {name=w34 sig_type=std_logic lab=nor2}
C {devices/lab_wire.sym} 1620 -200 0 0 {name=w35 sig_type=std_logic lab=nor3}
C {devices/lab_wire.sym} 1200 -200 0 0 {name=w36 sig_type=std_logic lab=stage_core}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l37 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l40 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l43 sig_type=std_logic lab=stage_core}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 80 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l46 sig_type=std_logic lab=stage_ref}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 80 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1420 -30 0 0 {name=w49 sig_type=std_logic lab=settled}
C {devices/lab_pin.sym} 1900 -490 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 -290 0 0 {name=l51 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1900 -290 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -240 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1760 -380 0 0 {name=w54 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 2280 -260 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -130 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 80 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -310 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -80 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -260 0 1 {name=l62 sig_type=std_logic lab=pq}
C {devices/lab_wire.sym} 2100 -200 0 0 {name=w63 sig_type=std_logic lab=stage_ref}
C {devices/lab_wire.sym} 2720 0 0 0 {name=w64 sig_type=std_logic lab=clamp_ref}
C {devices/lab_pin.sym} 3120 -220 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -40 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 200 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2900 -130 0 0 {name=w68 sig_type=std_logic lab=dec_ref}
C {devices/lab_wire.sym} 3120 80 0 0 {name=w69 sig_type=std_logic lab=sink_ref1}
C {devices/lab_wire.sym} 1500 340 0 0 {name=w70 sig_type=std_logic lab=loop_in}
C {devices/lab_wire.sym} 1500 280 0 0 {name=w71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3180 -750 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 -750 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 -700 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 -750 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 -700 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 -750 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 -700 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -750 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -700 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -750 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -700 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4140 -750 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4140 -700 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -530 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -480 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 -530 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 -480 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 -530 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 -480 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 -530 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 -480 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -530 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -480 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -530 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -480 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4140 -530 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4140 -480 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3120 -330 0 0 {name=w100 sig_type=std_logic lab=copy_ref}
C {devices/lab_wire.sym} 2400 -800 0 0 {name=w101 sig_type=std_logic lab=tref}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 660 0 0 {name=MCD
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 630 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 660 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 660 0 0 {name=MCH
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 630 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l205 sig_type=std_logic lab=tref}
C {sg13g2_pr/cap_cmim.sym} 1560 790 0 0 {name=CH
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 820 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 760 0 0 {name=MDT
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 760 0 1 {name=l207 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1640 760 0 0 {name=l208 sig_type=std_logic lab=tref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 900 0 0 {name=MFS
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 900 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 900 0 0 {name=l211 sig_type=std_logic lab=loop_in}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 700 0 0 {name=MON5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 700 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 750 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 690 0 0 {name=CS
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 720 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 580 0 0 {name=MKP
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 550 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 580 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 600 0 0 {name=MIP
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 570 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2440 600 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 700 0 0 {name=MIN
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 700 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 730 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 600 0 0 {name=MRP
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 570 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 600 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 700 0 0 {name=MRN
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 700 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 730 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1420 720 0 0 {name=w225 sig_type=std_logic lab=held}
C {devices/lab_wire.sym} 1800 850 0 0 {name=w226 sig_type=std_logic lab=fall}
C {devices/lab_wire.sym} 2220 640 0 0 {name=w227 sig_type=std_logic lab=settled}
C {devices/lab_wire.sym} 2500 650 0 0 {name=w228 sig_type=std_logic lab=rdy_b}
C {sg13g2_pr/cap_cmim.sym} 1400 -150 0 0 {name=CSC
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1780 800 0 0 {name=Cwell_held
m=1
value=8f}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l301 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1780 830 0 0 {name=l302 sig_type=std_logic lab=vss}
T {MDT's own n-well to the substrate, which PSP leaves out:} 1800 760 0 0 0.25 0.25 {}
T {the kit's n-well diode of an estimated 3 x 3 um well gives} 1800 785 0 0 0.25 0.25 {}
T {7 to 8 fF at the 2 to 3.6 V of reverse bias held sees} 1800 810 0 0 0.25 0.25 {}
N 1680 870 1820 870 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=MFT
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l303 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l304 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l305 sig_type=std_logic lab=vss}
T {holds fall low while the core is off,} 1840 860 0 0 0.25 0.25 {}
T {where loop_in leaves it floating} 1840 885 0 0 0.25 0.25 {}

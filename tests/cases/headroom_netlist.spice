* netlist of the headroom listings: a cut-down macro with a kill device and a two-device stack
.subckt core vdd vss loop pq st py
xm2 pq pq vdd vdd sg13_hv_pmos w=8u l=4u
xm4 py loop vss vss sg13_hv_nmos w=10u l=10u
xmk st loop vss vss sg13_hv_nmos w=4u l=10u
xmc st st loop vss sg13_hv_nmos w=1u l=1u
* a series stack from vdd to loop, gates on py; the extractor drew xm1b the other way round
xm1a m1a py vdd vdd sg13_hv_pmos w=0.3u l=7u
xm1b loop py m1a vdd sg13_hv_pmos w=0.3u l=7u
.ends
.subckt dist vdd vss itrim
xmo0 itrim itrim vss vss sg13_hv_nmos w=4u l=10u
.ends
.subckt top vdd vss
xc vdd vss loop pq st py core
xd vdd vss itrim dist
cwire_itrim itrim vss 10f
.ends
.subckt macro vdd vss
xo vdd vss top
.ends
x1 vdd 0 macro

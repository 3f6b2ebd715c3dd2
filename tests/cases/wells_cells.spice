* two cells: core has M3 in a well on its port pq, aux a PMOS in a well on an inner net
.subckt core vdd vss pq py
XM2 pq pq vdd vdd sg13_hv_pmos w=16u l=8u ng=2 m=1
XM3 py py pq pq sg13_hv_pmos w=16u l=8u ng=2 m=1
XM4 py py vss vss sg13_hv_nmos w=4u l=10u ng=1 m=1
.ends
.subckt aux vdd vss out
XMA out out inner inner sg13_hv_pmos
+ w=2u l=2u
XMB inner inner vdd vdd sg13_hv_pmos w=2u l=2u
.ends

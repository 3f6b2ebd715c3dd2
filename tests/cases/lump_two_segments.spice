* two rppd segments in series with their bodies extracted as nets of their own
.subckt cell a b vss
X0 a mid vss rppd l=19.5u w=0.5u
X1 mid b vss rppd l=19.5u w=0.5u
C0 body0 a 1.8e-17
C1 body0 mid 1.8e-17
C2 body0 vss 1.6e-15
C3 body0 body1 5e-16
C4 body1 mid 1.8e-17
C5 body1 b 1.8e-17
C6 body1 vss 1.6e-15
C7 a vss 2f
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
.ends

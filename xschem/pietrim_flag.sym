v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vdd dir=inout}
L 7 130 -70 150 -70 {}
T {vdd} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vss dir=inout}
L 7 130 -50 150 -50 {}
T {vss} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=loop_in dir=inout}
L 7 130 -30 150 -30 {}
T {loop_in} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=tail dir=inout}
L 7 130 -10 150 -10 {}
T {tail} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=pq dir=inout}
L 7 130 10 150 10 {}
T {pq} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=tref dir=inout}
L 7 130 30 150 30 {}
T {tref} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=st dir=inout}
L 7 130 50 150 50 {}
T {st} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=rdy dir=inout}
L 7 130 70 150 70 {}
T {rdy} 125 66 0 1 0.2 0.2 {}

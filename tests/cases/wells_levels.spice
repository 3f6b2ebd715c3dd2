* levels above the two cells, with the core's well diode on the net of its port pq
.subckt pietrim_open vdd vss out
xc vdd vss bias mid core
xa vdd vss out aux
cwire_bias bias vdd 20f
xwell_bias bias vss ddnwpsub w=18.3u l=11.72u
.ends

* Pietrim macro levels above the leaf cells

* Estimated wire loads: about 0.2 fF/um of Metal2 over the expected route lengths between
* blocks (core to trim and flag about 100 um, trim to distribution about 50 um). They are
* estimates for the schematic, not extracted values. tref, py and pq run between vdd lines, so their
* load is to vdd: a load to ground would have to be slewed by their bias currents when the supply moves.

.subckt pietrim_open vdd vss trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy loop_in loop_out
xc vdd vss loop_in loop_out pq st tail py pietrim_core
xt vdd vss loop_in tail trim0 trim1 trim2 trim3 trim4 itrim tref py pq pietrim_trim
xd vdd vss itrim iout0 iout1 iout2 iout3 pietrim_dist
xf vdd vss loop_in tail pq tref st rdy pietrim_flag

* estimated wire loads
cwire_loop_in loop_in vss 20f
cwire_loop_out loop_out vss 20f
cwire_tail tail vss 20f
cwire_pq pq vdd 20f
cwire_st st vss 20f
cwire_tref tref vdd 20f
cwire_py py vdd 20f
cwire_itrim itrim vss 10f

* M3's own n-well on pq (18.3 x 11.72 um, 214.5 um2 and 60.0 um of edge, as drawn in the core's
* layout) and its junction to the substrate, which PSP and Magic's extraction leave out. The kit's
* n-well diode of that size (ddnwpsub w=18.3u l=11.72u) gives 26 to 33 fF over the 1.2 to 3.0 V of
* reverse bias that pq sees in operation, 0 to 70 C, and no leakage above the simulator's gmin. It
* stands here as its largest value, a plain capacitor, because the diode's series resistance
* stalled a supply ramp at 0 C ('timestep too small').
cwell_pq pq vss 33f
.ends

.subckt pietrim vdd vss trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy
xo vdd vss trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy loop loop pietrim_open
.ends

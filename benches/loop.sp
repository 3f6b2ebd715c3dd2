* Pietrim loop: broken-loop transfer curve, loop_in swept from 0 to the supply
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply vdd 0 {vdd}
vloop loop_in 0 0
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy loop_in loop_out pietrim_open

* 1 TOhm shunts, a smaller gmin and more DC iterations let the sweep converge through the start-up region,
* where nodes of the idle core carry picoamperes. Where a point still fails, ngspice falls back on a
* pseudo-transient operating point, which needs gear integration to get through at 70 C.
.option rshunt=1e12 itl1=1000 itl2=200 gmin=1e-13 method=gear

.dc vloop 0 {vdd} 2m

.control
run
wrdata loop.txt v(loop_out)
.endc
.end

* Pietrim core loop: broken-loop transfer curve of the drawn core alone, loop_in swept from 0 to the supply

vsupply vdd 0 {vdd}
vloop loop_in 0 0
x1 vdd 0 loop_in loop_out pq st tail py pietrim_core

* 1 TOhm shunts, a smaller gmin and more DC iterations carry the sweep through the start-up
* region, where nodes of the idle core carry picoamperes.
.option rshunt=1e12 itl1=1000 itl2=200 gmin=1e-13

.dc vloop 0 {vdd} 2m

.control
run
wrdata core_loop.txt v(loop_out)
.endc
.end

* Pietrim headroom: device listing of the settled macro for the saturation margin, and the start node
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16

* The listing is read at the last time point of a settled transient, never from a lone
* operating point.
.control
tran 0.1u 400u
meas tran st_v avg v(x1.xo.st) from=380u to=400u
let st_millivolts = st_v*1e3
echo st_mv = $&st_millivolts
show all : ids vds vdss
.endc
.end

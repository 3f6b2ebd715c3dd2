* Pietrim match: one output against the mean of the four, centre code
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13

.control
tran 0.1u 200u
meas tran out0 avg i(vmeter0) from=180u to=200u
meas tran out1 avg i(vmeter1) from=180u to=200u
meas tran out2 avg i(vmeter2) from=180u to=200u
meas tran out3 avg i(vmeter3) from=180u to=200u
let mean = (out0 + out1 + out2 + out3)/4
let spread = 100*(out0 - mean)/mean*sqrt(4/3)
echo mismatch_pct = $&spread
.endc
.end

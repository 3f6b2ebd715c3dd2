* Pietrim retrim: a trim code loaded at 300 us, after ready, from the centre code
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16
.param tload=300u

.control
save i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
set wr_singlescale
set wr_vecnames

* to -1: the 16-unit segment leaves and 15 units join
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
tran 0.1u 600u
wrdata retrim_m1.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)

* to -16
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
reset
tran 0.1u 600u
wrdata retrim_m16.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)

* to +15
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=0
reset
tran 0.1u 600u
wrdata retrim_p15.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
.endc
.end

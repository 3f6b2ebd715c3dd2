* Pietrim ramp: start-up from a 10 us supply ramp at codes -16, 0 and +15
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16

.control
save i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
set wr_singlescale
set wr_vecnames

* code -16
alterparam b4=1
reset
tran 0.1u 400u
wrdata ramp_m16.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)

* code 0
alterparam b4=0
reset
tran 0.1u 400u
wrdata ramp_0.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)

* code +15
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
tran 0.1u 400u
wrdata ramp_p15.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
.endc
.end

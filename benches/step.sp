* Pietrim step: supply steps inside 2.2 to 3.6 V after start-up, with 10 us and 1 us edges
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

* 3.3 V from a 10 us ramp, then 2.2, 3.6, 2.2 and 3.3 V, each step starting 150 us after the
* last; te is the edge time
.param te=10u
vsupply supply 0 pwl(0 0 10u 3.3 150u 3.3 {150u+te} 2.2 300u 2.2 {300u+te} 3.6 450u 3.6 {450u+te} 2.2 600u 2.2 {600u+te} 3.3)
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
* abstol 0.1 pA and chgtol as in the zero deck: with the defaults the schematic view stalled on
* the 2.2 to 3.6 V edge at tt ('timestep too small')
.option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16

.control
save i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
set wr_singlescale
set wr_vecnames

alterparam te=10u
reset
tran 0.1u 750u
wrdata step_10us.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)

alterparam te=1u
reset
tran 0.1u 750u
wrdata step_1us.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
.endc
.end

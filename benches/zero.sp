* Pietrim zero: released from a state forced at zero current, codes -16, 0 and +15
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply supply 0 {vdd}
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13 rshunt=1e12 abstol=1e-13 chgtol=1e-16

* zero-current state, held through the initial operating point and released at t = 0; the
* forced operating point needs 1 TOhm shunts, and the release tighter absolute tolerances,
* to converge on every mismatch sample
.ic v(x1.xo.pq)={vdd} v(x1.xo.py)={vdd} v(x1.loop)=0 v(x1.xo.st)={vdd}
* In that state the feed carries no current, so the trim mirror's PMOS diode holds tref at vdd,
* and the three nodes inside the flag's PMOS stack on pq (MPC1 to MPC4) see only their devices'
* off-current and n-well junctions, both from vdd, so a die holds them at vdd too. Left to the
* operating point, the shunts above pull all four below vdd, a state no die holds.
.ic v(x1.xo.tref)={vdd} v(x1.xo.xf.stack_core1)={vdd} v(x1.xo.xf.stack_core2)={vdd} v(x1.xo.xf.stack_core3)={vdd}

.control
save i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
set wr_singlescale
set wr_vecnames

* code -16
alterparam b4=1
reset
tran 0.1u 400u
wrdata zero_m16.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)

* code 0
alterparam b4=0
reset
tran 0.1u 400u
wrdata zero_0.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)

* code +15
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
tran 0.1u 400u
wrdata zero_p15.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)
.endc
.end

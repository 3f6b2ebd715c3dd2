* Pietrim match: one output against the mean of the four, and the flag's two margins, centre code
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16

.control
save i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3)
save @n.x1.xo.xf.xmqc.nsg13_hv_pmos[ids] @n.x1.xo.xf.xmnc3.nsg13_hv_nmos[ids]
save @n.x1.xo.xf.xmqr.nsg13_hv_pmos[ids] @n.x1.xo.xf.xmnr3.nsg13_hv_nmos[ids]
tran 0.1u 120u
meas tran out0 avg i(vmeter0) from=100u to=120u
meas tran out1 avg i(vmeter1) from=100u to=120u
meas tran out2 avg i(vmeter2) from=100u to=120u
meas tran out3 avg i(vmeter3) from=100u to=120u
let mean = (out0 + out1 + out2 + out3)/4
let spread = 100*(out0 - mean)/mean*sqrt(4/3)
echo mismatch_pct = $&spread

* flag margins: how far each PMOS copy is above its sink, in the settled state
meas tran copy_core avg @n.x1.xo.xf.xmqc.nsg13_hv_pmos[ids] from=100u to=120u
meas tran sink_core avg @n.x1.xo.xf.xmnc3.nsg13_hv_nmos[ids] from=100u to=120u
meas tran copy_ref avg @n.x1.xo.xf.xmqr.nsg13_hv_pmos[ids] from=100u to=120u
meas tran sink_ref avg @n.x1.xo.xf.xmnr3.nsg13_hv_nmos[ids] from=100u to=120u
let core_margin = 100*(abs(copy_core)/abs(sink_core) - 1)
let ref_margin = 100*(abs(copy_ref)/abs(sink_ref) - 1)
echo flag_core_margin_pct = $&core_margin
echo flag_ref_margin_pct = $&ref_margin
.endc
.end

* Pietrim top: whole macro at the centre code from a 10 us supply ramp
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16

.control
tran 0.1u 400u
foreach k 0 1 2 3
  meas tran out avg i(vmeter$k) from=380u to=400u
  let error = (out/100n - 1)*100
  let nano = out*1e9
  echo iout_na = $&nano
  echo iout_err_pct = $&error
end
.endc
.end

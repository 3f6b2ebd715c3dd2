* Pietrim line: outputs at 2.2, 3.3 and 3.6 V supply, centre code
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

* Each level is held 200 us after a 10 us ramp, so every output settles before it is read.
vsupply supply 0 pwl(0 0 10u 2.2 210u 2.2 220u 3.3 420u 3.3 430u 3.6 630u 3.6)
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13

.control
tran 0.1u 630u
let worst = 0
foreach k 0 1 2 3
  meas tran low avg i(vmeter$k) from=190u to=210u
  meas tran mid avg i(vmeter$k) from=400u to=420u
  meas tran high avg i(vmeter$k) from=610u to=630u
  let change = abs(high - low)/mid/1.4*100
  if change > worst
    let worst = change
  end
end
echo reg_pct_v = $&worst
.endc
.end

* Pietrim line: outputs at six supplies from 2.2 to 3.6 V, centre code
.include ../spice/pietrim.spice
.include register.inc
.include loads.inc

* 2.2 V from a 10 us ramp and held 150 us for start-up, then 2.5, 2.8, 3.1, 3.3 and 3.6 V, each
* reached in 10 us and held 90 us; every level is read over its last 20 us
vsupply supply 0 pwl(0 0 10u 2.2 160u 2.2 170u 2.5 260u 2.5 270u 2.8 360u 2.8 370u 3.1 460u 3.1 470u 3.3 560u 3.3 570u 3.6 660u 3.6)
rsupply supply vdd 10
x1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim
.option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16

* The worst slope between neighbouring levels counts, so a bump inside the range shows.
.control
tran 0.1u 660u
let worst = 0
foreach k 0 1 2 3
  meas tran at22 avg i(vmeter$k) from=140u to=160u
  meas tran at25 avg i(vmeter$k) from=240u to=260u
  meas tran at28 avg i(vmeter$k) from=340u to=360u
  meas tran at31 avg i(vmeter$k) from=440u to=460u
  meas tran at33 avg i(vmeter$k) from=540u to=560u
  meas tran at36 avg i(vmeter$k) from=640u to=660u
  let slopes = vector(5)
  let slopes[0] = abs(at25 - at22)/0.3
  let slopes[1] = abs(at28 - at25)/0.3
  let slopes[2] = abs(at31 - at28)/0.3
  let slopes[3] = abs(at33 - at31)/0.2
  let slopes[4] = abs(at36 - at33)/0.3
  let change = vecmax(slopes)/abs(at33)*100
  echo output $k at 2.2 to 3.6 V: $&at22 $&at25 $&at28 $&at31 $&at33 $&at36 A
  if change > worst
    let worst = change
  end
end
echo reg_pct_v = $&worst
.endc
.end

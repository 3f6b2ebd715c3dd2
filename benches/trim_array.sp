* Pietrim trim array alone: output current at every code, stepped up from s = -16
.include ../build/xschem/pietrim_trim.spice

* feed near its operating point, cascode and bias gates from fixed sources
vsupply vdd 0 {vdd}
vloop loop_in 0 0.63
rtail tail 0 0.9meg
vpy py 0 {vdd-1.22}
vpq pq 0 {vdd-0.61}
x1 vdd 0 loop_in tail trim0 trim1 trim2 trim3 trim4 itrim tref py pq pietrim_trim

* output into an NMOS input diode
vmeter itrim load 0
xload load load 0 0 sg13_hv_nmos w=4u l=10u ng=1 m=1

* Pins as a counter, one code per 20 us. Step n holds s = n - 16, so trim0..trim3 count n
* and trim4 is high for the first 16 steps.
vdrive0 drive0 0 pulse(0 {vdd} 20u 10n 10n {20u-10n} 40u)
vdrive1 drive1 0 pulse(0 {vdd} 40u 10n 10n {40u-10n} 80u)
vdrive2 drive2 0 pulse(0 {vdd} 80u 10n 10n {80u-10n} 160u)
vdrive3 drive3 0 pulse(0 {vdd} 160u 10n 10n {160u-10n} 320u)
vdrive4 drive4 0 pulse({vdd} 0 320u 10n 10n 1 2)
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k
rtrim4 drive4 trim4 10k
ctrim0 trim0 0 50f
ctrim1 trim1 0 50f
ctrim2 trim2 0 50f
ctrim3 trim3 0 50f
ctrim4 trim4 0 50f
.option method=gear

.control
tran 0.1u 640u
echo code amperes > trim_array.txt
let step = 0
while step < 32
  let start = step*20u + 15u
  let stop = step*20u + 20u
  meas tran current avg i(vmeter) from=$&start to=$&stop
  let code = step - 16
  echo $&code $&current >> trim_array.txt
  let step = step + 1
end
.endc
.end

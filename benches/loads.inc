* consumers: the NMOS input diode of each block fed, through an ammeter
vmeter0 iout0 load0 0
vmeter1 iout1 load1 0
vmeter2 iout2 load2 0
vmeter3 iout3 load3 0
xload0 load0 load0 0 0 sg13_hv_nmos w=2u l=10u
xload1 load1 load1 0 0 sg13_hv_nmos w=2u l=10u
xload2 load2 load2 0 0 sg13_hv_nmos w=2u l=10u
xload3 load3 load3 0 0 sg13_hv_nmos w=2u l=10u

* ready flag into a digital input at the end of its route
crdy rdy 0 1p

* the supply's decoupling where the macro sits; without it the 10 Ohm source alone leaves vdd so
* stiff that a release from zero current can stall ngspice ('timestep too small')
cvdd vdd 0 10p

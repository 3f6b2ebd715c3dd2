* trim register on the macro's supply: each pin follows vdd through 10 kOhm and 50 fF, with
* 10 ns edges; the code b is loaded at power-up and the code c at time tload
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param c0=b0 c1=b1 c2=b2 c3=b3 c4=b4 tload=1
vlevel0 level0 0 pwl(0 {b0} {tload} {b0} {tload+10n} {c0})
vlevel1 level1 0 pwl(0 {b1} {tload} {b1} {tload+10n} {c1})
vlevel2 level2 0 pwl(0 {b2} {tload} {b2} {tload+10n} {c2})
vlevel3 level3 0 pwl(0 {b3} {tload} {b3} {tload+10n} {c3})
vlevel4 level4 0 pwl(0 {b4} {tload} {b4} {tload+10n} {c4})
btrim0 trim_drive0 0 v = v(vdd)*v(level0)
btrim1 trim_drive1 0 v = v(vdd)*v(level1)
btrim2 trim_drive2 0 v = v(vdd)*v(level2)
btrim3 trim_drive3 0 v = v(vdd)*v(level3)
btrim4 trim_drive4 0 v = v(vdd)*v(level4)
rtrim0 trim_drive0 trim0 10k
rtrim1 trim_drive1 trim1 10k
rtrim2 trim_drive2 trim2 10k
rtrim3 trim_drive3 trim3 10k
rtrim4 trim_drive4 trim4 10k
ctrim0 trim0 0 50f
ctrim1 trim1 0 50f
ctrim2 trim2 0 50f
ctrim3 trim3 0 50f
ctrim4 trim4 0 50f

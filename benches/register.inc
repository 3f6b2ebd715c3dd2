* trim register, static CMOS levels through 10 kOhm with 10 ns edges; the code b is loaded
* at power-up and the code c at time tload
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param c0=b0 c1=b1 c2=b2 c3=b3 c4=b4 tload=1
vtrim0 trim_drive0 0 pwl(0 {b0*vdd} {tload} {b0*vdd} {tload+10n} {c0*vdd})
vtrim1 trim_drive1 0 pwl(0 {b1*vdd} {tload} {b1*vdd} {tload+10n} {c1*vdd})
vtrim2 trim_drive2 0 pwl(0 {b2*vdd} {tload} {b2*vdd} {tload+10n} {c2*vdd})
vtrim3 trim_drive3 0 pwl(0 {b3*vdd} {tload} {b3*vdd} {tload+10n} {c3*vdd})
vtrim4 trim_drive4 0 pwl(0 {b4*vdd} {tload} {b4*vdd} {tload+10n} {c4*vdd})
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

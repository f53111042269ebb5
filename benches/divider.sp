oravel divider: both inputs at 0.45 Ib, denominator stepped from 0.6 to 1.0 Ib

.include harness.spice

.param vdd=1.2
.param clk_pulses={start_pulses}

* PINS
vclkon clk_on 0 pwl(0 1 {t_start-0.1m} 1 {t_start-0.1m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 {vdd}

* INPUT LEVELS
* The reset runs at a denominator of 0.8 Ib. Ib is the reference's, read at ibout, which does
* not follow the denominator in divider mode.
vs1 s1 0 pwl(0 0 {t_start-0.05m} 0 {t_start-0.04m} 0.45)
vs2 s2 0 pwl(0 0 {t_start-0.05m} 0 {t_start-0.04m} 0.45)
vs3 s3 0 pwl(0 0.8 {t_start+0.2m} 0.8 {t_start+0.21m} 0.6 {t_start+0.45m} 0.6 {t_start+0.46m} 1.0
+ {t_start+0.7m} 1.0)

.control
save v(vout) v(vmid) v(iden) i(vib) i(vra)
let t_stop = t_start + 0.7m
tran 1u $&t_stop uic
.include measure/divider.spice
.endc
.end

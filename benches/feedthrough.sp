oravel feedthrough: one input at zero and the other at +-0.9 Ib, offset included, both ranges

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* TIMING
* The low-range points start at t_start. range then rises, which restarts the nulls at the high
* range, and the same points follow from t_high.
.param t_range={t_start+0.85m}
.param t_high={t_range+t_restart}
.csparam t_high={t_high}

* PINS
vclkon clk_on 0 pwl(0 1 {t_start-0.1m} 1 {t_start-0.1m+10n} 0 {t_range-0.01m} 0 {t_range-0.01m+10n} 1
+ {t_high-0.05m} 1 {t_high-0.05m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 pwl(0 0 {t_range} 0 {t_range+5n} {vdd})
vdiv div_s 0 0

* INPUT LEVELS
* (+0.9, 0), (-0.9, 0), (0, +0.9), (0, -0.9), 200 us each from t_start and again from t_high.
vs1 s1 0 pwl(0 0 {t_start} 0 {t_start+10u} 0.9 {t_start+0.2m} 0.9 {t_start+0.21m} -0.9
+ {t_start+0.4m} -0.9 {t_start+0.41m} 0
+ {t_high} 0 {t_high+10u} 0.9 {t_high+0.2m} 0.9 {t_high+0.21m} -0.9 {t_high+0.4m} -0.9
+ {t_high+0.41m} 0)
vs2 s2 0 pwl(0 0 {t_start+0.4m} 0 {t_start+0.41m} 0.9 {t_start+0.6m} 0.9 {t_start+0.61m} -0.9
+ {t_start+0.8m} -0.9 {t_start+0.81m} 0
+ {t_high+0.4m} 0 {t_high+0.41m} 0.9 {t_high+0.6m} 0.9 {t_high+0.61m} -0.9 {t_high+0.8m} -0.9
+ {t_high+0.81m} 0)
vs3 s3 0 0

.control
save v(vout) v(vmid) i(vib) i(vra)
let t_stop = t_high + 0.81m
tran 1u $&t_stop uic
.include measure/feedthrough.spice
.endc
.end

oravel power: low range with the THD stimulus, supply current averaged over two periods

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* PINS
vclkon clk_on 0 1
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 0

* INPUT LEVELS
vs1 s1 0 sin(0 0.9 1k {t_start})
vs2 s2 0 pwl(0 0 {t_start-0.05m} 0 {t_start-0.04m} 0.5)
vs3 s3 0 0

.control
save v(vdd) i(vsupply)
let t_stop = t_start + 2m
tran 1u $&t_stop uic
.include measure/power.spice
.endc
.end

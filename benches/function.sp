oravel function: four quadrant points and the origin after the reset

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* TIMING
* The origin and then the four quadrant points are held for 300 us each. The wake from
* power-down is read in the static bench, which restarts anyway.
.param t_first={t_start}
.csparam t_first={t_first}

* PINS
vclkon clk_on 0 1
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 0

* INPUT SOURCES
* Input levels in units of Ib: the origin, then (+,+), (-,+), (+,-), (-,-).
vs1 s1 0 pwl(0 0 {t_first+0.3m} 0 {t_first+0.32m} 0.9 {t_first+0.6m} 0.9 {t_first+0.62m} -0.9
+ {t_first+0.9m} -0.9 {t_first+0.92m} 0.9 {t_first+1.2m} 0.9 {t_first+1.22m} -0.9
+ {t_first+1.5m} -0.9 {t_first+1.52m} 0)
vs2 s2 0 pwl(0 0 {t_first+0.3m} 0 {t_first+0.32m} 0.9 {t_first+0.6m} 0.9 {t_first+0.62m} 0.9
+ {t_first+0.9m} 0.9 {t_first+0.92m} -0.9 {t_first+1.2m} -0.9 {t_first+1.22m} -0.9
+ {t_first+1.5m} -0.9 {t_first+1.52m} 0)
vs3 s3 0 0

.control
save v(vdd) v(vout) v(vmid) v(ready) i(vib) i(vra)
let t_stop = t_first + 1.5m
tran 1u $&t_stop uic
.include measure/function.spice
.endc
.end

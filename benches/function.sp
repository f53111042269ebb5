oravel function: four quadrant points and the origin, before and after a power-down cycle

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* TIMING
* Each block holds the origin and then the four quadrant points for 300 us each. The second
* block follows a power-down pulse and the sequence that it starts.
.param t_first={t_start}
.param t_pd={t_first+1.6m}
.param t_second={t_pd+0.2m+t_sequence}
.csparam t_first={t_first}
.csparam t_second={t_second}

* PINS
vclkon clk_on 0 1
vpd pd_s 0 pwl(0 0 {t_pd} 0 {t_pd+5n} {vdd} {t_pd+0.2m} {vdd} {t_pd+0.2m+5n} 0)
vrange range_s 0 0
vdiv div_s 0 0

* INPUT SOURCES
* Input levels in units of Ib: the origin, then (+,+), (-,+), (+,-), (-,-).
vs1 s1 0 pwl(0 0 {t_first+0.3m} 0 {t_first+0.32m} 0.9 {t_first+0.6m} 0.9 {t_first+0.62m} -0.9
+ {t_first+0.9m} -0.9 {t_first+0.92m} 0.9 {t_first+1.2m} 0.9 {t_first+1.22m} -0.9
+ {t_first+1.5m} -0.9 {t_first+1.52m} 0
+ {t_second+0.3m} 0 {t_second+0.32m} 0.9 {t_second+0.6m} 0.9 {t_second+0.62m} -0.9
+ {t_second+0.9m} -0.9 {t_second+0.92m} 0.9 {t_second+1.2m} 0.9 {t_second+1.22m} -0.9
+ {t_second+1.5m} -0.9 {t_second+1.52m} 0)
vs2 s2 0 pwl(0 0 {t_first+0.3m} 0 {t_first+0.32m} 0.9 {t_first+0.6m} 0.9 {t_first+0.62m} 0.9
+ {t_first+0.9m} 0.9 {t_first+0.92m} -0.9 {t_first+1.2m} -0.9 {t_first+1.22m} -0.9
+ {t_first+1.5m} -0.9 {t_first+1.52m} 0
+ {t_second+0.3m} 0 {t_second+0.32m} 0.9 {t_second+0.6m} 0.9 {t_second+0.62m} 0.9
+ {t_second+0.9m} 0.9 {t_second+0.92m} -0.9 {t_second+1.2m} -0.9 {t_second+1.22m} -0.9
+ {t_second+1.5m} -0.9 {t_second+1.52m} 0)
vs3 s3 0 0

.control
save v(vdd) v(vout) v(vmid) v(ready) i(vib) i(vra)
let t_stop = t_second + 1.52m
tran 1u $&t_stop uic
.include measure/function.spice
.endc
.end

oravel drift: both inputs at +0.9 Ib, output from 1 ms to 100 ms after the reset, clock stopped

.include harness.spice

.param vdd=1.2
.param clk_pulses={start_pulses}

* PINS
* The clock stops once ready is high, as the datasheet allows.
vclkon clk_on 0 pwl(0 1 {t_start-0.1m} 1 {t_start-0.1m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 0

* INPUT LEVELS
vs1 s1 0 pwl(0 0 {t_start-0.15m} 0 {t_start-0.14m} 0.9)
vs2 s2 0 pwl(0 0 {t_start-0.15m} 0 {t_start-0.14m} 0.9)
vs3 s3 0 0

.control
save v(vout) v(vmid) v(ready) i(vib) i(vra)
let t_stop = t_start + 100m
tran 1u $&t_stop 0 100u uic
let hold_time = 100m
.include measure/drift.spice
.endc
.end

oravel THD: Iin1 a 1 kHz sine at index 0.9, Iin2 at 0.5 Ib, low range

.include harness.spice

.param vdd=1.2
.param clk_pulses={start_pulses}

* PINS
vclkon clk_on 0 pwl(0 1 {t_start-0.1m} 1 {t_start-0.1m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 0

* INPUT LEVELS
* The sine starts at t_start, and the last of its two periods is analysed.
vs1 s1 0 sin(0 0.9 1k {t_start})
vs2 s2 0 pwl(0 0 {t_start-0.05m} 0 {t_start-0.04m} 0.5)
vs3 s3 0 0

.control
save v(vout) v(vmid) v(ready)
let t_stop = t_start + 2m
tran 0.5u $&t_stop uic
.include measure/thd.spice
.endc
.end

oravel bandwidth: small sines about the origin of each input in turn, the other at 0.9 Ib, both ranges

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* OPERATING POINT
* The driven input sits at operating_point Ib. The row takes the origin; the bandwidth against
* the operating point is a record outside CI that sweeps it.
.param operating_point=0

* TIMING
* range rises after the low-range blocks, which starts a restart, and the high-range blocks
* follow once that has ended.
.include bw_stimulus.spice
.param t_low={t_start}
.param t_range={t_low+bw_low_length+20u}
.param t_high={t_range+t_restart}
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_stop={t_high+bw_high_length}

* PINS
vclkon clk_on 0 pwl(0 1 {t_low-0.1m} 1 {t_low-0.1m+10n} 0 {t_range-0.01m} 0 {t_range-0.01m+10n} 1
+ {t_high-0.05m} 1 {t_high-0.05m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 pwl(0 0 {t_range} 0 {t_range+5n} {vdd})
vdiv div_s 0 0
vs3 s3 0 0

.control
save v(vout) v(vmid) i(vib) i(vra)
tran 1u $&t_stop 0 1u uic
.include measure/bw.spice
.endc
.end

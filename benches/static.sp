oravel static error: a grid over +-0.9 Ib of both inputs, low range, then high range after a power-down

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* TIMING
* The low-range grid starts 0.1 ms before t_start. After it pd is asserted for 0.2 ms and range
* rises, so the high-range grid is read after the reference's wake from power-down and the whole
* sequence that follows it, from t_high_start. Each point is held
* for hold, and its last 20 us are its settled window. At ss_cold a full-scale step moves the
* receivers' pins 20 mV off vmid, and they return with a time constant near 40 us, so a point
* held 120 us was read 5 to 6% FS off where it settles. The first point of each grid, a step
* from the origin to -0.9 Ib on both inputs, is held 0.4 ms: both diode nodes then carry
* 0.1 K*Ib, and at the low range they were still moving 0.1 V in 20 us at ss_cold after 115 us.
* t_low and t_high are the ends of those first points' holds.
.param hold=200u
.param t_low={t_start+0.3m}
.param t_range={t_low+12*hold+50u}
.param t_power_down=0.2m
.param t_high_start={t_range+t_power_down+t_sequence}
.param t_high={t_high_start+0.4m}
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam hold={hold}

* PINS
vclkon clk_on 0 pwl(0 1 {t_low-0.41m} 1 {t_low-0.41m+10n} 0 {t_range-0.01m} 0 {t_range-0.01m+10n} 1
+ {t_high_start-0.07m} 1 {t_high_start-0.07m+10n} 0)
vpd pd_s 0 pwl(0 0 {t_range} 0 {t_range+5n} {vdd} {t_range+t_power_down} {vdd}
+ {t_range+t_power_down+5n} 0)
vrange range_s 0 pwl(0 0 {t_range} 0 {t_range+5n} {vdd})
vdiv div_s 0 0

* INPUT LEVELS
* Thirteen points in each range: the 3 x 3 grid of -0.9, 0 and 0.9 Ib, then four at 0.45 Ib.
vs1 s1 0 pwl(0 0 {t_low-400u} 0 {t_low-400u+5u} -0.9 {t_low+20u} -0.9 {t_low+25u} -0.9
+ {t_low+1*hold+20u} -0.9 {t_low+1*hold+25u} -0.9 {t_low+2*hold+20u} -0.9 {t_low+2*hold+25u} 0
+ {t_low+3*hold+20u} 0 {t_low+3*hold+25u} 0 {t_low+4*hold+20u} 0 {t_low+4*hold+25u} 0
+ {t_low+5*hold+20u} 0 {t_low+5*hold+25u} 0.9 {t_low+6*hold+20u} 0.9 {t_low+6*hold+25u} 0.9
+ {t_low+7*hold+20u} 0.9 {t_low+7*hold+25u} 0.9 {t_low+8*hold+20u} 0.9 {t_low+8*hold+25u} 0.45
+ {t_low+9*hold+20u} 0.45 {t_low+9*hold+25u} -0.45 {t_low+10*hold+20u} -0.45
+ {t_low+10*hold+25u} 0.9 {t_low+11*hold+20u} 0.9 {t_low+11*hold+25u} 0.9 {t_low+12*hold+20u} 0.9
+ {t_low+12*hold+25u} 0 {t_high_start} 0 {t_high_start+5u} -0.9 {t_high+20u} -0.9
+ {t_high+25u} -0.9 {t_high+1*hold+20u} -0.9 {t_high+1*hold+25u} -0.9 {t_high+2*hold+20u} -0.9
+ {t_high+2*hold+25u} 0 {t_high+3*hold+20u} 0 {t_high+3*hold+25u} 0 {t_high+4*hold+20u} 0
+ {t_high+4*hold+25u} 0 {t_high+5*hold+20u} 0 {t_high+5*hold+25u} 0.9 {t_high+6*hold+20u} 0.9
+ {t_high+6*hold+25u} 0.9 {t_high+7*hold+20u} 0.9 {t_high+7*hold+25u} 0.9 {t_high+8*hold+20u} 0.9
+ {t_high+8*hold+25u} 0.45 {t_high+9*hold+20u} 0.45 {t_high+9*hold+25u} -0.45
+ {t_high+10*hold+20u} -0.45 {t_high+10*hold+25u} 0.9 {t_high+11*hold+20u} 0.9
+ {t_high+11*hold+25u} 0.9 {t_high+12*hold+20u} 0.9 {t_high+12*hold+25u} 0)
vs2 s2 0 pwl(0 0 {t_low-400u} 0 {t_low-400u+5u} -0.9 {t_low+20u} -0.9 {t_low+25u} 0
+ {t_low+1*hold+20u} 0 {t_low+1*hold+25u} 0.9 {t_low+2*hold+20u} 0.9 {t_low+2*hold+25u} -0.9
+ {t_low+3*hold+20u} -0.9 {t_low+3*hold+25u} 0 {t_low+4*hold+20u} 0 {t_low+4*hold+25u} 0.9
+ {t_low+5*hold+20u} 0.9 {t_low+5*hold+25u} -0.9 {t_low+6*hold+20u} -0.9 {t_low+6*hold+25u} 0
+ {t_low+7*hold+20u} 0 {t_low+7*hold+25u} 0.9 {t_low+8*hold+20u} 0.9 {t_low+8*hold+25u} 0.9
+ {t_low+9*hold+20u} 0.9 {t_low+9*hold+25u} 0.9 {t_low+10*hold+20u} 0.9 {t_low+10*hold+25u} 0.45
+ {t_low+11*hold+20u} 0.45 {t_low+11*hold+25u} -0.45 {t_low+12*hold+20u} -0.45
+ {t_low+12*hold+25u} 0 {t_high_start} 0 {t_high_start+5u} -0.9 {t_high+20u} -0.9 {t_high+25u} 0
+ {t_high+1*hold+20u} 0 {t_high+1*hold+25u} 0.9 {t_high+2*hold+20u} 0.9 {t_high+2*hold+25u} -0.9
+ {t_high+3*hold+20u} -0.9 {t_high+3*hold+25u} 0 {t_high+4*hold+20u} 0 {t_high+4*hold+25u} 0.9
+ {t_high+5*hold+20u} 0.9 {t_high+5*hold+25u} -0.9 {t_high+6*hold+20u} -0.9 {t_high+6*hold+25u} 0
+ {t_high+7*hold+20u} 0 {t_high+7*hold+25u} 0.9 {t_high+8*hold+20u} 0.9 {t_high+8*hold+25u} 0.9
+ {t_high+9*hold+20u} 0.9 {t_high+9*hold+25u} 0.9 {t_high+10*hold+20u} 0.9
+ {t_high+10*hold+25u} 0.45 {t_high+11*hold+20u} 0.45 {t_high+11*hold+25u} -0.45
+ {t_high+12*hold+20u} -0.45 {t_high+12*hold+25u} 0)
vs3 s3 0 0
vsettled_low settled settled_high pulse(0 1 {t_low} 0.1u 0.1u 19.8u {hold} 13)
vsettled_high settled_high 0 pulse(0 1 {t_high} 0.1u 0.1u 19.8u {hold} 13)
vk kgain 0 pwl(0 8 {t_range} 8 {t_range+5n} 2)

.control
save v(vdd) v(vout) v(vmid) v(settled) v(kgain) v(s1) v(s2) i(vib) i(vra) v(xdut.nodea) v(xdut.nodeb)
let t_stop = t_high + 12 * hold + 40u
tran 1u $&t_stop uic
.include measure/static.spice
.endc
.end

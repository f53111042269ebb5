oravel static error: a grid over +-0.9 Ib of both inputs, low range then high range

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* TIMING
* The low-range grid starts 0.1 ms before t_start, and range rises after it, which starts a
* restart. The high-range grid follows once that has ended. Its first point, a step from the
* origin to -0.9 Ib on both inputs, is held 0.4 ms: at the low range both diode nodes then
* carry 0.1 K*Ib and were still moving 0.1 V in 20 us at ss_cold after 115 us.
.param t_low={t_start+0.3m}
.param t_range={t_low+1.5m}
.param t_high={t_range+t_restart}
.csparam t_low={t_low}
.csparam t_high={t_high}

* PINS
vclkon clk_on 0 pwl(0 1 {t_low-0.41m} 1 {t_low-0.41m+10n} 0 {t_range-0.01m} 0 {t_range-0.01m+10n} 1
+ {t_high-0.07m} 1 {t_high-0.07m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 pwl(0 0 {t_range} 0 {t_range+5n} {vdd})
vdiv div_s 0 0

* INPUT LEVELS
* Thirteen points, 120 us each: the 3 x 3 grid of -0.9, 0 and 0.9 Ib, then four at 0.45 Ib.
* The settled window is the last 20 us of every point.
vs1 s1 0 pwl(0 0 {t_low-400u} 0 {t_low-395u} -0.9 {t_low+20u} -0.9 {t_low+25u} -0.9 {t_low+140u} -0.9 {t_low+145u} -0.9 {t_low+260u} -0.9
+ {t_low+265u} 0 {t_low+380u} 0 {t_low+385u} 0 {t_low+500u} 0 {t_low+505u} 0 {t_low+620u} 0 {t_low+625u} 0.9 {t_low+740u} 0.9 {t_low+745u} 0.9 {t_low+860u} 0.9
+ {t_low+865u} 0.9 {t_low+980u} 0.9 {t_low+985u} 0.45 {t_low+1100u} 0.45 {t_low+1105u} -0.45 {t_low+1220u} -0.45 {t_low+1225u} 0.9 {t_low+1340u} 0.9
+ {t_low+1345u} 0.9 {t_low+1460u} 0.9 {t_low+1465u} 0 {t_high} 0 {t_high+5u} -0.9 {t_high+120u} -0.9 {t_high+125u} -0.9 {t_high+240u} -0.9 {t_high+245u} -0.9
+ {t_high+360u} -0.9 {t_high+365u} 0 {t_high+480u} 0 {t_high+485u} 0 {t_high+600u} 0 {t_high+605u} 0 {t_high+720u} 0 {t_high+725u} 0.9 {t_high+840u} 0.9 {t_high+845u} 0.9
+ {t_high+960u} 0.9 {t_high+965u} 0.9 {t_high+1080u} 0.9 {t_high+1085u} 0.45 {t_high+1200u} 0.45 {t_high+1205u} -0.45 {t_high+1320u} -0.45 {t_high+1325u} 0.9
+ {t_high+1440u} 0.9 {t_high+1445u} 0.9 {t_high+1560u} 0.9 {t_high+1565u} 0)
vs2 s2 0 pwl(0 0 {t_low-400u} 0 {t_low-395u} -0.9 {t_low+20u} -0.9 {t_low+25u} 0 {t_low+140u} 0 {t_low+145u} 0.9 {t_low+260u} 0.9 {t_low+265u} -0.9
+ {t_low+380u} -0.9 {t_low+385u} 0 {t_low+500u} 0 {t_low+505u} 0.9 {t_low+620u} 0.9 {t_low+625u} -0.9 {t_low+740u} -0.9 {t_low+745u} 0 {t_low+860u} 0
+ {t_low+865u} 0.9 {t_low+980u} 0.9 {t_low+985u} 0.9 {t_low+1100u} 0.9 {t_low+1105u} 0.9 {t_low+1220u} 0.9 {t_low+1225u} 0.45 {t_low+1340u} 0.45 {t_low+1345u} -0.45
+ {t_low+1460u} -0.45 {t_low+1465u} 0 {t_high} 0 {t_high+5u} -0.9 {t_high+120u} -0.9 {t_high+125u} 0 {t_high+240u} 0 {t_high+245u} 0.9 {t_high+360u} 0.9
+ {t_high+365u} -0.9 {t_high+480u} -0.9 {t_high+485u} 0 {t_high+600u} 0 {t_high+605u} 0.9 {t_high+720u} 0.9 {t_high+725u} -0.9 {t_high+840u} -0.9 {t_high+845u} 0
+ {t_high+960u} 0 {t_high+965u} 0.9 {t_high+1080u} 0.9 {t_high+1085u} 0.9 {t_high+1200u} 0.9 {t_high+1205u} 0.9 {t_high+1320u} 0.9 {t_high+1325u} 0.45 {t_high+1440u} 0.45
+ {t_high+1445u} -0.45 {t_high+1560u} -0.45 {t_high+1565u} 0)
vs3 s3 0 0
vsettled_low settled settled_high pulse(0 1 {t_low} 0.1u 0.1u 19.8u 120u 13)
vsettled_high settled_high 0 pulse(0 1 {t_high+0.1m} 0.1u 0.1u 19.8u 120u 13)
vk kgain 0 pwl(0 8 {t_range} 8 {t_range+5n} 2)

.control
save v(vdd) v(vout) v(vmid) v(settled) v(kgain) v(s1) v(s2) i(vib) i(vra) v(xdut.nodea) v(xdut.nodeb)
let t_stop = t_high + 1.58m
tran 1u $&t_stop uic
.include measure/static.spice
.endc
.end

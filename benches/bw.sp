oravel bandwidth: small sines on input 1 about (0.5, 0.9) Ib, low range then high range

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* TIMING
* range rises after the low-range bursts, which starts a restart, and the high-range step and
* bursts follow once that has ended.
.param t_low={t_start}
.param t_range={t_low+2.0m}
.param t_high={t_range+t_restart}
.csparam t_low={t_low}
.csparam t_high={t_high}

* PINS
vclkon clk_on 0 pwl(0 1 {t_low-0.1m} 1 {t_low-0.1m+10n} 0 {t_range-0.01m} 0 {t_range-0.01m+10n} 1
+ {t_high-0.05m} 1 {t_high-0.05m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 pwl(0 0 {t_range} 0 {t_range+5n} {vdd})
vdiv div_s 0 0

* INPUT LEVELS
* Input 1 sits at 0.5 Ib and takes a 0.05 Ib step for the low-frequency gain. Then come bursts
* of five periods at 0.05 Ib, whose last three periods are projected on the burst's own sine
* and cosine. Input 2 sits at 0.9 Ib.
bs1 s1 0 v=(time > {t_low-50.0u} ? 0.5 : 0) + (time > {t_low+50.0u} && time < {t_low+150.0u} ? 0.05 : 0)
+ + (time > {t_high} && time < {t_high+100.0u} ? 0.05 : 0) + 0.05 * (
+ (time > {t_low+200.0u} && time < {t_low+616.7u} ? sin(2*pi*12k*(time - {t_low+200.0u})) : 0) +
+ (time > {t_low+636.7u} && time < {t_low+949.2u} ? sin(2*pi*16k*(time - {t_low+636.7u})) : 0) +
+ (time > {t_low+969.2u} && time < {t_low+1196.4u} ? sin(2*pi*22k*(time - {t_low+969.2u})) : 0) +
+ (time > {t_low+1216.4u} && time < {t_low+1383.1u} ? sin(2*pi*30k*(time - {t_low+1216.4u})) : 0) +
+ (time > {t_high+200.0u} && time < {t_high+366.7u} ? sin(2*pi*30k*(time - {t_high+200.0u})) : 0) +
+ (time > {t_high+386.7u} && time < {t_high+497.8u} ? sin(2*pi*45k*(time - {t_high+386.7u})) : 0) +
+ (time > {t_high+517.8u} && time < {t_high+601.1u} ? sin(2*pi*60k*(time - {t_high+517.8u})) : 0) +
+ (time > {t_high+621.1u} && time < {t_high+683.6u} ? sin(2*pi*80k*(time - {t_high+621.1u})) : 0) +
+ (time > {t_low+1403.1u} && time < {t_low+1514.2u} ? sin(2*pi*45k*(time - {t_low+1403.1u})) : 0) +
+ (time > {t_low+1534.2u} && time < {t_low+1617.5u} ? sin(2*pi*60k*(time - {t_low+1534.2u})) : 0) +
+ (time > {t_high+703.6u} && time < {t_high+749.1u} ? sin(2*pi*110k*(time - {t_high+703.6u})) : 0) +
+ (time > {t_high+769.1u} && time < {t_high+802.4u} ? sin(2*pi*150k*(time - {t_high+769.1u})) : 0))
vs2 s2 0 pwl(0 0 {t_low-50.0u} 0 {t_low-40.0u} 0.9)
vs3 s3 0 0

.control
save v(vout) v(vmid)
let t_stop = t_high + 0.81m
tran 1u $&t_stop 0 1u uic
.include measure/bw.spice
.endc
.end

oravel bandwidth: small sines on input 1 about (0.5, 0.9) Ib, low range then high range

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* PINS
vclkon clk_on 0 pwl(0 1 1.9m 1 1.90001m 0 3.99m 0 3.99001m 1 5.35m 1 5.35001m 0)

* TIMING
* ready rises about 1.8 ms after the start and again about 1.3 ms after range rises. The
* bursts added for the fast corners count from these two times, so a longer reset sequence
* moves only ready_low and ready_high.
.param ready_low=1.8m
.param ready_high=5.3m
.csparam ready_low={ready_low}
.csparam ready_high={ready_high}
* range rises after the low-range bursts, which starts a new reset sequence.
vpd pd_s 0 0
vrange range_s 0 pwl(0 0 4.0m 0 4.000005m {vdd})
vdiv div_s 0 0

* INPUT LEVELS
* Input 1 sits at 0.5 Ib and takes a 0.05 Ib step for the low-frequency gain. Then come bursts
* of five periods at 0.05 Ib, whose last three periods are projected on the burst's own sine
* and cosine. Input 2 sits at 0.9 Ib.
bs1 s1 0 v=(time > 1.95m ? 0.5 : 0) + (time > 2.05m && time < 2.15m ? 0.05 : 0)
+ + (time > 5.4m && time < 5.5m ? 0.05 : 0) + 0.05 * (
+ (time > 2200.0u && time < 2616.7u ? sin(2*pi*12k*(time - 2200.0u)) : 0) +
+ (time > 2636.7u && time < 2949.2u ? sin(2*pi*16k*(time - 2636.7u)) : 0) +
+ (time > 2969.2u && time < 3196.4u ? sin(2*pi*22k*(time - 2969.2u)) : 0) +
+ (time > 3216.4u && time < 3383.1u ? sin(2*pi*30k*(time - 3216.4u)) : 0) +
+ (time > 5600.0u && time < 5766.7u ? sin(2*pi*30k*(time - 5600.0u)) : 0) +
+ (time > 5786.7u && time < 5897.8u ? sin(2*pi*45k*(time - 5786.7u)) : 0) +
+ (time > 5917.8u && time < 6001.1u ? sin(2*pi*60k*(time - 5917.8u)) : 0) +
+ (time > 6021.1u && time < 6083.6u ? sin(2*pi*80k*(time - 6021.1u)) : 0) +
+ (time > {ready_low+1603.1u} && time < {ready_low+1714.2u} ? sin(2*pi*45k*(time - {ready_low+1603.1u})) : 0) +
+ (time > {ready_low+1734.2u} && time < {ready_low+1817.5u} ? sin(2*pi*60k*(time - {ready_low+1734.2u})) : 0) +
+ (time > {ready_high+803.6u} && time < {ready_high+849.1u} ? sin(2*pi*110k*(time - {ready_high+803.6u})) : 0) +
+ (time > {ready_high+869.1u} && time < {ready_high+902.4u} ? sin(2*pi*150k*(time - {ready_high+869.1u})) : 0))
vs2 s2 0 pwl(0 0 1.95m 0 1.96m 0.9)
vs3 s3 0 0

.control
save v(vout) v(vmid)
tran 1u 6.21m 0 1u uic
.include measure/bw.spice
.endc
.end

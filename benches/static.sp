oravel static error: a grid over +-0.9 Ib of both inputs, low range then high range

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* PINS
vclkon clk_on 0 pwl(0 1 1.9m 1 1.90001m 0 3.49m 0 3.49001m 1 4.95m 1 4.95001m 0)
* range rises after the low-range grid, which starts a new reset sequence.
vpd pd_s 0 0
vrange range_s 0 pwl(0 0 3.5m 0 3.500005m {vdd})
vdiv div_s 0 0

* INPUT LEVELS
* Thirteen points, 120 us each: the 3 x 3 grid of -0.9, 0 and 0.9 Ib, then four at 0.45 Ib.
* The settled window is the last 20 us of every point.
vs1 s1 0 pwl(0 0 1900u 0 1905u -0.9 2020u -0.9 2025u -0.9 2140u -0.9 2145u -0.9 2260u -0.9
+ 2265u 0 2380u 0 2385u 0 2500u 0 2505u 0 2620u 0 2625u 0.9 2740u 0.9 2745u 0.9 2860u 0.9
+ 2865u 0.9 2980u 0.9 2985u 0.45 3100u 0.45 3105u -0.45 3220u -0.45 3225u 0.9 3340u 0.9
+ 3345u 0.9 3460u 0.9 3465u 0 5020u 0 5025u -0.9 5140u -0.9 5145u -0.9 5260u -0.9 5265u -0.9
+ 5380u -0.9 5385u 0 5500u 0 5505u 0 5620u 0 5625u 0 5740u 0 5745u 0.9 5860u 0.9 5865u 0.9
+ 5980u 0.9 5985u 0.9 6100u 0.9 6105u 0.45 6220u 0.45 6225u -0.45 6340u -0.45 6345u 0.9
+ 6460u 0.9 6465u 0.9 6580u 0.9 6585u 0)
vs2 s2 0 pwl(0 0 1900u 0 1905u -0.9 2020u -0.9 2025u 0 2140u 0 2145u 0.9 2260u 0.9 2265u -0.9
+ 2380u -0.9 2385u 0 2500u 0 2505u 0.9 2620u 0.9 2625u -0.9 2740u -0.9 2745u 0 2860u 0
+ 2865u 0.9 2980u 0.9 2985u 0.9 3100u 0.9 3105u 0.9 3220u 0.9 3225u 0.45 3340u 0.45 3345u -0.45
+ 3460u -0.45 3465u 0 5020u 0 5025u -0.9 5140u -0.9 5145u 0 5260u 0 5265u 0.9 5380u 0.9
+ 5385u -0.9 5500u -0.9 5505u 0 5620u 0 5625u 0.9 5740u 0.9 5745u -0.9 5860u -0.9 5865u 0
+ 5980u 0 5985u 0.9 6100u 0.9 6105u 0.9 6220u 0.9 6225u 0.9 6340u 0.9 6345u 0.45 6460u 0.45
+ 6465u -0.45 6580u -0.45 6585u 0)
vs3 s3 0 0
vsettled settled 0 pulse(0 1 2000u 0.1u 0.1u 19.8u 120u)
vk kgain 0 pwl(0 8 3.5m 8 3.500005m 2)

.control
save v(vdd) v(vout) v(vmid) v(settled) v(kgain) v(s1) v(s2) i(vib) i(vra) v(xdut.nodea) v(xdut.nodeb)
tran 1u 6.6m uic
.include measure/static.spice
.endc
.end

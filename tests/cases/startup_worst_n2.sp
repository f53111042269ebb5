start-up measure: the n2 feed overshoots and is last in its 2% band, 224 us after the supply

* The currents fall to zero at t_pd and recover from its release 0.2 ms later, each along the
* same ramp as from the supply at 10 us.
.csparam t_pd=1.5m

iib 0 ibn pwl(0u 0n 10u 0n 110u 10n 1500u 10n 1500.001u 0n 1700.005u 0n 1800.005u 10n)
vib ibn 0 0
.subckt feeds
vfeed_n2 0 bn2 0
in2 bn2 0 pwl(0u 0n 10u 0n 150u 90n 250u 80n 1500u 80n 1500.001u 0n 1700.005u 0n 1840.005u 90n 1940.005u 80n)
vfeed_n4 0 bn4 0
in4 bn4 0 pwl(0u 0n 10u 0n 60u 80n 1500u 80n 1500.001u 0n 1700.005u 0n 1750.005u 80n)
vfeed_n6 0 bn6 0
in6 bn6 0 pwl(0u 0n 10u 0n 200u 80n 1500u 80n 1500.001u 0n 1700.005u 0n 1890.005u 80n)
.ends feeds
xdut feeds

.control
save i(vib) i(v.xdut.vfeed_n2) i(v.xdut.vfeed_n4) i(v.xdut.vfeed_n6)
tran 1u 2.9m
.include ../../benches/measure/startup.spice
.endc
.end

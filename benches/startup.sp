oravel start-up: the whole circuit from the supply ramp, then the wake from a power-down

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* TIMING
* The supply is at its final value at 10 us. rst_n is released at 40 us and the sequencer
* raises en two cycles later. The FG reset then mutes the inputs and clamps the diode nodes, so
* from 1.1 to 1.4 ms every current here is at its bias value. pd is asserted at 1.5 ms for
* 0.2 ms, and the same currents are read again from 2.6 to 2.9 ms.
.param t_pd=1.5m
.csparam t_pd={t_pd}

* PINS
vclkon clk_on 0 1
vpd pd_s 0 pwl(0 0 {t_pd} 0 {t_pd+5n} {vdd} {t_pd+0.2m} {vdd} {t_pd+0.2m+5n} 0)
vrange range_s 0 0
vdiv div_s 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0

.control
save i(vib) i(v.xdut.vfeed_n2) i(v.xdut.vfeed_n4) i(v.xdut.vfeed_n6)
tran 1u 2.9m uic
.include measure/startup.spice
.endc
.end

static measure: +3% FS at the low range, -4% FS at the high range

* The grids' settled windows start at t_low and t_high and repeat every hold, as the static
* bench sets them.
.csparam t_low=2.0m
.csparam t_high=5.12m
.csparam hold=120u

vmidsource vmid 0 0.6
vlevel1 s1 0 0.9
vlevel2 s2 0 0.9
vsettled settled 0 pulse(0 1 2000u 0.1u 0.1u 19.8u 120u)
vk kgain 0 pwl(0 8 3.5m 8 3.500005m 2)
iib 0 ibn pwl(0 10n 3.5m 10n 3.500005m 40n)
vib ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
vbump bump 0 pwl(0 0 1999u 0 2000u 0.0059778 2020u 0.0059778 2021u 0 5119u 0 5120u -0.0079704
+ 5140u -0.0079704 5141u 0)
bout vout 0 v=v(vmid) + v(kgain) * 3.075meg * i(vib) * v(s1) * v(s2) + v(bump)
xdut probe

.subckt probe
vnodea nodea 0 pwl(0 0.6 3079u 0.6 3080u 0.6005 3100u 0.6005 3101u 0.6)
vnodeb nodeb 0 pwl(0 0.597 6199u 0.597 6200u 0.5985 6220u 0.5985 6221u 0.597)
.ends

.control
save v(vout) v(vmid) v(settled) v(kgain) v(s1) v(s2) i(vib) i(vra) v(xdut.nodea) v(xdut.nodeb)
tran 1u 6.6m
.include ../../benches/measure/static.spice
.endc
.end

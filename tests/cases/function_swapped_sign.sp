function measure: the (-,+) point has the wrong sign

* The two blocks of quadrant points start at t_first and t_second, as the function bench sets them.
.csparam t_first=2.0m
.csparam t_second=5.4m

vsupply vdd 0 1.2
vmidsource vmid 0 0.6
vready ready 0 pwl(0 0 1.8m 0 1.801m 1.2 3.6m 1.2 3.601m 0 5.55m 0 5.551m 1.2)
iib 0 ibn 10n
vib ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
vout vout 0 pwl(0 0.6 2.095m 0.600000 2.299m 0.600000 2.395m 0.799260 2.599m 0.799260
+ 2.695m 0.799260 2.899m 0.799260 2.995m 0.400740 3.199m 0.400740 3.295m 0.799260
+ 3.499m 0.799260 5.495m 0.600000 5.699m 0.600000 5.795m 0.799260 5.999m 0.799260
+ 6.095m 0.400740 6.299m 0.400740 6.395m 0.400740 6.599m 0.400740 6.695m 0.799260
+ 6.899m 0.799260)
rload vout 0 1meg

.control
save v(vdd) v(vout) v(vmid) v(ready) i(vib) i(vra)
tran 10u 7m
.include ../../benches/measure/function.spice
.endc
.end

function measure: -2% FS at the first quadrant point, +3% at the last

* The quadrant points start at t_first, as the function bench sets it.
.csparam t_first=2.0m

vsupply vdd 0 1.2
vmidsource vmid 0 0.6
vready ready 0 pwl(0 0 1.8m 0 1.801m 1.2)
iib 0 ibn 10n
vib ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
vout vout 0 pwl(0 0.6 2.095m 0.600000 2.299m 0.600000 2.395m 0.795275 2.599m 0.795275
+ 2.695m 0.400740 2.899m 0.400740 2.995m 0.400740 3.199m 0.400740 3.295m 0.805238 3.499m 0.805238)
rload vout 0 1meg

.control
save v(vdd) v(vout) v(vmid) v(ready) i(vib) i(vra)
tran 10u 3.6m
.include ../../benches/measure/function.spice
.endc
.end

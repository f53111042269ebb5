feedthrough measure: Ib is not read, so the full scale is unknown

* The points start at t_start and t_high, as the benches' harness and the bench set them. Ib
* steps to 40 nA for the high range.
.csparam t_start=2.0m
.csparam t_high=6.35m

vmidsource vmid 0 0.6
iib 0 ibn pwl(0 10n 4.0m 10n 4.01m 40n)
vother ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
vout vout 0 pwl(0 0.6 2.045m 0.601993 2.199m 0.601993 2.245m 0.588044 2.399m 0.588044
+ 2.445m 0.603985 2.599m 0.603985 2.645m 0.605978 2.799m 0.605978 2.85m 0.6
+ 6.395m 0.601993 6.549m 0.601993 6.595m 0.603985 6.749m 0.603985 6.795m 0.592030 6.949m 0.592030
+ 6.995m 0.600996 7.149m 0.600996)
rload vout 0 1meg

.control
save v(vout) v(vmid) i(vib) i(vra)
tran 5u 7.16m
.include ../../benches/measure/feedthrough.spice
.endc
.end

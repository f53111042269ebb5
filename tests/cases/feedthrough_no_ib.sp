feedthrough measure: no Ib source, so Ib cannot be read

* Inputs start at t_start, as the benches' harness sets it.
.csparam t_start=2.0m

vmidsource vmid 0 0.6
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
vout vout 0 pwl(0 0.6 2.045m 0.601993 2.199m 0.601993 2.245m 0.603985 2.399m 0.603985 2.445m 0.605978 2.599m 0.605978 2.645m 0.607970 2.799m 0.607970)
rload vout 0 1meg

.control
save v(vout) v(vmid) i(vib) i(vra)
tran 5u 2.81m
.include ../../benches/measure/feedthrough.spice
.endc
.end

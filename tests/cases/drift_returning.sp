drift measure: a +1% FS bump from 5 to 20 ms after ready that returns, then -0.5% FS at the end

vmidsource vmid 0 0.6
iib 0 ibn 10n
vib ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
vready ready 0 pwl(0 0 1.8m 0 1.801m 1.2)
vout vout 0 pwl(0 0.6 2.0m 0.78 6.8m 0.78 10m 0.781993 20m 0.781993 22m 0.78 90m 0.78 101.7m 0.779004 102m 0.779004)
rload vout 0 1meg

.control
save v(vout) v(vmid) v(ready) i(vib) i(vra)
tran 10u 102m
let hold_time = 100m
.include ../../benches/measure/drift.spice
.endc
.end

divider measure: +1% at 0.8 Ib, +2% at 0.6 Ib, -4% at 1.0 Ib

* Inputs start at t_start, as the benches' harness sets it.
.csparam t_start=2.0m

vmidsource vmid 0 0.6
iib 0 ibn 10n
vib ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
vout vout 0 pwl(0 0.6 2.045m 0.662891 2.199m 0.662891 2.295m 0.684685 2.449m 0.684685 2.545m 0.647822 2.699m 0.647822)
rload vout 0 1meg
viden iden 0 0.6003

.control
save v(vout) v(vmid) v(iden) i(vib) i(vra)
tran 5u 2.7m
.include ../../benches/measure/divider.spice
.endc
.end

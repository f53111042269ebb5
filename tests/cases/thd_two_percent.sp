thd measure: a 1 kHz sine with a second harmonic at 2% of it

* Inputs start at t_start, as the benches' harness sets it.
.csparam t_start=2.0m

vmidsource vmid 0 0.6
bout vout 0 v=0.6 + 0.1*sin(2*pi*1k*time) + 0.002*sin(2*pi*2k*time)
rload vout 0 1meg

.control
save v(vout) v(vmid)
tran 0.5u 4m
.include ../../benches/measure/thd.spice
.endc
.end

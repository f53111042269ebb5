power measure: 0.5 uA and 1.5 uA in turn from 1.2 V, so 1.2 uW on average

* Inputs start at t_start, as the benches' harness sets it.
.csparam t_start=2.0m

vsupply vdd 0 1.2
rbase vdd 0 2.4meg
vgate gate 0 pulse(0 1 0 1n 1n 0.25m 0.5m)
bpulse vdd 0 i=1u*v(gate)

.control
save v(vdd) i(vsupply)
tran 1u 4m
.include ../../benches/measure/power.spice
.endc
.end

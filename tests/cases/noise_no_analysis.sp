noise measure: the noise analysis was not run

vsource in 0 dc 0 ac 1
rnoise in out 1meg
rload out 0 1e15

.control
set kgain = 8
set noise_plot = noise1
set r_ohm = 3.1e6
set ib_read = 1e-8
op
.include ../../benches/measure/noise.spice
.endc
.end

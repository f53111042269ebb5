noise measure: no Ib read, so full scale is unknown

vsource in 0 dc 0 ac 1
rnoise in out 1meg
rload out 0 1e15

.control
set kgain = 8
set noise_plot = noise1
set r_ohm = 3.1e6
noise v(out) vsource dec 50 100 10k
.include ../../benches/measure/noise.spice
.endc
.end

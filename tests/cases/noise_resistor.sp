noise measure: thermal noise of 1 Mohm, 100 Hz to 10 kHz, 12.81 uV at 27 C

vsource in 0 dc 0 ac 1
rnoise in out 1meg
rload out 0 1e15

.control
set kgain = 8
set noise_plot = noise1
set r_ohm = 3.1e6
set ib_read = 1e-8
noise v(out) vsource dec 50 100 10k
.include ../../benches/measure/noise.spice
.endc
.end

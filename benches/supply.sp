oravel supply: four quadrant points after the supply moves away from its level at reset, both ways

.include harness.spice

.param vdd=1.2
.param clk_pulses=1000000

* SUPPLY STEP
* At ss_cold the supply rises from 1.08 V, at ff_hot it falls from 1.32 V. After the first
* reading a power-down pulse starts a new reset at the moved supply, and the supply returns.
.param supply_step=0.24

* TIMING
* The supply moves over 1 ms from t_start, and the origin and the four quadrant points follow
* 0.2 ms after it arrives, 300 us each, from t_away. pd is then asserted for 0.2 ms, and the
* supply returns once that sequence has ended. The points are read again from t_back.
.param t_supply_move={t_start}
.param t_away={t_supply_move+1.2m}
.param t_pd={t_away+1.55m}
.param t_supply_back={t_pd+0.2m+t_sequence}
.param t_back={t_supply_back+1.2m}
.csparam t_away={t_away}
.csparam t_back={t_back}

* PINS
vclkon clk_on 0 1
vpd pd_s 0 pwl(0 0 {t_pd} 0 {t_pd+5n} {vdd} {t_pd+0.2m} {vdd} {t_pd+0.2m+5n} 0)
vrange range_s 0 0
vdiv div_s 0 0

* INPUT LEVELS
* The origin, then (+,+), (-,+), (+,-), (-,-) in units of Ib, from t_away and from t_back.
vs1 s1 0 pwl(0 0 {t_away+0.3m} 0 {t_away+0.32m} 0.9 {t_away+0.6m} 0.9 {t_away+0.62m} -0.9
+ {t_away+0.9m} -0.9 {t_away+0.92m} 0.9 {t_away+1.2m} 0.9 {t_away+1.22m} -0.9
+ {t_away+1.5m} -0.9 {t_away+1.52m} 0
+ {t_back+0.3m} 0 {t_back+0.32m} 0.9 {t_back+0.6m} 0.9 {t_back+0.62m} -0.9
+ {t_back+0.9m} -0.9 {t_back+0.92m} 0.9 {t_back+1.2m} 0.9 {t_back+1.22m} -0.9
+ {t_back+1.5m} -0.9 {t_back+1.52m} 0)
vs2 s2 0 pwl(0 0 {t_away+0.3m} 0 {t_away+0.32m} 0.9 {t_away+0.6m} 0.9 {t_away+0.62m} 0.9
+ {t_away+0.9m} 0.9 {t_away+0.92m} -0.9 {t_away+1.2m} -0.9 {t_away+1.22m} -0.9
+ {t_away+1.5m} -0.9 {t_away+1.52m} 0
+ {t_back+0.3m} 0 {t_back+0.32m} 0.9 {t_back+0.6m} 0.9 {t_back+0.62m} 0.9
+ {t_back+0.9m} 0.9 {t_back+0.92m} -0.9 {t_back+1.2m} -0.9 {t_back+1.22m} -0.9
+ {t_back+1.5m} -0.9 {t_back+1.52m} 0)
vs3 s3 0 0

.control
save v(vdd) v(vout) v(vmid) v(s1) v(s2) i(vib) i(vra) v(xdut.n2) v(xdut.n4) v(xdut.n6)
let t_stop = t_back + 1.5m
tran 1u $&t_stop uic
.include measure/supply.spice
.endc
.end

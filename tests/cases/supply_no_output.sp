supply measure: no vout node, so every point measure fails

* The points start at t_away and t_back, as the supply bench sets them. The product is
* 8 * 3.075 Mohm * 10 nA * x1 * x2, full scale 0.19926 V.
.param t_away=2.0m
.param t_back=6.0m
.csparam t_away={t_away}
.csparam t_back={t_back}
.param fs=0.19926

vsupply vdd 0 1.2
vmidsource vmid 0 0.6
iib 0 ibn 10n
vib ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55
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

bout vother 0 v=0.6 + fs / 0.81 * v(s1) * v(s2) + 0
rload vother 0 1meg

.control
save v(vdd) v(vout) v(vmid) v(s1) v(s2) i(vib) i(vra)
tran 5u 7.6m
.include ../../benches/measure/supply.spice
.endc
.end

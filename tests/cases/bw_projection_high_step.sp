bw measure: first-order poles of 20 and 25 kHz (low range) and 50 and 60 kHz (high range) on inputs 1 and 2, step gain 1.1 times K R 0.9 Ib

* The bench's own stimulus drives a filtered replica of the product: each input through an RC
* pole, switched with the range, scaled by 1.1 times the ideal gain.
.param operating_point=0
.include ../../benches/bw_stimulus.spice
.param t_low=2m
.param t_high={t_low+bw_low_length+0.5m}
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_stop={t_high+bw_high_length}
.param c_gain={1.1*8*3.075meg*10n*0.9}

vsupply vdd 0 1.2
vmidsource vmid 0 0.6
iib 0 ibn pwl(0 10n {t_high-0.1m} 10n {t_high-0.09m} 40n)
vib ibn 0 0
vra ra 0 0.65
rreplica ra rb 3.075meg
vrb rb 0 0.55

* POLES
bx1 x1 0 v=v(s1)
rx1l x1 x1l 1k
cx1l x1l 0 {1/(2*3.14159265*1k*20k)}
rx1h x1 x1h 1k
cx1h x1h 0 {1/(2*3.14159265*1k*50k)}
bx2 x2 0 v=v(s2)
rx2l x2 x2l 1k
cx2l x2l 0 {1/(2*3.14159265*1k*25k)}
rx2h x2 x2h 1k
cx2h x2h 0 {1/(2*3.14159265*1k*60k)}
bout vout 0 v=0.6 + c_gain * (time < t_high - 0.2m ? v(x1l) + v(x2l) : v(x1h) + v(x2h))
rload vout 0 1meg

.control
save v(vout) v(vmid) i(vib) i(vra)
tran 1u $&t_stop 0 1u
.include ../../benches/measure/bw.spice
.endc
.end

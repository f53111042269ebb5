* The including deck defines the level nodes s1, s2 and s3 (input currents in units of the Ib
* read at ibout), the pin drives pd_s, range_s and div_s, clk_on (1 where the clock runs) and
* .param clk_pulses, after which the clock source stops and sets no more breakpoints.
* Stimulus and measurements are written from t_start, the time at which inputs may start.

.include ../spice/oravel_top.spice
.include ../spice/oravel_seq_cosim.spice

.param period=30.517578u

* SEQUENCE TIMING
* A sequence from rst_n or pd takes 124 cycles (warm-up, FG reset, null y, null x, settling)
* and ready rises near 3.81 ms. t_sequence bounds such a sequence with 0.19 ms of margin, and
* inputs may start at t_start. A restart by range, div or fg_reset skips the en synchroniser
* and the warm-up, so t_restart is 0.5 ms shorter. Stimulus and measurements are written from
* these times, so a change of the sequence moves t_sequence alone.
.param t_sequence=4.0m
.param t_restart={t_sequence-0.5m}
.param t_start={t_sequence}
.param start_pulses={ceil(t_start/period)+2}
.csparam t_start={t_start}
.csparam t_sequence={t_sequence}
.csparam t_restart={t_restart}

* SUPPLY
* A bench may move the supply by supply_step toward the other end of its range over 1 ms from
* t_supply_move, and back from t_supply_back. Other benches leave the step at zero.
.param supply_step=0
.param t_supply_move=10
.param t_supply_back=20
vsupply vdd 0 pwl(0 0 10u {vdd} {t_supply_move} {vdd}
+ {t_supply_move+1m} {vdd+(vdd<1.2?supply_step:0-supply_step)}
+ {t_supply_back} {vdd+(vdd<1.2?supply_step:0-supply_step)} {t_supply_back+1m} {vdd})

* DIGITAL PINS
* Every pin is driven through 1 kohm. The clock stops low wherever clk_on is 0.
vclkraw clk_raw 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period} {clk_pulses})
bclk clk_s 0 v=v(clk_raw)*v(clk_on)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 40u 0 40.005u {vdd})
rrst rst_s rst_n 1k
vfgr fgr_s 0 0
rfgr fgr_s fg_reset 1k
rpd pd_s pd 1k
rrange range_s range 1k
rdiv div_s div 1k

* IB READ AT IBOUT
vib ibout ibref 0
vibref ibref 0 {vdd/2}

* INPUT SOURCES
* Norton sources, 200 Mohm and 1 pF returned to vmid.
bin1 vmid iin1 i=v(s1)*i(vib)
rin1 iin1 vmid 200meg
cin1 iin1 vmid 1p
bin2 vmid iin2 i=v(s2)*i(vib)
rin2 iin2 vmid 200meg
cin2 iin2 vmid 1p
bin3 vmid iden i=v(s3)*i(vib)
rin3 iden vmid 200meg
cin3 iden vmid 1p

* DEVICE AND LOAD
xdut vdd 0 iin1 iin2 iden vout vmid ibout clk rst_n fg_reset pd range div ready oravel_top
cload vout 0 2p

* FEEDBACK RESISTOR REPLICA
* Six segments of the TIA's geometry, read with 100 mV across them about mid-supply.
vra ra 0 {vdd/2+0.05}
xr1 ra r1 0 rhigh w=0.5u l=160u m=1 b=0
xr2 r1 r2 0 rhigh w=0.5u l=160u m=1 b=0
xr3 r2 r3 0 rhigh w=0.5u l=160u m=1 b=0
xr4 r3 r4 0 rhigh w=0.5u l=160u m=1 b=0
xr5 r4 r5 0 rhigh w=0.5u l=160u m=1 b=0
xr6 r5 rb 0 rhigh w=0.5u l=160u m=1 b=0
vrb rb 0 {vdd/2-0.05}

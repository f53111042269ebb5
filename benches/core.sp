oravel core static error: the translinear core alone, reset, then the origin and the four quadrant points

.param vdd=1.2
.param ib=10n
.param kgain=8
.param period=30.517578u
.param reset_end={20u + 32*period}
.param point=300u
.param sweep={reset_end + 4*period}
.csparam ib={ib}
.csparam kgain={kgain}

.include ../build/netlist/oravel_ref.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 10u {vdd})

* BIAS LEVELS
* vclamp, vrst and vmid come from the reference itself, enabled with the supply at the low range.
* vnull takes vrst's level here, and vb is tied to vdd as in oravel_top. Ib goes out at ibout into
* a source at mid-supply, as the harness takes it.
xref vdd 0 en range div vmid vclamp vrst nbias pbias pden ibout oravel_ref
ren vdd en 1k
rrange range 0 1k
rdiv div 0 1k
vib ibout ibref 0
vibref ibref 0 {vdd/2}

* RESET SEQUENCE
* Clamps and switches closed from the supply ramp on, then rst_fg_n opens, rst_line_n a cycle
* later, hold_n closes a cycle after that and the clamps open, each through 1 kohm.
vfg fg_s 0 pwl(0 0 {reset_end} 0 {reset_end+5n} {vdd})
rfg fg_s rst_fg_n 1k
vline line_s 0 pwl(0 0 {reset_end+period} 0 {reset_end+period+5n} {vdd})
rline line_s rst_line_n 1k
vhold hold_s 0 pwl(0 0 10u {vdd} {reset_end+2*period} {vdd} {reset_end+2*period+5n} 0)
rhold hold_s hold_n 1k
vclampon clamp_s 0 pwl(0 0 10u {vdd} {reset_end+3*period} {vdd} {reset_end+3*period+5n} 0)
rclampon clamp_s clamp 1k

* INPUT LEVELS
* The origin, then (+0.9, +0.9), (+0.9, -0.9), (-0.9, +0.9) and (-0.9, -0.9) in units of Ib,
* 300 us each; the settled window is the last 20 us of every point.
vs1 s1 0 pwl(0 0 {sweep+point} 0 {sweep+point+5u} 0.9 {sweep+3*point} 0.9 {sweep+3*point+5u} -0.9)
vs2 s2 0 pwl(0 0 {sweep+point} 0 {sweep+point+5u} 0.9 {sweep+2*point} 0.9 {sweep+2*point+5u} -0.9
+ {sweep+3*point} -0.9 {sweep+3*point+5u} 0.9 {sweep+4*point} 0.9 {sweep+4*point+5u} -0.9)
vsettled settled 0 pulse(0 1 {sweep+point-20u} 0.1u 0.1u 19.8u {point} 5)

* DIODE FEEDS
* Each receiver sinks K*(Ib + Iin) through its cascoded nMOS mirror. The receiver's block bench
* in_output (tt, low range, output held at 0.55 V) gives 1.8 nS and 0.47 pF up to 3 kHz, so each
* feed is a Norton source with 550 Mohm and 0.47 pF. The resistor returns to vclamp, near the
* nodes' own level, so that it adds no standing current.
b2 n2 0 i={kgain*ib}
r2 n2 vclamp 550meg
c2 n2 0 0.47p
b4 n4 0 i={kgain*ib}*(1 + v(s1))
r4 n4 vclamp 550meg
c4 n4 0 0.47p
b6 n6 0 i={kgain*ib}*(1 + v(s2))
r6 n6 vclamp 550meg
c6 n6 0 0.47p

* NODE A AND NODE B
* The TIA holds node A and the subtractor node B at vmid, each as a source through 5 kohm.
* 1/gm of node B's common-gate device at 160 nA is 210 kohm, which both regulation loops divide
* by their gain, and 5 kohm keeps the nodes within the 1.4 mV over the sweep that the loop
* relies on.
bmid mid 0 v=v(vmid)
ra nodea sense_a 5k
vsa sense_a mid 0
rb nodeb sense_b 5k
vsb sense_b mid 0

xdut vdd 0 vdd vclamp vrst vrst n2 n4 n6 nodea nodeb clamp rst_fg_n rst_line_n hold_n
+ oravel_core

.control
save i(vsa) i(vsb) v(s1) v(s2) v(settled) v(n4) v(n6) v(xdut.fg5)
tran 1u 2.62m uic
let gate = v(xdut.fg5)
let inputs = v(n4) + v(n6)
.include measure/core.spice
.endc
.end

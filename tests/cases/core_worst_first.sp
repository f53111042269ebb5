core measure: +3% FS at the origin, -1% FS at the last quadrant point

.csparam kgain=8
.csparam ib=10n

* The origin, then (+0.9, +0.9), (+0.9, -0.9), (-0.9, +0.9) and (-0.9, -0.9), 100 us each.
vs1 s1 0 pwl(0 0 100u 0 101u 0.9 300u 0.9 301u -0.9)
vs2 s2 0 pwl(0 0 100u 0 101u 0.9 200u 0.9 201u -0.9 300u -0.9 301u 0.9 400u 0.9 401u -0.9)
vsettled settled 0 pulse(0 1 80u 0.1u 0.1u 19.8u 100u 5)

* 1.944 nA is 3% of 0.81 * 8 * 10 nA.
vbump bump 0 pwl(0 1.944n 100u 1.944n 101u 0 400u 0 401u -0.648n)
ba 0 na i=80n*(2 + v(s1) + v(s2))
vsa na 0 0
bb 0 nb i=80n*(1 + (1 + v(s1))*(1 + v(s2))) + v(bump)
vsb nb 0 0

* A gate that weighs each of its two inputs 4/11.
bn4 n4 0 v=0.6 - 0.1 * v(s1)
bn6 n6 0 v=0.6 - 0.1 * v(s2)
bgate fg 0 v=0.4 + 4 / 11 * (v(n4) + v(n6))

.control
save i(vsa) i(vsb) v(s1) v(s2) v(settled) v(n4) v(n6) v(fg)
tran 1u 500u
let gate = v(fg)
let inputs = v(n4) + v(n6)
.include ../../benches/measure/core.spice
.endc
.end

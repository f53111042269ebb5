let product = i(vsb) - i(vsa)
let fs = 0.81 * kgain * ib
let error = 100 * v(settled) * (product - kgain * ib * v(s1) * v(s2)) / fs
meas tran error_max max error
meas tran error_min min error
let worst = max(abs(error_max), abs(error_min))
echo "error_pct_fs = $&worst"

* SETTLED QUADRANT POINTS
* Each read 1 us before the point ends: (+,+), (+,-), (-,+) and (-,-).
let inputs = v(n4) + v(n6)
let t_read = sweep + 2 * point - 1u
meas tran product_pp find product at=$&t_read
meas tran gate_pp find v(xdut.fg5) at=$&t_read
meas tran inputs_pp find inputs at=$&t_read
let t_read = sweep + 3 * point - 1u
meas tran product_pm find product at=$&t_read
let t_read = sweep + 4 * point - 1u
meas tran product_mp find product at=$&t_read
let t_read = sweep + 5 * point - 1u
meas tran product_mm find product at=$&t_read
meas tran gate_mm find v(xdut.fg5) at=$&t_read
meas tran inputs_mm find inputs at=$&t_read

* GAIN AND WEIGHT
* The signs of the four points cancel every term but x*y. The weight is fg5's move over the
* sum of its two inputs' moves, from (-,-) to (+,+).
let gain = 100 * ((product_pp - product_pm - product_mp + product_mm) / (4 * fs) - 1)
echo "gain_pct = $&gain"
let weight = (gate_pp - gate_mm) / (inputs_pp - inputs_mm)
echo "weight = $&weight"

let product = i(vsb) - i(vsa)
let fs = 0.81 * kgain * ib
let error = 100 * v(settled) * (product - kgain * ib * v(s1) * v(s2)) / fs
meas tran error_max max error
meas tran error_min min error
let worst = max(abs(error_max), abs(error_min))
echo "error_pct_fs = $&worst"

* SETTLED QUADRANT POINTS
* Each read where its settled window ends: (+,+), (+,-), (-,+) and (-,-) are windows 2 to 5.
meas tran product_pp find product when v(settled)=0.5 fall=2
meas tran product_pm find product when v(settled)=0.5 fall=3
meas tran product_mp find product when v(settled)=0.5 fall=4
meas tran product_mm find product when v(settled)=0.5 fall=5

* GAIN
* The signs of the four points cancel every term but the one in x*y.
let gain = 100 * ((product_pp - product_pm - product_mp + product_mm) / (4 * fs) - 1)
echo "gain_pct = $&gain"

* WEIGHT
* The gate's move over the sum of its two inputs' moves, from (-,-) to (+,+). The including deck
* names the vectors gate and inputs.
meas tran gate_pp find gate when v(settled)=0.5 fall=2
meas tran inputs_pp find inputs when v(settled)=0.5 fall=2
meas tran gate_mm find gate when v(settled)=0.5 fall=5
meas tran inputs_mm find inputs when v(settled)=0.5 fall=5
let weight = (gate_pp - gate_mm) / (inputs_pp - inputs_mm)
echo "weight = $&weight"

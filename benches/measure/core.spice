let product = i(vsb) - i(vsa)
let fs = 0.81 * kgain * ib
let error = 100 * v(settled) * (product - kgain * ib * v(s1) * v(s2)) / fs
meas tran error_max max error
meas tran error_min min error
let worst = max(abs(error_max), abs(error_min))
echo "error_pct_fs = $&worst"

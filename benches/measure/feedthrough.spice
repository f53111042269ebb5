let out = v(vout) - v(vmid)
meas tran ira find i(vra) at=1.5m

* LOW RANGE
let t_point = t_start + 0.1m
meas tran ib_low find i(vib) at=$&t_point
let t_point = t_start + 0.195m
meas tran f1 find out at=$&t_point
let t_point = t_start + 0.395m
meas tran f2 find out at=$&t_point
let t_point = t_start + 0.595m
meas tran f3 find out at=$&t_point
let t_point = t_start + 0.795m
meas tran f4 find out at=$&t_point
let fs_low = 0.81 * 8 * ib_low * 0.1 / abs(ira)
let low = 100 * max(max(abs(f1), abs(f2)), max(abs(f3), abs(f4))) / fs_low

* HIGH RANGE
let t_point = t_high + 0.1m
meas tran ib_high find i(vib) at=$&t_point
let t_point = t_high + 0.195m
meas tran g1 find out at=$&t_point
let t_point = t_high + 0.395m
meas tran g2 find out at=$&t_point
let t_point = t_high + 0.595m
meas tran g3 find out at=$&t_point
let t_point = t_high + 0.795m
meas tran g4 find out at=$&t_point
let fs_high = 0.81 * 2 * ib_high * 0.1 / abs(ira)
let high = 100 * max(max(abs(g1), abs(g2)), max(abs(g3), abs(g4))) / fs_high

let feedthrough = max(low, high)
echo "feedthrough_low_pct_fs = $&low"
echo "feedthrough_high_pct_fs = $&high"
echo "feedthrough_pct_fs = $&feedthrough"

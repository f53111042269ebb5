let out = v(vout) - v(vmid)
meas tran ira find i(vra) at=1.5m
let t_point = t_start + 0.1m
meas tran ib find i(vib) at=$&t_point
let t_point = t_start + 0.195m
meas tran f1 find out at=$&t_point
let t_point = t_start + 0.395m
meas tran f2 find out at=$&t_point
let t_point = t_start + 0.595m
meas tran f3 find out at=$&t_point
let t_point = t_start + 0.795m
meas tran f4 find out at=$&t_point
let fs = 0.81 * 8 * ib * 0.1 / abs(ira)
let worst = max(max(abs(f1), abs(f2)), max(abs(f3), abs(f4)))
let feedthrough = 100 * worst / fs
echo "feedthrough_pct_fs = $&feedthrough"

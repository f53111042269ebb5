let out = v(vout) - v(vmid)
meas tran ira find i(vra) at=1.5m
meas tran ib find i(vib) at=2.1m
meas tran f1 find out at=2.195m
meas tran f2 find out at=2.395m
meas tran f3 find out at=2.595m
meas tran f4 find out at=2.795m
let fs = 0.81 * 8 * ib * 0.1 / abs(ira)
let worst = max(max(abs(f1), abs(f2)), max(abs(f3), abs(f4)))
let feedthrough = 100 * worst / fs
echo "feedthrough_pct_fs = $&feedthrough"

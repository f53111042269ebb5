let out = v(vout) - v(vmid)
meas tran half find v(vmid) at=1.5m
meas tran t_ready when v(ready)=$&half rise=1
let t_early = t_ready + 1m
let t_late = t_ready + hold_time
meas tran early find out at=$&t_early
meas tran highest max out from=$&t_early to=$&t_late
meas tran lowest min out from=$&t_early to=$&t_late
meas tran ira find i(vra) at=1.5m
meas tran ib find i(vib) at=$&t_early
let fs = 0.81 * 8 * ib * 0.1 / abs(ira)
* The largest excursion from the 1 ms value, so that a move which returns within the window
* is not missed.
let drift = 100 * max(abs(highest - early), abs(lowest - early)) / fs
echo "drift_pct_fs = $&drift"

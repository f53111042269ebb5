let out = v(vout) - v(vmid)
meas tran ira find i(vra) at=1.5m
let rf = 8 * 0.1 / abs(ira)
let t_point = t_start + 0.1m
meas tran ib find i(vib) at=$&t_point
let t_point = t_start + 0.195m
meas tran q08 find out at=$&t_point
let t_point = t_start + 0.445m
meas tran iden_at_06 find v(iden) at=$&t_point
meas tran mid_at_06 find v(vmid) at=$&t_point
meas tran q06 find out at=$&t_point
let t_point = t_start + 0.695m
meas tran q10 find out at=$&t_point
let e08 = 100 * (q08 / (rf * ib * 0.45 * 0.45 / 0.8) - 1)
let e06 = 100 * (q06 / (rf * ib * 0.45 * 0.45 / 0.6) - 1)
let e10 = 100 * (q10 / (rf * ib * 0.45 * 0.45 / 1.0) - 1)
let worst = max(abs(e08), max(abs(e06), abs(e10)))
echo "error_den06_pct = $&e06"
echo "error_den08_pct = $&e08"
echo "error_den10_pct = $&e10"
let iden_pin_mv = 1e3 * (iden_at_06 - mid_at_06)
echo "iden_pin_mv = $&iden_pin_mv"
echo "error_pct = $&worst"

meas tran ira find i(vra) at=1.5m
let r_ohm = 0.1 / abs(ira)
let fs = 0.81 * v(kgain) * r_ohm * i(vib)
let error = 100 * v(settled) * (v(vout) - v(vmid) - v(kgain) * r_ohm * i(vib) * v(s1) * v(s2)) / fs
let t_origin = t_low + 4 * hold + 18u
meas tran a_origin find v(xdut.nodea) at=$&t_origin
meas tran b_origin find v(xdut.nodeb) at=$&t_origin
meas tran mid_origin find v(vmid) at=$&t_origin
let low_from = t_low - 0.1m
let low_to = t_low + 12 * hold + 30u
let high_from = t_high - 10u
let high_to = t_high + 12 * hold + 30u
let swing_a = 1e3 * (v(settled) * (v(xdut.nodea) - v(vmid)) + (1 - v(settled)) * (a_origin - mid_origin))
let swing_b = 1e3 * (v(settled) * (v(xdut.nodeb) - v(vmid)) + (1 - v(settled)) * (b_origin - mid_origin))
meas tran low_max max error from=$&low_from to=$&low_to
meas tran low_min min error from=$&low_from to=$&low_to
meas tran high_max max error from=$&high_from to=$&high_to
meas tran high_min min error from=$&high_from to=$&high_to
meas tran a_low_max max swing_a from=$&low_from to=$&low_to
meas tran a_low_min min swing_a from=$&low_from to=$&low_to
meas tran a_high_max max swing_a from=$&high_from to=$&high_to
meas tran a_high_min min swing_a from=$&high_from to=$&high_to
meas tran b_low_max max swing_b from=$&low_from to=$&low_to
meas tran b_low_min min swing_b from=$&low_from to=$&low_to
meas tran b_high_max max swing_b from=$&high_from to=$&high_to
meas tran b_high_min min swing_b from=$&high_from to=$&high_to
let error_low = max(abs(low_max), abs(low_min))
let error_high = max(abs(high_max), abs(high_min))
let worst = max(error_low, error_high)
let node_a = max(a_low_max - a_low_min, a_high_max - a_high_min)
let node_b = max(b_low_max - b_low_min, b_high_max - b_high_min)
echo "error_low_pct_fs = $&error_low"
echo "error_high_pct_fs = $&error_high"
echo "node_a_excursion_mv = $&node_a"
echo "node_b_excursion_mv = $&node_b"
echo "error_pct_fs = $&worst"

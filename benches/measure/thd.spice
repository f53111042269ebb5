let out = v(vout) - v(vmid)
fourier 1k out
let thd_pct = thd11
let t_from = t_start + 1m
let t_to = t_start + 2m
meas tran swing_max max out from=$&t_from to=$&t_to
meas tran swing_min min out from=$&t_from to=$&t_to
echo "thd_pct = $&thd_pct"

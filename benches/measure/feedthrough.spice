let out = v(vout) - v(vmid)
meas tran ira find i(vra) at=1.5m

* Four points 200 us apart from each range's start, read at the ends of their holds.
let start_low = t_start
let start_high = t_high
let k_low = 8
let k_high = 2
foreach range low high
  let t_block = start_$range
  let t_point = t_block + 0.1m
  meas tran ib find i(vib) at=$&t_point
  let worst = 0
  foreach offset 0.195m 0.395m 0.595m 0.795m
    let t_point = t_block + $offset
    meas tran level find out at=$&t_point
    if abs(level) > worst
      let worst = abs(level)
    end
  end
  let fs = 0.81 * k_$range * ib * 0.1 / abs(ira)
  let feedthrough_$range = 100 * worst / fs
end

let feedthrough = max(feedthrough_low, feedthrough_high)
echo "feedthrough_low_pct_fs = $&feedthrough_low"
echo "feedthrough_high_pct_fs = $&feedthrough_high"
echo "feedthrough_pct_fs = $&feedthrough"

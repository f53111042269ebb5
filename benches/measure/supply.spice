let out = v(vout) - v(vmid)
meas tran ira find i(vra) at=1.5m
let r_ohm = 0.1 / abs(ira)
let k = 8

* POINTS
* away: the supply has moved since the reset. back: reset at the moved supply, which has since
* returned.
foreach block away back
  let worst_$block = 0
  let t_block = t_$block
  let offset = 0.295m
  foreach point 0 1 2 3 4
    let t_point = t_block + offset
    meas tran level find out at=$&t_point
    meas tran ib find i(vib) at=$&t_point
    meas tran x1 find v(s1) at=$&t_point
    meas tran x2 find v(s2) at=$&t_point
    let error = 100 * (level - k * r_ohm * ib * x1 * x2) / (0.81 * k * r_ohm * ib)
    echo "$block point $point x1 $&x1 x2 $&x2 error $&error"
    if abs(error) > worst_$block
      let worst_$block = abs(error)
    end
    let offset = offset + 0.3m
  end
  meas tran supply_$block find v(vdd) at=$&t_block
end

let worst = max(worst_away, worst_back)
echo "supply_away_v = $&supply_away"
echo "supply_back_v = $&supply_back"
echo "error_away_pct_fs = $&worst_away"
echo "error_back_pct_fs = $&worst_back"
echo "error_pct_fs = $&worst"

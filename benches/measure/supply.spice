let out = v(vout) - v(vmid)
meas tran ira find i(vra) at=1.5m
let r_ohm = 0.1 / abs(ira)
let k = 8

* AWAY
* The supply has moved since the reset.
let worst_away = 0
let offset = 0.295m
foreach point 0 1 2 3 4
  let t_point = t_away + offset
  meas tran level find out at=$&t_point
  meas tran ib find i(vib) at=$&t_point
  meas tran x1 find v(s1) at=$&t_point
  meas tran x2 find v(s2) at=$&t_point
  let error = 100 * (level - k * r_ohm * ib * x1 * x2) / (0.81 * k * r_ohm * ib)
  echo "away point $point x1 $&x1 x2 $&x2 error $&error"
  if abs(error) > worst_away
    let worst_away = abs(error)
  end
  let offset = offset + 0.3m
end

* BACK
* Reset at the moved supply, which has since returned.
let worst_back = 0
let offset = 0.295m
foreach point 0 1 2 3 4
  let t_point = t_back + offset
  meas tran level find out at=$&t_point
  meas tran ib find i(vib) at=$&t_point
  meas tran x1 find v(s1) at=$&t_point
  meas tran x2 find v(s2) at=$&t_point
  let error = 100 * (level - k * r_ohm * ib * x1 * x2) / (0.81 * k * r_ohm * ib)
  echo "back point $point x1 $&x1 x2 $&x2 error $&error"
  if abs(error) > worst_back
    let worst_back = abs(error)
  end
  let offset = offset + 0.3m
end

meas tran supply_away find v(vdd) at=$&t_away
meas tran supply_back find v(vdd) at=$&t_back
let worst = max(worst_away, worst_back)
echo "supply_away_v = $&supply_away"
echo "supply_back_v = $&supply_back"
echo "error_away_pct_fs = $&worst_away"
echo "error_back_pct_fs = $&worst_back"
echo "error_pct_fs = $&worst"

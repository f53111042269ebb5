let out = v(vout) - v(vmid)
let t_replica = t_first + 0.2m
meas tran ira find i(vra) at=$&t_replica
let r_ohm = 0.1 / abs(ira)
meas tran supply find v(vdd) at=1m
let half = supply / 2
meas tran t_ready when v(ready)=$&half rise=1
let k = 8
let t_point = t_first + 0.295m
meas tran p0 find out at=$&t_point
meas tran i0 find i(vib) at=$&t_point
let t_point = t_first + 0.595m
meas tran p1 find out at=$&t_point
meas tran i1 find i(vib) at=$&t_point
let t_point = t_first + 0.895m
meas tran p2 find out at=$&t_point
meas tran i2 find i(vib) at=$&t_point
let t_point = t_first + 1.195m
meas tran p3 find out at=$&t_point
meas tran i3 find i(vib) at=$&t_point
let t_point = t_first + 1.495m
meas tran p4 find out at=$&t_point
meas tran i4 find i(vib) at=$&t_point
let worst = 0
let e0 = 100 * (p0 - k * r_ohm * i0 * (0) * (0)) / (0.81 * k * r_ohm * i0)
echo "point 0 x1 0 x2 0 error $&e0"
if abs(e0) > worst
  let worst = abs(e0)
end
let e1 = 100 * (p1 - k * r_ohm * i1 * (0.9) * (0.9)) / (0.81 * k * r_ohm * i1)
echo "point 1 x1 0.9 x2 0.9 error $&e1"
if abs(e1) > worst
  let worst = abs(e1)
end
let e2 = 100 * (p2 - k * r_ohm * i2 * (-0.9) * (0.9)) / (0.81 * k * r_ohm * i2)
echo "point 2 x1 -0.9 x2 0.9 error $&e2"
if abs(e2) > worst
  let worst = abs(e2)
end
let e3 = 100 * (p3 - k * r_ohm * i3 * (0.9) * (-0.9)) / (0.81 * k * r_ohm * i3)
echo "point 3 x1 0.9 x2 -0.9 error $&e3"
if abs(e3) > worst
  let worst = abs(e3)
end
let e4 = 100 * (p4 - k * r_ohm * i4 * (-0.9) * (-0.9)) / (0.81 * k * r_ohm * i4)
echo "point 4 x1 -0.9 x2 -0.9 error $&e4"
if abs(e4) > worst
  let worst = abs(e4)
end
* Gain from the four quadrant points: (+,+) - (-,+) - (+,-) + (-,-) cancels
* the offset and the terms linear in one input, and leaves four times the product term.
let gain = (p1 / i1 - p2 / i2 - p3 / i3 + p4 / i4) / (4 * 0.81 * k * r_ohm)
let gain_error = 100 * (gain - 1)
echo "gain_error_pct = $&gain_error"
let ready_ms = t_ready * 1e3
let ib_na = i0 * 1e9
let rf_mohm = k * r_ohm * 1e-6
echo "ib_na = $&ib_na"
echo "rf_mohm = $&rf_mohm"
echo "ready_ms = $&ready_ms"
echo "error_pct_fs = $&worst"

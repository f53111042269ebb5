let out = v(vout) - v(vmid)
let t_replica = t_first + 0.2m
meas tran ira find i(vra) at=$&t_replica
let r_ohm = 0.1 / abs(ira)
meas tran supply find v(vdd) at=1m
let half = supply / 2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_ready_again when v(ready)=$&half rise=2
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
let t_point = t_second + 0.295m
meas tran p5 find out at=$&t_point
meas tran i5 find i(vib) at=$&t_point
let t_point = t_second + 0.595m
meas tran p6 find out at=$&t_point
meas tran i6 find i(vib) at=$&t_point
let t_point = t_second + 0.895m
meas tran p7 find out at=$&t_point
meas tran i7 find i(vib) at=$&t_point
let t_point = t_second + 1.195m
meas tran p8 find out at=$&t_point
meas tran i8 find i(vib) at=$&t_point
let t_point = t_second + 1.495m
meas tran p9 find out at=$&t_point
meas tran i9 find i(vib) at=$&t_point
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
let e5 = 100 * (p5 - k * r_ohm * i5 * (0) * (0)) / (0.81 * k * r_ohm * i5)
echo "point 5 x1 0 x2 0 error $&e5"
if abs(e5) > worst
  let worst = abs(e5)
end
let e6 = 100 * (p6 - k * r_ohm * i6 * (0.9) * (0.9)) / (0.81 * k * r_ohm * i6)
echo "point 6 x1 0.9 x2 0.9 error $&e6"
if abs(e6) > worst
  let worst = abs(e6)
end
let e7 = 100 * (p7 - k * r_ohm * i7 * (-0.9) * (0.9)) / (0.81 * k * r_ohm * i7)
echo "point 7 x1 -0.9 x2 0.9 error $&e7"
if abs(e7) > worst
  let worst = abs(e7)
end
let e8 = 100 * (p8 - k * r_ohm * i8 * (0.9) * (-0.9)) / (0.81 * k * r_ohm * i8)
echo "point 8 x1 0.9 x2 -0.9 error $&e8"
if abs(e8) > worst
  let worst = abs(e8)
end
let e9 = 100 * (p9 - k * r_ohm * i9 * (-0.9) * (-0.9)) / (0.81 * k * r_ohm * i9)
echo "point 9 x1 -0.9 x2 -0.9 error $&e9"
if abs(e9) > worst
  let worst = abs(e9)
end
* Gain of the first block from its four quadrant points: (+,+) - (-,+) - (+,-) + (-,-) cancels
* the offset and the terms linear in one input, and leaves four times the product term.
let gain = (p1 / i1 - p2 / i2 - p3 / i3 + p4 / i4) / (4 * 0.81 * k * r_ohm)
let gain_error = 100 * (gain - 1)
echo "gain_error_pct = $&gain_error"
let ready_ms = t_ready * 1e3
let ready_again_ms = t_ready_again * 1e3
let ib_na = i0 * 1e9
let rf_mohm = k * r_ohm * 1e-6
echo "ib_na = $&ib_na"
echo "rf_mohm = $&rf_mohm"
echo "ready_ms = $&ready_ms"
echo "ready_again_ms = $&ready_again_ms"
echo "error_pct_fs = $&worst"

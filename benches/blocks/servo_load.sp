oravel_servo: mirror load level against vrst in the M5 null, 0 to 70 C

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/oravel_ref.spice
.include ../../build/netlist/oravel_servo.spice

.param vdd=1.2
.options method=gear reltol=1e-4

* REFERENCE
vsupply vdd 0 pwl(0 0 0.1m {vdd})
xref vdd 0 vdd 0 0 vmid vclamp vrst nbias pbias pden ibout oravel_ref
vib ibout midref 0
vmidref midref 0 {vdd/2}

* SERVO
* Both inputs at vmid, so each load carries half the tail. The output line is held at vrst,
* where the M5 line and both trims sit, so the load's diode must sit there too.
xservo vdd 0 vdd vmid vmid vrst nbias vnull vdd 0 0 0 0 0 0 trim_y trim_x oravel_servo
vnull vnull vrst 0
vtrim_y trim_y vrst 0
vtrim_x trim_x vrst 0

.control
let corner_vdd = vdd
foreach temperature 0 27 70
  option temp = $temperature
  tran 1u 0.6m
  let last = length(time) - 1
  let load_offset_mv = 1e3 * (v(xservo.load)[last] - v(vrst)[last])
  let vrst_v = v(vrst)[last]
  echo "temp $temperature C: vrst $&vrst_v V"
  print load_offset_mv
  destroy
end
.endc
.end

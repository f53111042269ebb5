oravel_in: K mirror, pin and trim levels against the input, from the reference as built

.param vdd=1.2
.param range_level=0
.param out_level=0.5
.csparam k_ideal={8-6*range_level}

* REFERENCE
vsupply vdd 0 pwl(0 0 0.1m {vdd})
ren vdd en 1k
cen en 0 10f
vrange range_s 0 {range_level*vdd}
rrange range_s range 1k
xref vdd 0 en range 0 vmid vclamp vrst nbias pbias pden ibout oravel_ref
vib ibout ibref 0
vibref ibref 0 {vdd/2}

* RECEIVER
* The input goes from the trough to the peak, then back to the origin, where the trim gate
* is taken from vrst to each end of its steer. The trim is driven against vrst across its own
* hold, so it moves slowly to keep the hold's current well under the replica's I0.
vs s 0 pwl(0 -0.9 1m -0.9 1.4m 0.9 1.45m 0)
vtrim trim vrst pwl(0 0 1.6m 0 3.2m 0.2 3.4m 0.2 6.6m -0.2 6.8m -0.2)
bin vmid pin i=v(s)*i(vib)
rin pin vmid 200meg
cin pin vmid 1p
vout out 0 {out_level}
xin vdd 0 vmid pin out pden pden pbias range 0 vdd 0 0 0 trim vrst vdd vdd 0 oravel_in

.control
save v(vdd) v(vmid) v(vrst) v(xin.d) v(xin.cascode) v(xin.regulated) v(xin.x) v(xin.trimtail)
+ i(vib) i(vout) @n.xin.xmto.nsg13_hv_pmos[ids] @n.xin.xmtko.nsg13_hv_nmos[ids]
tran 2u 6.8m uic
let ib = abs(i(vib))
let ratio = abs(i(vout)) / (k_ideal * ib)
let pin_offset = (v(xin.x) - v(vmid)) * 1000
meas tran at_vrst find v(vrst) at=0.95m
meas tran at_d_trough find v(xin.d) at=0.95m
meas tran at_drains_trough find v(xin.cascode) at=0.95m
meas tran at_gate_trough find v(xin.regulated) at=0.95m
meas tran at_ratio_trough find ratio at=0.95m
meas tran at_pin_trough find pin_offset at=0.95m
meas tran at_d_peak find v(xin.d) at=1.4m
meas tran at_drains_peak find v(xin.cascode) at=1.4m
meas tran at_gate_peak find v(xin.regulated) at=1.4m
meas tran at_ratio_peak find ratio at=1.4m
meas tran at_pin_peak find pin_offset at=1.4m
meas tran at_tail find v(xin.trimtail) at=1.6m
meas tran at_origin find ratio at=1.6m
let trim_net = (@n.xin.xmto.nsg13_hv_pmos[ids] - @n.xin.xmtko.nsg13_hv_nmos[ids]) * 1e9
meas tran at_trim_zero find trim_net at=1.6m
meas tran at_up find ratio at=3.4m
meas tran at_down find ratio at=6.8m
let d_trough = at_d_trough * 1000
let drains_trough = at_drains_trough * 1000
let d_peak = at_d_peak * 1000
let drains_peak = at_drains_peak * 1000
let tail = at_tail * 1000
let slope = (at_ratio_peak - at_ratio_trough) / 1.8
let trim_up = (at_up - at_origin) * 100
let trim_down = (at_down - at_origin) * 100
echo "vrst_v = $&at_vrst"
echo "d_trough_mv = $&d_trough"
echo "drains_trough_mv = $&drains_trough"
echo "gate_trough_v = $&at_gate_trough"
echo "out_trough_kib = $&at_ratio_trough"
echo "pin_trough_mv = $&at_pin_trough"
echo "d_peak_mv = $&d_peak"
echo "drains_peak_mv = $&drains_peak"
echo "gate_peak_v = $&at_gate_peak"
echo "out_peak_kib = $&at_ratio_peak"
echo "slope = $&slope"
echo "pin_peak_mv = $&at_pin_peak"
echo "trim_tail_mv = $&tail"
echo "out_origin_kib = $&at_origin"
echo "trim_zero_na = $&at_trim_zero"
echo "trim_up_pct_ib = $&trim_up"
echo "trim_down_pct_ib = $&trim_down"
.endc
.end

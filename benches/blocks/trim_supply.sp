oravel trim: each receiver's trim output at the origin before and after a supply step

.include ../harness.spice

.param vdd=1.2
.param clk_pulses={start_pulses}
.param v_reset=1.08
.param v_run=1.32
.csparam v_reset={v_reset}
.csparam v_run={v_run}

* PINS
vclkon clk_on 0 pwl(0 1 {t_start-0.1m} 1 {t_start-0.1m+10n} 0)
vpd pd_s 0 0
vrange range_s 0 0
vdiv div_s 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0

* SUPPLY STEP
* The whole sequence runs at v_reset, and the supply moves to v_run over 1 ms once the clock
* has stopped. The trim's output into x is side A's mirror less side B's sink.
.control
let t_step = t_start + 0.2m
let t_end = t_step + 1m
let t_read = t_end + 0.8m
alter @vsupply[pwl] = [ 0 0 10u $&v_reset $&t_step $&v_reset $&t_end $&v_run ]
save v(vdd) v(vout) v(vmid) v(xdut.vrst) v(xdut.trim_x) v(xdut.trim_y) v(ready) i(vib)
+ @n.xdut.xin1.xmto.nsg13_hv_pmos[ids] @n.xdut.xin1.xmtko.nsg13_hv_nmos[ids]
+ @n.xdut.xin2.xmto.nsg13_hv_pmos[ids] @n.xdut.xin2.xmtko.nsg13_hv_nmos[ids]
tran 2u $&t_read uic
let trim_x_na = (@n.xdut.xin1.xmto.nsg13_hv_pmos[ids] - @n.xdut.xin1.xmtko.nsg13_hv_nmos[ids]) * 1e9
let trim_y_na = (@n.xdut.xin2.xmto.nsg13_hv_pmos[ids] - @n.xdut.xin2.xmtko.nsg13_hv_nmos[ids]) * 1e9
let held_x = (v(xdut.trim_x) - v(xdut.vrst)) * 1000
let held_y = (v(xdut.trim_y) - v(xdut.vrst)) * 1000
let out_mv = (v(vout) - v(vmid)) * 1000
let t_before = t_step - 10u
meas tran x_before find trim_x_na at=$&t_before
meas tran x_after find trim_x_na at=$&t_read
meas tran y_before find trim_y_na at=$&t_before
meas tran y_after find trim_y_na at=$&t_read
meas tran hx_before find held_x at=$&t_before
meas tran hx_after find held_x at=$&t_read
meas tran hy_before find held_y at=$&t_before
meas tran hy_after find held_y at=$&t_read
meas tran out_before find out_mv at=$&t_before
meas tran out_after find out_mv at=$&t_read
meas tran ib_before find i(vib) at=$&t_before
let ib_na = abs(ib_before) * 1e9
let x_step = x_after - x_before
let y_step = y_after - y_before
echo "trim_x_before_na = $&x_before"
echo "trim_x_after_na = $&x_after"
echo "trim_x_step_na = $&x_step"
echo "trim_y_before_na = $&y_before"
echo "trim_y_after_na = $&y_after"
echo "trim_y_step_na = $&y_step"
echo "held_x_before_mv = $&hx_before"
echo "held_x_after_mv = $&hx_after"
echo "held_y_before_mv = $&hy_before"
echo "held_y_after_mv = $&hy_after"
echo "origin_before_mv = $&out_before"
echo "origin_after_mv = $&out_after"
echo "ib_na = $&ib_na"
.endc
.end

oravel_ref: vmid and its follower through a power-down cycle, with one signal receiver as load

.param vdd=1.2

* SUPPLY AND CONTROLS
* en falls at 0.6 ms and rises again 0.2 ms later, as pd does in the function bench.
vsupply vdd 0 pwl(0 0 10u {vdd})
ven en_s 0 pwl(0 0 40u 0 40.005u {vdd} 0.6m {vdd} 0.600005m 0 0.8m 0 0.800005m {vdd})
ren en_s en 1k
vrange range_s 0 0
rrange range_s range 1k
xref vdd 0 en range 0 vmid vclamp vrst nbias pbias pden ibout oravel_ref
vib ibout ibref 0
vibref ibref 0 {vdd/2}

* LOADS
* One receiver at the origin, its output held near the diode level, and the vmid and vclamp
* lines' loads of the whole circuit.
rin pin vmid 200meg
cin pin vmid 1p
vout out 0 0.5
xin vdd 0 vmid pin out pden pden pbias range 0 vdd 0 0 0 trim vrst 0 0 vdd oravel_in
cmid vmid 0 10p
cclamp vclamp 0 2p

.control
save v(vmid) v(vdd) v(xref.mid_tap) v(xref.mid_top) v(xref.mid_bottom) v(en)
tran 1u 1.1m uic
meas tran vmid_before avg v(vmid) from=0.55m to=0.6m
meas tran vmid_after avg v(vmid) from=1.05m to=1.1m
meas tran tap_low min v(xref.mid_tap) from=0.8m to=1.1m
meas tran tap_high max v(xref.mid_tap) from=0.8m to=1.1m
let wake_shift = (vmid_after - vmid_before) * 1000
echo "vmid_wake_shift_mv = $&wake_shift"
echo "tap_low_v = $&tap_low"
echo "tap_high_v = $&tap_high"
.endc
.end

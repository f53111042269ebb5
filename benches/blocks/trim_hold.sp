oravel_in: trim hold's reset pair, closed resistance and open leak, from the reference as built

.param vdd=1.2

* REFERENCE
vsupply vdd 0 pwl(0 0 0.1m {vdd})
ren vdd en 1k
cen en 0 10f
vrange range_s 0 0
rrange range_s range 1k
xref vdd 0 en range 0 vmid vclamp vrst nbias pbias pden ibout oravel_ref
vib ibout ibref 0
vibref ibref 0 {vdd/2}

* RECEIVER
* The pair is closed until 0.6 ms with 5 mV across it, then open with 20 mV of trim held
* against vrst, its midpoint tied to vrst. The trim gate is driven at a fixed offset from vrst,
* so its hold carries no current.
vreset reset_s 0 pwl(0 0 0.6m 0 0.60001m {vdd})
vhold hold_s 0 pwl(0 {vdd} 0.6m {vdd} 0.60001m 0)
vtrim trim_drive vrst pwl(0 5m 0.6m 5m 0.61m 20m)
vmeter trim_drive trim 0
rin pin vmid 200meg
cin pin vmid 1p
vout out 0 {vdd/2}
xin vdd 0 vmid pin out pden pden pbias range 0 vdd 0 0 0 trim vrst reset_s reset_s hold_s
+ oravel_in

.control
save i(vmeter) v(vrst)
tran 2u 1.2m uic
meas tran closed_a avg i(vmeter) from=0.5m to=0.6m
meas tran open_a avg i(vmeter) from=1.1m to=1.2m
let r_mohm = 5m / abs(closed_a) / 1e6
let tau_ms = r_mohm * 1e6 * 10.6p * 1e3
let leak_fa = open_a * 1e15
echo "reset_pair_mohm = $&r_mohm"
echo "hold_tau_ms = $&tau_ms"
echo "hold_leak_fa = $&leak_fa"
.endc
.end

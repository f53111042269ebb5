oravel_ref: bias currents, vmid, vclamp and vrst after power-up, both ranges

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/oravel_ref.spice

.param vdd=1.2
.options method=gear reltol=1e-4

xref vdd 0 en range 0 vmid vclamp vrst nbias pbias pden ibout oravel_ref

* SUPPLY AND CONTROLS
vsupply vdd 0 pwl(0 0 0.1m {vdd})
ren vdd en 1k
vrange range_s 0 pwl(0 0 1.35m 0 1.350005m {vdd})
rrange range_s range 1k

* LOADS
* The bench copies run from their own supply, so vsupply carries the reference alone.
vload vdd_load 0 pwl(0 0 0.1m {vdd})
vmidref midref 0 {vdd/2}
vib ibout midref 0
xi0 i0_drain pbias vdd_load vdd_load sg13_lv_pmos w=1u l=10u
vi0 i0_drain midref 0
xpd1 pden_out pden vdd_load vdd_load sg13_lv_pmos w=2u l=8u
xpd2 pden_out pden vdd_load vdd_load sg13_lv_pmos w=2u l=8u
xpd3 pden_out pden vdd_load vdd_load sg13_lv_pmos w=2u l=8u
xpd4 pden_out pden vdd_load vdd_load sg13_lv_pmos w=2u l=8u
vpd pden_out midref 0
cmid vmid 0 20p
cclamp vclamp 0 4p
crst vrst 0 4p

* vmid load steps: the buffer sources 150 nA, then sinks 150 nA
iload vmid 0 pwl(0 0 0.55m 0 0.551m 150n 0.95m 150n 0.952m -150n 1.35m -150n 1.351m 0)
* vclamp load steps, 100 nA each way
iclamp vclamp 0 pwl(0 0 0.55m 0 0.551m 100n 0.95m 100n 0.952m -100n 1.35m -100n 1.351m 0)

.control
tran 0.5u 1.6m uic
let idd = -i(vsupply)
meas tran i0_na avg i(vi0) from=0.50m to=0.55m
meas tran ib_low_na avg i(vib) from=0.50m to=0.55m
meas tran ib_high_na avg i(vib) from=1.55m to=1.6m
meas tran ib_pden_low_na avg i(vpd) from=0.50m to=0.55m
meas tran ib_pden_high_na avg i(vpd) from=1.55m to=1.6m
meas tran vdd_v avg v(vdd) from=0.50m to=0.55m
meas tran vmid_v avg v(vmid) from=0.50m to=0.55m
meas tran vclamp_v avg v(vclamp) from=0.50m to=0.55m
meas tran vrst_v avg v(vrst) from=0.50m to=0.55m
meas tran idd_ref_low_na avg idd from=0.50m to=0.55m
meas tran idd_ref_high_na avg idd from=1.55m to=1.6m
* Load steps are read against the divider taps, as magnitudes. The taps at ss_cold are still
* settling from start-up by a fraction of a millivolt over the run.
let mid_offset = v(vmid) - v(xref.mid_tap)
let clamp_offset = v(vclamp) - v(xref.clamp_tap)
meas tran mid_rest avg mid_offset from=0.50m to=0.55m
meas tran mid_sourcing avg mid_offset from=0.92m to=0.95m
meas tran mid_sinking avg mid_offset from=1.32m to=1.35m
meas tran clamp_rest avg clamp_offset from=0.50m to=0.55m
meas tran clamp_sourcing avg clamp_offset from=0.92m to=0.95m
meas tran clamp_sinking avg clamp_offset from=1.32m to=1.35m
let scale = 1e9
let i0 = i0_na * scale
let ibl = ib_low_na * scale
let ibh = ib_high_na * scale
let pdl = ib_pden_low_na * scale
let pdh = ib_pden_high_na * scale
let iddl = idd_ref_low_na * scale
let iddh = idd_ref_high_na * scale
let mid_error = (vmid_v - vdd_v/2) * 1000
let clamp_ratio = vclamp_v / vdd_v
let mid_source = abs(mid_sourcing - mid_rest) * 1000
let mid_sink = abs(mid_sinking - mid_rest) * 1000
let clamp_source = abs(clamp_sourcing - clamp_rest) * 1000
let clamp_sink = abs(clamp_sinking - clamp_rest) * 1000
echo "i0_na = $&i0"
echo "ib_low_na = $&ibl"
echo "ib_high_na = $&ibh"
echo "ib_pden_low_na = $&pdl"
echo "ib_pden_high_na = $&pdh"
echo "vmid_v = $&vmid_v"
echo "vmid_error_mv = $&mid_error"
echo "vclamp_v = $&vclamp_v"
echo "vclamp_ratio = $&clamp_ratio"
echo "vrst_v = $&vrst_v"
echo "idd_ref_low_na = $&iddl"
echo "idd_ref_high_na = $&iddh"
echo "vmid_step_source_mv = $&mid_source"
echo "vmid_step_sink_mv = $&mid_sink"
echo "vclamp_step_source_mv = $&clamp_source"
echo "vclamp_step_sink_mv = $&clamp_sink"
.endc
.end

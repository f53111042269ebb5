oravel_in: output admittance at the core's diode node, low range

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/netlist/oravel_in.spice

.options method=gear reltol=1e-4
vdd vdd 0 1.2
vmid vmid 0 0.6

* BIAS LINES
* pden from four of its 2u/8u diode units at Ib = 10 nA, pbias from its 1u/10u diode at I0.
xpden1 pden pden vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xpden2 pden pden vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xpden3 pden pden vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xpden4 pden pden vdd vdd sg13_lv_pmos w=2u l=8u ng=1
iden pden 0 10n
xpbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1
ipbias pbias 0 10n

* PIN AND OUTPUT
* The pin sees the input source's 200 Mohm and 1 pF; the output is held near the diode level.
rpin pin vmid 200meg
cpin pin vmid 1p
vout out 0 dc 0.55 ac 1
xin vdd 0 vmid pin out pden pden pbias 0 0 vdd 0 oravel_in

.control
op
print i(vout)
ac dec 2 1 1meg
let conductance = abs(real(i(vout)))
let capacitance = abs(imag(i(vout)))/(2*pi*frequency)
print frequency conductance capacitance
.endc
.end

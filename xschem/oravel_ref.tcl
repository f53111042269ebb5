source [file join [file dirname [info script]] schematic.tcl]

cell oravel_ref {
    vdd inout vss inout en in range in div in vmid out vclamp out vrst out
    nbias out pbias out pden inout ibout out
}

# vclamp is tap clamp_tap of a stack of stack_count equal diodes, counted from vss (7/14, the
# level of vmid). The diode nodes sit at vclamp at the origin, so the copies M1, M3 and M7, whose
# drains are at vmid, work at their diodes' drain voltage there. At 6/14 the core alone
# (extracted) read gain errors of -2.05% at tt and -3.20% at ff_hot, at 7/14 -1.71% and -2.94%.
# The tap's node is named clamp_tap, wherever it sits.
set stack_count 14
set clamp_tap 7

# CONTROL COMPLEMENTS
# Thick oxide, because minimum thin-oxide inverters leak 0.3 nA a device at ff_hot.
foreach {name in} {E en R range D div} {
    mos hv_pmos MI${name}P ${in}_bar $in vdd vdd 0.5u 0.5u 1 "complement of $in"
    mos hv_nmos MI${name}N ${in}_bar $in vss vss 0.5u 0.5u 1 "complement of $in"
}

# CORE
# Weak-inversion beta multiplier, I0 = n*UT*ln(8)/R. Its two diodes are the shared unit devices,
# so pbias and nbias are the core's own nodes.
mos lv_pmos MP1 pbias pbias vdd vdd 1u 10u 1 "pbias diode, 1 unit at I0"
mos lv_pmos MP2 nbias pbias vdd vdd 1u 10u 1 "1 unit, feeds the nbias diode"
mos lv_nmos MN1 nbias nbias vss vss 1u 10u 1 "nbias diode, 1 unit at I0"
mos lv_nmos MN2 pbias nbias core_source vss 8u 10u 8 "8 units, ln 8 sets the resistor drop"
set resistor_top core_source
for {set i 1} {$i <= 8} {incr i} {
    set bottom [expr {$i == 8 ? "core_bottom" : "core_r$i"}]
    rhigh RC$i $resistor_top $bottom vss 0.5u 265u "one of 8 segments, 6.8 Mohm in all for 10 nA at tt"
    set resistor_top $bottom
}

# ENABLE
# The low-threshold nMOS units still leak a few percent of I0 each at zero gate voltage, so
# while en is low the paths that would carry it are opened by thick-oxide switches. The feeds
# and tails on nbias share one switched source line.
mos hv_nmos MCE core_bottom en vss vss 1u 0.5u 1 "opens the resistor while en is low, 10 uV at I0"
mos hv_nmos MBE bias_source en vss vss 10u 0.5u 1 "source line of the feeds and tails, wide for a drop under 0.1 mV"
mos lv_pmos MEP pbias en vdd vdd 0.5u 1u 1 "holds the core off while en is low, small, carries only leakage"
mos hv_nmos MEN nbias en_bar vss vss 0.5u 1u 1 "holds the core off, thick oxide so it does not leak off nbias"

# START-UP
# start_sense is held low by its capacitor through the supply ramp and by MST while en is low,
# so MSU pulls pbias down until the core's own copy MSD lifts start_sense. Once started only
# leakage flows.
mos lv_pmos MSD start_sense pbias vdd vdd 1u 10u 1 "1 unit, lifts start_sense once the core runs"
mim CST start_sense vss 12u 12u "0.2 pF, outweighs the junction of MSD through the supply ramp"
mos hv_nmos MST start_sense en_bar vss vss 0.5u 1u 1 "rearms start-up while en is low, thick oxide for low leak"
mos hv_pmos MSIP start_gate start_sense vdd vdd 0.5u 1u 1 "sense inverter, thick oxide for no gate leak"
mos hv_nmos MSIN start_gate start_sense vss vss 0.5u 1u 1 "sense inverter, thick oxide for no gate leak"
mos lv_nmos MSU pbias start_gate start_source vss 0.5u 4u 1 "start device, long to keep its leak off pbias"
mos hv_nmos MSE start_source en vss vss 0.5u 1u 1 "keeps the start device from fighting MEP while en is low, thick oxide for low leak"

# CASCODE BIAS
# Thin-oxide nMOS copies gain about 24% from 0.16 V to 0.6 V of drain, so every nbias copy that
# must equal I0 is cascoded. ncascode is a unit diode under a cascode diode at the same current
# density, which holds each copy's drain at the nbias voltage.
mos lv_pmos MCF ncascode pbias vdd vdd 1u 50u 1 "I0/5 by L"
mos lv_nmos MCD ncascode ncascode cascode_low vss 1u 50u 1 "cascode replica, density of a 1u/10u unit at I0"
mos lv_nmos MCU cascode_low cascode_low bias_source vss 1u 50u 1 "unit replica, density of a 1u/10u unit at I0"

# IB MASTER
# Every Ib unit carries I0 in both ranges, so matching, drain compliance and the settling of
# each line do not change with range. The high-range units sit on their own gate lines,
# switched to the master line or to their rail.
mos lv_nmos MF1 feed_low1 nbias bias_source vss 1u 10u 1 "1 unit, feeds I0 into the master"
mos lv_nmos MFC1 ib_p ncascode feed_low1 vss 1u 10u 1 "cascode, holds the unit at the nbias drain voltage"
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MF$i feed_low$i nbias bias_source vss 1u 10u 1 "1 unit, high range feed"
    mos lv_nmos MFC$i feed_high$i ncascode feed_low$i vss 1u 10u 1 "cascode, as MFC1"
    mos hv_nmos MFS$i ib_p range feed_high$i vss 0.5u 1u 1 "range switch, thick oxide for low leak"
}
mos lv_pmos MPM1 ib_p ib_p vdd vdd 1.5u 100u 1 "master unit, 150 um2 for 0.25% and a V_ov that leaves ibout 0.3 V"
mos lv_pmos MPMH ib_p ib_p_high vdd vdd 4.5u 100u 3 "three master units, high range"
mos lv_pmos MPH ib_p_high range_bar ib_p vdd 0.5u 1u 1 "joins the high-range gates, small, gate line only"
mos lv_pmos MPO ib_p_high range vdd vdd 0.5u 1u 1 "parks the high-range gates at vdd, small, gate line only"

# IBOUT
mos lv_pmos MO1 ibout ib_p vdd vdd 1.5u 100u 1 "Ib unit, saturated from 0.25 V of drain"
mos lv_pmos MOH ibout ib_p_high vdd vdd 4.5u 100u 3 "three Ib units, high range"

# PDEN FEED
# Cascode mirror, so the copy's lower units see the master's drain voltage. The nMOS units sit
# near 0.16 V of gate, where their gate leak stays under 0.3% at ff_hot.
mos lv_pmos MT1 ib_n_cascode ib_p vdd vdd 1.5u 100u 1 "Ib unit, feeds the nMOS master"
mos lv_pmos MTH ib_n_cascode ib_p_high vdd vdd 4.5u 100u 3 "three Ib units, high range feed"
mos lv_nmos MNM1 ib_n ib_n vss vss 3u 100u 1 "nMOS master unit, 300 um2 for matching"
mos lv_nmos MD1 pden_low ib_n vss vss 3u 100u 1 "pden unit, matches the nMOS master"
# A parked unit of this low-threshold device still leaks 4% of I0 at ff_hot, so the high-range
# units are also cut at the drain.
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MNM$i master_high$i ib_n_high vss vss 3u 100u 1 "nMOS master unit, high range"
    mos hv_nmos MNS$i ib_n range master_high$i vss 0.5u 1u 1 "range switch, thick oxide for low leak"
    mos lv_nmos MD$i pden_high$i ib_n_high vss vss 3u 100u 1 "pden unit, high range"
    mos hv_nmos MDR$i pden_low range pden_high$i vss 0.5u 1u 1 "range switch, thick oxide for low leak"
}
mos hv_nmos MNH ib_n_high range ib_n vss 0.5u 1u 1 "joins the high-range gates, thick oxide so it does not leak off the master"
mos hv_nmos MNO ib_n_high range_bar vss vss 0.5u 1u 1 "parks the high-range gates at vss, thick oxide for low leak"
mos hv_nmos MNC ib_n_cascode ib_n_cascode ib_n vss 8u 1u 1 "master cascode, carries Ib, thick oxide as the copy cascode"
mos hv_nmos MDC pden pden_gate pden_low vss 8u 1u 1 "copy cascode, as the master's, thick oxide so it cuts off cleanly"
# The feed is switched at the copy cascode's gate rather than by series switches, which would
# take the cascode's headroom. It is on while en is high and div is low.
mos lv_pmos MDG1 ib_n_cascode div pden_pass vdd 0.5u 0.5u 1 "feed on in multiplier mode, small, gate line only"
mos lv_pmos MDG2 pden_pass en_bar pden_gate vdd 0.5u 0.5u 1 "feed on while en is high, small, gate line only"
mos hv_nmos MDO1 pden_gate div vss vss 0.5u 1u 1 "feed off in divider mode, small, gate line only"
mos hv_nmos MDO2 pden_gate en_bar vss vss 0.5u 1u 1 "feed off while en is low, small, gate line only"

# PDEN DIODE
mos lv_pmos MPD pden pden vdd vdd 8u 8u 4 "four pden diode units, shared geometry"

# VRST
mos hv_pmos MR vrst vrst vdd vdd 15u 0.75u 1 "1/8 of the 120u core device, so I0 gives its 80 nA density"
mos lv_nmos MRF vrst_low nbias bias_source vss 1u 10u 1 "1 unit, I0"
mos lv_nmos MRC vrst ncascode vrst_low vss 1u 10u 1 "cascode, holds MRF at the nbias drain voltage"

# VMID DIVIDER
# Two equal long diodes in series, each in its own well, split vdd exactly by symmetry. An
# 800u gate keeps the current near 1.5 nA at tt.
# Each diode is one device. As four 200u devices in series, the nodes between them carried
# only the devices' own charge, and when en switched the stack's ends at ff_hot the model
# drove them to -2 V and the simulation stopped with "timestep too small".
mos lv_pmos MVE1 mid_top en_bar vdd vdd 0.5u 1u 1 "divider enable, small at 1.5 nA"
mos lv_pmos MVA mid_tap mid_tap mid_top mid_top 0.3u 800u 1 "long for a 1 nA divider, 240 um2"
mos lv_pmos MVB mid_bottom mid_bottom mid_tap mid_tap 0.3u 800u 1 "as MVA"
mos hv_nmos MVE2 mid_bottom en vss vss 0.5u 1u 1 "divider enable, thick oxide for low leak"

# VCLAMP DIVIDER
# Equal diodes, each in its own well, about 86 mV each. Their current is only picoamperes at
# ss_cold, so the tap also has a capacitive divider in the same ratio to hold it against
# kicks from the buffer input.
mos lv_pmos MKE1 clamp_top en_bar vdd vdd 0.5u 1u 1 "divider enable, small at picoamperes"
set upper clamp_top
for {set i [expr {$stack_count - 1}]} {$i >= 0} {incr i -1} {
    set lower [expr {$i == 0 ? "clamp_bottom" : ($i == $clamp_tap ? "clamp_tap" : "clamp_$i")}]
    mos lv_pmos MK$i $lower $lower $upper $upper 8u 1u 1 "stack diode, 8 um2 for a 1.5 mV tap"
    set upper $lower
}
mos hv_nmos MKE2 clamp_bottom en vss vss 0.5u 1u 1 "divider enable, thick oxide for low leak"
set side_top [format %.1fu [expr {sqrt(1.4e3 * $clamp_tap / $stack_count / 1.5)}]]
set side_bottom [format %.1fu [expr {sqrt(1.4e3 * ($stack_count - $clamp_tap) / $stack_count / 1.5)}]]
mim CKT vdd clamp_tap $side_top $side_top "tap to vdd, clamp_tap/stack_count of 1.4 pF"
mim CKB clamp_tap vss $side_bottom $side_bottom "tap to vss, the rest of 1.4 pF"

# BUFFERS
# Class-AB follower: symmetrical first stage, a floating class-AB control pair between the
# output gates, Miller capacitors from the output to both gates. The translinear loops through
# the control stacks set the quiescent current of each output unit; each stack is stack_scale
# times the pair of devices it mirrors.
# Thin-oxide gate leak into the two gate nodes grows with the load and has to be supplied by
# the first stage, so the n-side output units and their stack diode are thick-oxide devices and
# the p-side units are small.
# Until the core runs, both output gates are parked on their stack diodes, which sit at the
# gates' working points once biased and at the rails while en is low. This avoids shoot-through
# and a long slew through the Miller capacitors at power-up.
proc buffer {prefix in out pair_w pair_l tail_l stack_scale units cc_side notes} {
    set p $prefix
    lassign $notes pair_note tail_note unit_note cc_note
    set k $stack_scale
    mos lv_nmos M${p}T ${p}_tail nbias bias_source vss 1u $tail_l 1 "tail, $tail_note"
    mos lv_nmos M${p}1 ${p}_left $out ${p}_tail vss $pair_w $pair_l 1 "input pair, $pair_note"
    mos lv_nmos M${p}2 ${p}_right $in ${p}_tail vss $pair_w $pair_l 1 "input pair, $pair_note"
    mos lv_pmos M${p}3 ${p}_left ${p}_left vdd vdd 4u 10u 1 "first-stage mirror, weak inversion to leave the p gate room"
    mos lv_pmos M${p}4 ${p}_pgate ${p}_left vdd vdd 4u 10u 1 "first-stage mirror into the p gate, as M3"
    mos lv_pmos M${p}5 ${p}_right ${p}_right vdd vdd 4u 10u 1 "first-stage mirror, as M3"
    mos lv_pmos M${p}6 ${p}_turn ${p}_right vdd vdd 4u 10u 1 "first-stage mirror, as M3"
    mos hv_nmos M${p}7 ${p}_turn ${p}_turn vss vss 4u 20u 1 "thick oxide for a flat drain curve, 80 um2 for offset"
    mos hv_nmos M${p}8 ${p}_ngate ${p}_turn vss vss 4u 20u 1 "thick oxide, sets the gain at the n gate"

    # class-AB control
    mos lv_pmos M${p}CP ${p}_ngate ${p}_pcontrol ${p}_pgate ${p}_pgate 1u 10u 1 "floating pair, p side, same density as its stack diode"
    mos lv_nmos M${p}CN ${p}_pgate ${p}_ncontrol ${p}_ngate vss 0.15u 50u 1 "floating pair, n side, same density as its stack diode"
    mos lv_nmos M${p}PF ${p}_pcontrol nbias bias_source vss 1u 100u 1 "p stack feed, about I0/4"
    mos lv_pmos M${p}PS1 ${p}_pstack ${p}_pstack vdd vdd [format %.3gu [expr {$k * 0.5}]] 5u 1 "p stack, $k output units"
    mos lv_pmos M${p}PS2 ${p}_pcontrol ${p}_pcontrol ${p}_pstack ${p}_pstack [format %.3gu [expr {$k * 1}]] 10u 1 "p stack, $k floating devices, own well as in the floating pair"
    mos lv_pmos M${p}NF ${p}_ncontrol pbias vdd vdd 1u 50u 1 "n stack feed, I0/5"
    mos lv_nmos M${p}NS2 ${p}_ncontrol ${p}_ncontrol ${p}_nstack vss [format %.3gu [expr {$k * 0.15}]] 50u 1 "n stack, $k floating devices"
    mos hv_nmos M${p}NS1 ${p}_nstack ${p}_nstack vss vss [format %.3gu [expr {$k * 1}]] 1u 1 "n stack, $k output units"

    # output
    mos lv_pmos M${p}OP $out ${p}_pgate vdd vdd [units $units 0.5u] 5u $units "output units, small gate for little leak, $unit_note"
    mos hv_nmos M${p}ON $out ${p}_ngate vss vss [units $units 1u] 1u $units "output units, thick oxide for no gate leak, $unit_note"
    mim C${p}P $out ${p}_pgate $cc_side $cc_side "Miller, $cc_note"
    mim C${p}N $out ${p}_ngate $cc_side $cc_side "Miller, $cc_note"

    # parking
    mos lv_pmos M${p}HP ${p}_pgate start_sense ${p}_pstack vdd 0.3u 0.5u 1 "parks the p gate until the core runs, small, no DC current"
    mos hv_nmos M${p}HN ${p}_ngate start_gate ${p}_nstack vss 0.5u 1u 1 "parks the n gate until the core runs, thick oxide for low leak"
    mos lv_pmos M${p}PE ${p}_pstack en vdd vdd 0.3u 0.5u 1 "takes the p gate to vdd while en is low, small, no DC current"
}

# VMID
buffer MID mid_tap vmid 2u 20u 50u 1.5 6 32u {
    "40 um2 for a 0.9 mV pair offset" "I0/2 by L" "6 units for 150 nA" "1.5 pF each, stable into 20 pF"
}

# VCLAMP
buffer CLAMP clamp_tap vclamp 2u 2u 100u 2 3 26u {
    "small, to limit its kick on the tap" "about I0/4 by L" "3 units for 100 nA" "1 pF each, stable into 20 pF"
}

# WIRE LOADS
# Bias and reference lines run to every block, so they carry more than the local nets.
foreach {net femtofarads} {nbias 30 pbias 30 pden 30 vmid 30 vclamp 20 vrst 20 ibout 10} {
    wire_load $net $femtofarads "wire load, estimated, line to the other blocks"
}
foreach net {core_source start_sense start_gate ncascode ib_p ib_n ib_n_cascode mid_tap} {
    wire_load $net 3
}
foreach net {MID_pgate MID_ngate CLAMP_pgate CLAMP_ngate} {
    wire_load $net 3
}

done

source [file join [file dirname [info script]] schematic.tcl]

cell oravel_tia {
    vdd inout vss inout en in range in nbias in pbias in vmid in inn inout vout out
}

# CONTROL
inverter XID en disable vdd vss
inverter XIR range low_range vdd vss

# BIAS RETURN
# Both source switches are thick-oxide devices. A thin-oxide switch leaks 6 nA at ff_hot when
# off, and the units above it would draw that from vdd.
mos hv_nmos MEN bias_return en vss vss 4u 0.45u 1 "enable switch, under 1 mV at 0.45 uA"
mos hv_nmos MRG bias_return_high range bias_return vss 4u 0.45u 1 "adds the high-range units"

# CASCODE BIAS
mos lv_pmos MBS bias_supply disable vdd vdd 1u 0.5u 1 "enable switch for both bias branches"
mos lv_pmos MBA source_cascode pbias bias_supply vdd 1u 20u 1 "I0/2 by length"
mos lv_nmos MBN source_cascode source_cascode vss vss 0.25u 64u 1 \
    "narrow and long, holds the units at 135 mV of drain at ss_cold"
mos lv_pmos MBB input_cascode pbias bias_supply vdd 1u 10u 1 "I0 unit, returns through the tail"
mos lv_nmos MBI input_cascode input_cascode tail vss 0.5u 64u 1 \
    "diode on the tail, holds MINM and MINP at 135 mV of drain"
# The input cascode line is held at ac ground. Left to follow the tail through MBI, it couples
# the common-mode swing into the compensation node and costs 12 degrees at ff_hot.
mim CQ input_cascode vss 18u 18u "0.49 pF, 1 degree short of a large capacitor"

# TAIL
mos lv_nmos MT tail_base nbias bias_return vss 3u 10u 3 "three I0 units, 20 nA pair and 10 nA for MBB"
mos lv_nmos MTH tail_high nbias bias_return_high vss 10u 10u 10 "ten I0 units, add 100 nA at the high range"
mos lv_nmos MTC tail source_cascode tail_base vss 12u 1u 1 "cascode, W/L 40 times the units"
mos lv_nmos MTCH tail source_cascode tail_high vss 40u 1u 2 "cascode, W/L 40 times the units"

# INPUT PAIR
# nMOS inputs leave 0.28 V for the tail at ss_cold, where a pMOS pair at vmid = 0.54 V would
# leave its tail 0.18 V at the high range. The cascodes are needed because sg13_lv_nmos has an
# intrinsic gain of only 30 to 50.
mos lv_nmos MINM inner_minus inn tail vss 4u 4u 1 "weak inversion, 1 mV sigma, wide to lift the tail"
mos lv_nmos MINMC mirror input_cascode inner_minus vss 16u 1u 1 "cascode, its W/L against MBI sets the drain of MINM"
mos lv_nmos MINP inner_plus vmid tail vss 4u 4u 1 "weak inversion, matches MINM"
mos lv_nmos MINPC stage1 input_cascode inner_plus vss 16u 1u 1 "cascode, matches MINMC"
mos lv_pmos MLD mirror mirror vdd vdd 1u 2u 1 "mirror load, small for a mirror pole near 1 MHz"
mos lv_pmos MLO stage1 mirror vdd vdd 1u 2u 1 "mirror load, matches MLD"

# OUTPUT STAGE
mos lv_pmos MOUT vout stage1 vdd vdd 5u 1u 1 "output device, 10 times the mirror W/L"
mos lv_pmos MPARK stage1 en vdd vdd 0.5u 4u 1 "holds MOUT off while disabled, long for low leak"

# SINK
mos lv_nmos MS sink_base nbias bias_return vss 12u 10u 12 "twelve I0 units, sink 120 nA at the low range"
mos lv_nmos MSH sink_high nbias bias_return_high vss 20u 10u 20 "twenty I0 units, add 200 nA at the high range"
mos lv_nmos MSC vout source_cascode sink_base vss 48u 1u 4 "cascode, W/L 40 times the units"
mos lv_nmos MSCH vout source_cascode sink_high vss 80u 1u 4 "cascode, W/L 40 times the units"

# COMPENSATION
# The Miller capacitor returns to the source of MINPC rather than to stage1. Its current then
# reaches stage1 through the cascode, which removes the right-half-plane zero and keeps the
# margin when MOUT falls to 60 nA at the far end of the swing.
mim CC inner_plus vout 14u 14u "0.29 pF, crossover near 100 kHz at the low range"

# FEEDBACK
# Bottom plates face vout, away from the summing node.
for {set i 1} {$i <= 6} {incr i} {
    set plus [expr {$i == 1 ? "vout" : "feedback[expr {$i - 1}]"}]
    set minus [expr {$i == 6 ? "inn" : "feedback$i"}]
    rhigh RF$i $plus $minus vss 0.5u 160u "520 kohm of the 3.1 Mohm string, narrow for low parasitics"
}
mim CF inn vout 17.3u 17.3u "0.45 pF, R*Cf pole near 80 kHz at ss_cold, above the receiver and n4 poles"
mim CFL cf_switch vout 31.9u 31.9u "1.53 pF added at the low range, R*Cf pole above 18 kHz at ss_cold"

# CF SWITCH
tgate SCF cf_switch inn low_range range vdd vss 1u 0.5u
tgate SCP cf_switch vout range low_range vdd vss 1u 0.5u

# WIRE LOADS
# Node A runs from the core past the subtractor to the TIA, the longest analog line in the IP.
wire_load inn 30 "wire load, estimated, node A from the core and the subtractor"
wire_load vout 20 "wire load, estimated, output line to the pin"
foreach net {tail inner_minus inner_plus mirror stage1 source_cascode input_cascode} {
    wire_load $net 3
}
for {set i 1} {$i <= 5} {incr i} {
    wire_load feedback$i 2 "wire load, estimated, tap of the resistor string"
}
done

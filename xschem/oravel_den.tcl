source [file join [file dirname [info script]] schematic.tcl]

cell oravel_den {
    vdd inout vss inout vmid in pin inout out inout copy inout
    pden in pbias in range in div in
}

inverter XID div div_n vdd vss
inverter XIR range range_n vdd vss

# MUTE
# The pin is taken only in divider mode. In multiplier mode it is held at vmid and the receiver
# sinks K*Ib for M2 from its own pden units.
tgate SP pin x div div_n vdd vss
tgate SM pin vmid div_n div vdd vss

# DENOMINATOR
# There is no standing bias. The denominator is DC in both modes, so the trough pole that the
# signal receivers need it for does not arise, and its return would cost 0.1 uW.
mos lv_pmos MA addsw pden vdd vdd 8u 8u 4 "four pden units, add Ib in multiplier mode"
# The add switch is thick-oxide. Open in divider mode, a thin-oxide one leaked 0.17 nA into x at
# ff_hot, 1.5% of the denominator at 0.6 Ib.
mos hv_pmos MAS x div addsw vdd 1u 0.5u 1 "add switch, closed while div is low"

# PIN REGULATION
pin_regulation

# K MIRROR
# The same ratios and cascodes as the signal receivers, K of 8 or 2. The units are four times
# the signal receivers' area, because this mirror's ratio error is the product's gain error:
# its sigma is about 1% against 2%. The larger gate load only slows a DC path.
# Without a standing bias the units carry only 0.6 to 1.0 Ib. At the signal receivers' W/L of 0.1
# they carried 5 to 9 times their own off current at ff_hot and d sat at 72 to 90 mV, under
# 4 UT, so each copy followed its own drain voltage. At W/L 0.025 the factor is over 20 and d
# sits at 128 to 154 mV there.
# The input units are 2.035u wide against the output units' 2u, so K is 1.72% under 8 (or 2)
# and the product's gain 1.75% higher. The core's loop gives the product a gain error from the
# drain-induced barrier lowering of its diodes, whose drains swing with their currents: -0.7%
# at ss_cold, -1.9% at tt and -4.2% at ff_hot (function bench, gain of its four points). This
# centres that spread; the copy units below are as wide as the input units.
set input_w 2.035u
k_mirror 2u 80u "input unit, 163 um2, W/L 0.025 for saturation at ff_hot" $input_w

# DIVIDER COPY
# As many units as the input side, so the pden diode carries Id in either range. An idle copy
# unit with its gate at 0 V still carries 0.2 nA at tt, 8% of the copy between three of them,
# so the high-range units are cut at the drain as the input units are.
mos hv_nmos SGC d div dcopy vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGCO dcopy div_n vss vss 0.3u 1u 1 "holds the copy off"
mos lv_nmos MCP1 copycascode dcopy vss vss $input_w 80u 1 "copy unit, as wide as the input units"
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MCP$i copyhighdrain$i dhigh vss vss $input_w 80u 1 "copy unit, high range"
    mos hv_nmos MCS$i copycascode range copyhighdrain$i vss 1u 0.5u 1 "drain switch"
}
mos lv_nmos MKC copysw copyregulated copycascode vss 10u 0.5u 1 "copy cascode, gate under regulation"
mos hv_nmos MCS copy div copysw vss 1u 0.5u 1 "copy switch"

# COPY CASCODE REGULATION
# The copy units' drains are held at d as the output units' are. A cascode on top put them 18 mV
# above d at tt and 59 mV at ff_hot, where the cascode diode works at 10 mV, and the copy carried
# 1 to 13% more than the input unit, by a different amount at each denominator.
drain_regulation H copycascode copyregulated "copy units'"

# WIRE LOADS
wire_load x 6
wire_load pin 14 "wire load, estimated, pad line"
wire_load d 40 "wire load, estimated, K mirror gate line, larger units"
wire_load out 38 "wire load, estimated, line to the core"
wire_load copy 30 "wire load, estimated, line to the reference"
done

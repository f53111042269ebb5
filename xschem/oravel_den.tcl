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
for {set i 1} {$i <= 4} {incr i} {
    mos lv_pmos MA$i addsw pden vdd vdd 2u 8u 1 "pden unit, adds Ib in multiplier mode"
}
# The add switch is thick-oxide. Open in divider mode, a thin-oxide one leaked 0.17 nA into x at
# ff_hot, 1.5% of the denominator at 0.6 Ib.
mos hv_pmos MAS x div addsw vdd 1u 0.5u 1 "add switch, closed while div is low"

# PIN REGULATION
mos lv_pmos MT tail pbias vdd vdd 0.4u 20u 1 "tail, I0/5 by W/L"
mos lv_pmos MPA amid vmid tail vdd 2u 2u 1 "input pair, weak inversion"
mos lv_pmos MPB gate x tail vdd 2u 2u 1 "input pair, weak inversion"
# The mirror load is thick-oxide. A thin-oxide diode sat at 19 mV at ff_hot, out of saturation
# against its copy at 0.33 V, and the pin settled 34 mV under vmid.
mos hv_nmos MLA amid amid vss vss 1u 4u 1 "mirror load"
mos hv_nmos MLB gate amid vss vss 1u 4u 1 "mirror load"
mim CC gate vss 20u 20u "0.6 pF, dominant pole"
mos lv_pmos MC top gate x vdd 4u 1u 1 "common gate, holds x at vmid"

# K MIRROR
# The same ratios and cascodes as the signal receivers, K of 8 or 2. The units are four times
# the signal receivers' area, because this mirror's ratio error is the product's gain error:
# its sigma is about 1% against 2%. The larger gate load only slows a DC path.
# Without a standing bias the units carry only 0.6 to 1.0 Ib. At the signal receivers' W/L of 0.1
# they carried 5 to 9 times their own off current at ff_hot and d sat at 72 to 90 mV, under
# 4 UT, so each copy followed its own drain voltage. At W/L 0.025 the factor is over 20 and d
# sits at 128 to 154 mV there.
mos lv_nmos MKI top top d vss 10u 0.5u 1 "cascode diode, W/L 20 for a low stack, short for a small gate line"
mos lv_nmos MI1 d d vss vss 2u 80u 1 "input unit, 160 um2, W/L 0.025 for saturation at ff_hot"
mos hv_nmos SGH d range dhigh vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGHO dhigh range_n vss vss 0.3u 1u 1 "holds the idle units off"
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MI$i dhighdrain$i dhigh vss vss 2u 80u 1 "input unit, high range"
    mos hv_nmos MIS$i d range dhighdrain$i vss 1u 0.5u 1 "drain switch"
}
for {set i 1} {$i <= 8} {incr i} {
    mos lv_nmos MO$i cascode d vss vss 2u 80u 1 "output unit"
}
mos lv_nmos MKO out regulated cascode vss 40u 0.25u 1 "output cascode, short for a small gate under regulation"

# OUTPUT CASCODE REGULATION
# A diode-biased cascode left the output units' drains 50 to 70 mV above d at every corner,
# because the output cascode works at a much larger drain voltage than the diode. The units
# then carried 2.5 to 3.8% more than the input unit. A small amplifier holds their drains at d
# instead, and the output cascode's DIBL no longer matters.
mos lv_pmos MGT gtail pbias vdd vdd 0.4u 20u 1 "tail, I0/5 by W/L"
mos lv_pmos MGA gmid d gtail vdd 2u 2u 1 "input pair, senses d"
mos lv_pmos MGB regulated cascode gtail vdd 2u 2u 1 "input pair, senses the output units' drains"
mos lv_nmos MGLA gmid gmid vss vss 0.5u 20u 1 "mirror load, long so its diode stays out of triode at ff_hot"
mos lv_nmos MGLB regulated gmid vss vss 0.5u 20u 1 "mirror load"
mim CGR regulated vss 8u 8u "96 fF, dominant pole of the regulation loop"

# DIVIDER COPY
# As many units as the input side, so the pden diode carries Id in either range. An idle copy
# unit with its gate at 0 V still carries 0.2 nA at tt, 8% of the copy between three of them,
# so the high-range units are cut at the drain as the input units are.
mos hv_nmos SGC d div dcopy vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGCO dcopy div_n vss vss 0.3u 1u 1 "holds the copy off"
mos lv_nmos MCP1 copycascode dcopy vss vss 2u 80u 1 "copy unit"
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MCP$i copyhighdrain$i dhigh vss vss 2u 80u 1 "copy unit, high range"
    mos hv_nmos MCS$i copycascode range copyhighdrain$i vss 1u 0.5u 1 "drain switch"
}
mos lv_nmos MKC copysw copyregulated copycascode vss 10u 0.5u 1 "copy cascode, gate under regulation"
mos hv_nmos MCS copy div copysw vss 1u 0.5u 1 "copy switch"

# COPY CASCODE REGULATION
# The copy units' drains are held at d as the output units' are. A cascode on top put them 18 mV
# above d at tt and 59 mV at ff_hot, where the cascode diode works at 10 mV, and the copy carried
# 1 to 13% more than the input unit, by a different amount at each denominator.
mos lv_pmos MHT htail pbias vdd vdd 0.4u 20u 1 "tail, I0/5 by W/L"
mos lv_pmos MHA hmid d htail vdd 2u 2u 1 "input pair, senses d"
mos lv_pmos MHB copyregulated copycascode htail vdd 2u 2u 1 "input pair, senses the copy units' drains"
mos lv_nmos MHLA hmid hmid vss vss 0.5u 20u 1 "mirror load, as MGLA"
mos lv_nmos MHLB copyregulated hmid vss vss 0.5u 20u 1 "mirror load"
mim CHR copyregulated vss 8u 8u "96 fF, dominant pole of the copy loop"

# WIRE LOADS
wire_load x 6
wire_load pin 14 "wire load, estimated, pad line"
wire_load d 40 "wire load, estimated, K mirror gate line, larger units"
wire_load out 38 "wire load, estimated, line to the core"
wire_load copy 30 "wire load, estimated, line to the reference"
done

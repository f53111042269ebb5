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

# DENOMINATOR AND STANDING BIAS
# The same standing bias as the signal receivers, returned the same way, so the three diode
# currents share one K mirror error and the product's gain does not depend on it. Without it
# the gain error followed K itself, 3% at tt and 9% at ff_hot.
for {set i 1} {$i <= 4} {incr i} {
    mos lv_pmos MA$i addsw pden vdd vdd 2u 8u 1 "pden unit, adds Ib in multiplier mode"
    mos lv_pmos MS$i x pden vdd vdd 2u 8u 1 "pden unit, standing bias"
}
mos lv_pmos MAS x div addsw vdd 1u 0.5u 1 "add switch, closed while div is low"
for {set i 1} {$i <= 8} {incr i} {
    mos lv_pmos MR$i out pden vdd vdd 2u 8u 1 "pden unit, returns the standing bias"
}
for {set i 9} {$i <= 32} {incr i} {
    mos lv_pmos MR$i rlow pden vdd vdd 2u 8u 1 "pden unit, returns the standing bias at the low range"
}
mos lv_pmos MRS out range rlow vdd 2u 0.5u 1 "low-range switch, closed while range is low"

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
# The same ratios, densities and cascodes as the signal receivers, K of 8 or 2. The units are
# four times the signal receivers' area, because this mirror's ratio error is the product's gain
# error: its sigma is about 1% against 2%. The larger gate load only slows a DC path.
mos lv_nmos MKI top top d vss 10u 0.5u 1 "cascode diode, W/L 20 for a low stack, short for a small gate line"
mos lv_nmos MI1 d d vss vss 4u 40u 1 "input unit, 160 um2, W/L 0.1 as the signal receivers"
mos hv_nmos SGH d range dhigh vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGHO dhigh range_n vss vss 0.3u 1u 1 "holds the idle units off"
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MI$i dhighdrain$i dhigh vss vss 4u 40u 1 "input unit, high range"
    mos hv_nmos MIS$i d range dhighdrain$i vss 1u 0.5u 1 "drain switch"
}
for {set i 1} {$i <= 8} {incr i} {
    mos lv_nmos MO$i cascode d vss vss 4u 40u 1 "output unit"
}
mos lv_nmos MKO out top cascode vss 80u 0.5u 1 "output cascode, eight times MKI"

# DIVIDER COPY
# A replica of the input side with its own cascode. It carries Id plus the standing bias in
# either range, and four pden units beside it return the bias, so the pden diode carries Id. An idle copy unit with its gate at 0 V still carries 0.2 nA at tt, 8% of the
# copy between three of them, so the high-range units are cut at the drain as the input units are.
mos hv_nmos SGC d div dcopy vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGCO dcopy div_n vss vss 0.3u 1u 1 "holds the copy off"
mos lv_nmos MCP1 copycascode dcopy vss vss 4u 40u 1 "copy unit"
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MCP$i copyhighdrain$i dhigh vss vss 4u 40u 1 "copy unit, high range"
    mos hv_nmos MCS$i copycascode range copyhighdrain$i vss 1u 0.5u 1 "drain switch"
}
mos lv_nmos MKC copysw top copycascode vss 10u 0.5u 1 "copy cascode, matches MKI"
mos hv_nmos MCS copy div copysw vss 1u 0.5u 1 "copy switch"
for {set i 1} {$i <= 4} {incr i} {
    mos lv_pmos MCR$i copyret pden vdd vdd 2u 8u 1 "pden unit, returns the copy's standing bias"
}
mos lv_pmos MCRS copy div_n copyret vdd 1u 0.5u 1 "copy return switch"
done

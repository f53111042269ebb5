source [file join [file dirname [info script]] schematic.tcl]

cell oravel_in {
    vdd inout vss inout vmid in pin inout out inout copy inout
    pden in pbias in range in mute in add in copy_en in
}

inverter XIM mute mute_n vdd vss
inverter XIA add add_n vdd vss

# MUTE
tgate SP pin x mute_n mute vdd vss
tgate SM pin vmid mute mute_n vdd vss

# DENOMINATOR AND STANDING BIAS
# A pden unit carries Iden/4. Four add Iden at x, and four more add a standing Iden that runs
# through the pin device and the K mirror, so their nodes never fall below 1.1 Iden. The standing
# part comes back as K*Iden from pden units, thirty-two at the low range and eight at the high
# range. They return into the output, not into the output cascode's source: there they would
# leave the cascode at a quarter of the input cascode's density, and its source up to 70 mV
# above the level of d.
for {set i 1} {$i <= 4} {incr i} {
    mos lv_pmos MA$i addsw pden vdd vdd 2u 8u 1 "pden unit, adds Iden"
    mos lv_pmos MS$i x pden vdd vdd 2u 8u 1 "pden unit, standing bias"
}
mos lv_pmos MAS x add_n addsw vdd 1u 0.5u 1 "add switch"
for {set i 1} {$i <= 8} {incr i} {
    mos lv_pmos MR$i out pden vdd vdd 2u 8u 1 "pden unit, returns the standing bias"
}
for {set i 9} {$i <= 32} {incr i} {
    mos lv_pmos MR$i rlow pden vdd vdd 2u 8u 1 "pden unit, returns the standing bias at the low range"
}
mos lv_pmos MRS out range rlow vdd 2u 0.5u 1 "low-range switch, closed while range is low"

# PIN REGULATION
# The pin device runs from 1.1 to 2.9 Iden, so its source pole stays above about 200 krad/s with
# the source's 1 pF. The amplifier is biased at I0/5 and compensated to cross below that.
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
# The input side is one unit at the low range and four at the high range, the output always eight,
# so K is 8 or 2 and the core runs at 8 x 10 nA either way. Thin-oxide units keep d near 0.2 V,
# where thick-oxide ones needed 0.53 V at ss_cold and the high range and left the pin device no
# headroom under vmid. The thin-oxide current rises 14% from 0.15 V to 0.45 V of drain, so every
# unit sits under a cascode. The input side's cascode is a diode stacked on d. Units out of use
# are switched at the gate so that they do not load d, whose pole at the trough of the signal sets much of the THD. The gate switches pass only a DC level
# and are thick-oxide, because thin-oxide ones leaked nA from d at ff_hot.
inverter XIR range range_n vdd vss
inverter XIC copy_en copy_en_n vdd vss
mos lv_nmos MKI top top d vss 10u 0.5u 1 "cascode diode, W/L 20 for a low stack, short for a small gate line"
mos lv_nmos MI1 d d vss vss 2u 20u 1 "input unit, 40 um2, W/L 0.1 keeps d above 0.12 V at ff_hot"
mos hv_nmos SGH d range dhigh vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGHO dhigh range_n vss vss 0.3u 1u 1 "holds the idle units off"
# A thin-oxide unit with its gate at 0 V still carries nA at ff_hot, so the idle input units
# are also cut at the drain.
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MI$i dhighdrain$i dhigh vss vss 2u 20u 1 "input unit, high range"
    mos hv_nmos MIS$i d range dhighdrain$i vss 1u 0.5u 1 "drain switch"
}
for {set i 1} {$i <= 8} {incr i} {
    mos lv_nmos MO$i cascode d vss vss 2u 20u 1 "output unit"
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
# The copy has as many units as the input side, so it carries Id plus the standing bias in
# either range. Four pden units beside it return that bias, so the pden diode carries exactly Id.
mos hv_nmos SGC d copy_en dcopy vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGCO dcopy copy_en_n vss vss 0.3u 1u 1 "holds the copy off"
mos lv_nmos MCP1 copycascode dcopy vss vss 2u 20u 1 "copy unit"
for {set i 2} {$i <= 4} {incr i} {
    mos lv_nmos MCP$i copycascode dhigh vss vss 2u 20u 1 "copy unit, high range"
}
mos lv_nmos MKC copysw top copycascode vss 10u 0.5u 1 "copy cascode, matches MKI"
mos hv_nmos MCS copy copy_en copysw vss 1u 0.5u 1 "copy switch"
for {set i 1} {$i <= 4} {incr i} {
    mos lv_pmos MCR$i copyret pden vdd vdd 2u 8u 1 "pden unit, returns the copy's standing bias"
}
mos lv_pmos MCRS copy copy_en_n copyret vdd 1u 0.5u 1 "copy return switch"
done

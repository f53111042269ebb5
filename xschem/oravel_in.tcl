source [file join [file dirname [info script]] schematic.tcl]

cell oravel_in {
    vdd inout vss inout vmid in pin inout out inout copy inout
    pden in pbias in range in mute in add in copy_en in
    test in chop in trim inout vrst in rst_fg_n in rst_line_n in hold_n in
}

inverter XIM mute mute_n vdd vss
inverter XIA add add_n vdd vss

# MUTE
tgate SP pin x mute_n mute vdd vss
tgate SM pin vmid mute mute_n vdd vss

# DENOMINATOR AND STANDING BIAS
# A pden unit carries Iden/4. Four add Iden at x, and a standing Iden runs through the pin
# device and the K mirror, so their nodes never fall below 1.1 Iden. Two pden units and the
# trim's centre current make up the standing part. It comes back as K*Iden from pden units,
# thirty-two at the low range and eight at the high range. They return into the output, not
# into the output cascode's source: there they would leave the cascode at a quarter of the
# input cascode's density, and its source up to 70 mV above the level of d.
mos lv_pmos MA addsw pden vdd vdd 8u 8u 4 "four pden units, add Iden"
mos lv_pmos MS standing pden vdd vdd 4u 8u 2 "two pden units, standing bias"
mos lv_pmos MAS x add_n addsw vdd 1u 0.5u 1 "add switch"
mos lv_pmos MR out pden vdd vdd 16u 8u 8 "eight pden units, return the standing bias"
mos lv_pmos MRL rlow pden vdd vdd 48u 8u 24 "24 pden units, return the standing bias at the low range"
mos lv_pmos MRS out range rlow vdd 2u 0.5u 1 "low-range switch, closed while range is low"

# PIN REGULATION
# The pin device runs from 1.1 to 2.9 Iden, so its source pole stays above about 200 krad/s with
# the source's 1 pF. The amplifier is biased at I0/5 and compensated to cross below that.
pin_regulation

# TEST CURRENT
# Two more pden units add Iden/2 while test and chop are high, and the two standing units are
# cut while test is high and chop low, so x takes +-Iden/2 with no input. The switches are
# thick-oxide, because an open thin-oxide switch with vdd on one side leaks at ff_hot.
inverter XIT test test_n vdd vss
inverter XICH chop chop_n vdd vss
mos lv_pmos MTP testadd pden vdd vdd 4u 8u 2 "two pden units, test current"
mos hv_pmos STP1 testadd test_n testmid vdd 1u 0.5u 1 "test switch, on while test is high"
mos hv_pmos STP2 testmid chop_n x vdd 1u 0.5u 1 "test switch, on while chop is high"
mos hv_pmos STM1 standing test x vdd 1u 0.5u 1 "standing bias on while test is low"
mos hv_pmos STM2 standing chop_n x vdd 1u 0.5u 1 "or while chop is high"

# TRIM
# A thick-oxide nMOS pair compares the held trim gate with vrst and steers a tail of Iden, so
# the trim follows range and divider mode. Side A is mirrored into x: Iden/2 at zero trim, and
# +-Iden/2 at full steer, which is over five sigma of the channel's offset. A thin-oxide gate
# leaks pA into the hold at ff_hot, and a pMOS pair would need its tail above vdd at vrst, so
# the pair is nMOS and thick-oxide and its drains sit on a pMOS mirror. W/L 20 keeps the pair
# in weak inversion: gm of side A is Iden/(4 n UT), about 70 nS at the low range.
mos lv_pmos MTD trimbias pden vdd vdd 2u 8u 1 "pden unit, Iden/4 into the tail diode"
# At ff_hot these units carry 3 to 5 nA against 1.2 nA of their own off current, so the tail
# runs 1.44 to 1.59 times Iden there, by a different amount at each denominator. Thick-oxide
# units stopped the function bench at ff_hot with "timestep too small" after power-down, and
# 1u/40u units left a settling tail of 4.4 mV on vout from 5 to 20 ms after ready at ss, 70 C
# (drift 2.16% FS), so the units stay at 1u/10u.
mos lv_nmos MTND trimbias trimbias vss vss 1u 10u 1 "tail diode"
mos lv_nmos MTT trimtail trimbias vss vss 4u 10u 4 "four tail units give Iden"
mos hv_nmos MTA trimmirror trim trimtail vss 20u 1u 1 "trim side, weak inversion"
mos hv_nmos MTB vdd vrst trimtail vss 20u 1u 1 "reference side at vrst"
mos lv_pmos MTM trimmirror trimmirror vdd vdd 2u 8u 1 "mirror diode, long for ff_hot"
mos lv_pmos MTO x trimmirror vdd vdd 2u 8u 1 "mirror output into x"

# TRIM HOLD
# The hold sits between the trim gate and vrst, so vrst moves the pair's two gates together.
# It is 10.6 pF typical and 9.5 pF at the cap corner, so 1.5 fA of leak moves the trim by
# under 0.02% FS in 100 ms. The gate is zeroed at every FG reset through a pair as the core's
# gates are, whose midpoint is held at vrst once open.
mim CT trim vrst 84u 84u "10.6 pF hold, at least 9.4 pF at every corner"
mos hv_pmos SGT trim rst_fg_n trimmid trimmid 0.6u 1u 1 "gate side, as the core's reset pair"
mos hv_pmos SLT trimmid rst_line_n vrst vrst 0.6u 0.5u 1 "line side"
mos hv_pmos SHT trimmid hold_n vrst vrst 0.3u 1u 1 "holds the midpoint at vrst"

# K MIRROR
# The input side is one unit at the low range and four at the high range, the output always eight,
# so K is 8 or 2 and the core runs at 8 x 10 nA either way. Thin-oxide units keep d near 0.2 V,
# where thick-oxide ones needed 0.53 V at ss_cold and the high range and left the pin device no
# headroom under vmid. The thin-oxide current rises 14% from 0.15 V to 0.45 V of drain, so every
# unit sits under a cascode. The input side's cascode is a diode stacked on d. Units out of use
# do not load d, whose pole at the trough of the signal sets much of the THD.
inverter XIR range range_n vdd vss
inverter XIC copy_en copy_en_n vdd vss
k_mirror 2u 20u "input unit, 40 um2, W/L 0.1 keeps d above 0.12 V at ff_hot"

# DIVIDER COPY
# The copy has as many units as the input side, so it carries Id plus the standing bias in
# either range. Four pden units beside it return that bias, so the pden diode carries exactly Id.
mos hv_nmos SGC d copy_en dcopy vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGCO dcopy copy_en_n vss vss 0.3u 1u 1 "holds the copy off"
mos lv_nmos MCP1 copycascode dcopy vss vss 2u 20u 1 "copy unit"
mos lv_nmos MCPH copycascode dhigh vss vss 6u 20u 3 "three copy units, high range"
mos lv_nmos MKC copysw top copycascode vss 10u 0.5u 1 "copy cascode, matches MKI"
mos hv_nmos MCS copy copy_en copysw vss 1u 0.5u 1 "copy switch"
mos lv_pmos MCR copyret pden vdd vdd 8u 8u 4 "four pden units, return the copy's standing bias"
mos hv_pmos MCRS copy copy_en_n copyret vdd 1u 0.5u 1 "copy return switch, thick oxide, 161 pA off at ff_hot as thin"
# WIRE LOADS
mim CWX x vss 2u 2u "wire load, estimated"
mim CWP pin vss 3u 3u "wire load, estimated, pad line"
mim CWD d vss 4u 4u "wire load, estimated, K mirror gate line"
mim CWO out vss 5u 5u "wire load, estimated, line to the core"
mim CWT trim vss 3u 3u "wire load, estimated, line from the servo"
mim CWG gate vss 2u 2u "wire load, estimated"
done

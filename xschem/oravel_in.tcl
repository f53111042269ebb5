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
# device and the K mirror, so their nodes never fall below 1.1 Iden. The standing part is four
# pden units, two of them switched for the test current. It comes back as K*Iden from pden
# units, thirty-two at the low range and eight at the high range. They return into the output,
# not into the output cascode's source: there they would leave the cascode at a quarter of the
# input cascode's density, and its source up to 70 mV above the level of d.
mos lv_pmos MA addsw pden vdd vdd 8u 8u 4 "four pden units, add Iden"
mos lv_pmos MS standing pden vdd vdd 4u 8u 2 "two pden units, standing bias"
mos lv_pmos MSF x pden vdd vdd 4u 8u 2 "two pden units, standing bias, never switched"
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
# A thick-oxide nMOS pair compares the held trim gate with vrst and steers a tail scaled from
# pden, so the trim follows range and divider mode. Side A is mirrored into x and side B is
# mirrored twice to sink from x, so the trim puts nothing into x at zero trim whatever the tail
# carries. The tail follows vrst and so vdd, and the earlier trim, whose side A alone fed x
# Iden/2 at zero trim, moved each channel's offset after a supply step.
# The pair is nMOS because a pMOS pair would need its tail above vdd at vrst. It is
# thick-oxide because a thin-oxide gate leaks pA into the hold at ff_hot, and the tail and
# mirrors are thick-oxide because thin-oxide tail units carried only 3 to 5 times their own
# off current there. Both pair drains sit on diodes: at ff_hot the tail node rises with vrst
# to 0.63 V, which left a drain at x (vmid) no headroom.
# The tail is 9/16 of Iden, so the steer still reaches +-50% of Ib at ss_cold and the high
# range, where the tail node is down to 86 mV. A wider pair would lift that node, but its gate
# is the trim gate's largest capacitance to vss, which divides a supply step against the hold.
# At W/L 240 a step from 1.08 to 1.32 V moved each trim's output by 0.12 nA at ss_cold.
mos lv_pmos MTD trimbias pden vdd vdd 1u 8u 1 "half a pden unit, Iden/8 into the tail diode"
mos hv_nmos MTND trimbias trimbias vss vss 2u 4u 2 "tail diode, two units"
mos hv_nmos MTT trimtail trimbias vss vss 9u 4u 9 "nine tail units, 9/16 of Iden"
mos hv_nmos MTA trimmirror trim trimtail vss 54u 0.45u 6 "trim side, W/L 120, 24 um2 gate"
mos hv_nmos MTB refmirror vrst trimtail vss 54u 0.45u 6 "reference side at vrst"
mos hv_pmos MTM trimmirror trimmirror vdd vdd 4u 4u 4 "side A diode, four units"
mos hv_pmos MTO x trimmirror vdd vdd 4u 4u 4 "side A into x, four units"
mos hv_pmos MTN refmirror refmirror vdd vdd 4u 4u 4 "side B diode, four units"
mos hv_pmos MTNO trimsink refmirror vdd vdd 1u 4u 1 "side B at a quarter, to save supply current"
mos hv_nmos MTK trimsink trimsink vss vss 1u 4u 1 "sink diode, one unit"
mos hv_nmos MTKO x trimsink vss vss 4u 4u 4 "side B out of x, four units"

# TRIM HOLD
# The hold sits between the trim gate and vrst, so vrst moves the pair's two gates together.
# It is 10.6 pF typical and 9.5 pF at the cap corner, so 1.5 fA of leak moves the trim by
# under 0.02% FS in 100 ms. The gate is zeroed at every FG reset through a pair as the core's
# gates are, whose midpoint is held at vrst once open. At the core's width the pair has 44 Mohm
# at ss_cold, which left 12% of the old trim after the 0.98 ms reset, so it is four times as
# wide: 14 Mohm and 0.15 ms there, and 6.4 fA of leak at ff_hot, 70 C with 20 mV of trim on the
# hold.
mim CT trim vrst 84u 84u "10.6 pF hold, at least 9.4 pF at every corner"
mos hv_pmos SGT trim rst_fg_n trimmid trimmid 2.4u 1u 1 "gate side, four times the core's"
mos hv_pmos SLT trimmid rst_line_n vrst vrst 2.4u 0.5u 1 "line side, as SGT"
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
k_mirror 1.6u 25u "input unit, 40 um2, W/L 0.064 keeps d above 4 UT at ff_hot"

# DIVIDER COPY
# The copy has as many units as the input side, so it carries Id plus the standing bias in
# either range. Four pden units beside it return that bias, so the pden diode carries exactly Id.
mos hv_nmos SGC d copy_en dcopy vss 0.3u 1u 1 "gate switch"
mos hv_nmos SGCO dcopy copy_en_n vss vss 0.3u 1u 1 "holds the copy off"
mos lv_nmos MCP1 copycascode dcopy vss vss 1.6u 25u 1 "copy unit"
mos lv_nmos MCPH copycascode dhigh vss vss 4.8u 25u 3 "three copy units, high range"
mos lv_nmos MKC copysw top copycascode vss 10u 0.5u 1 "copy cascode, matches MKI"
mos hv_nmos MCS copy copy_en copysw vss 1u 0.5u 1 "copy switch"
mos lv_pmos MCR copyret pden vdd vdd 8u 8u 4 "four pden units, return the copy's standing bias"
mos hv_pmos MCRS copy copy_en_n copyret vdd 1u 0.5u 1 "copy return switch, thick oxide, 161 pA off at ff_hot as thin"

# WIRE LOADS
mim CWX x vss 2u 2u "wire load, estimated"
mim CWP pin vss 3u 3u "wire load, estimated, pad line"
mim CWD d vss 4u 4u "wire load, estimated, K mirror gate line"
mim CWO out vss 5u 5u "wire load, estimated, line to the core"
# The trim line runs between vrst guards, because its capacitance to vss would divide a supply
# step against the hold, vrst following vdd.
mim CWT trim vrst 3u 3u "wire load, estimated, line from the servo between vrst guards"
mim CWG gate vss 2u 2u "wire load, estimated"
done

source [file join [file dirname [info script]] schematic.tcl]

cell oravel_sub {vdd inout vss inout vmid in pbias in nodeb inout nodea inout}

# NODE B REGULATION
# Node B is the source of a common-gate pMOS, so it is a low-impedance node and the loop has one
# dominant pole at the amplifier output. Thin-oxide nMOS loads of 2u/4u leak 4 nA each at ff_hot
# against the 10 nA they carry, which moved node B by 19 mV there, so the loads are long.
mos lv_pmos MT tail pbias vdd vdd 2u 10u 2 "tail, two I0 units"
mos lv_pmos MPA amid vmid tail vdd 4u 4u 1 "input pair, weak inversion"
mos lv_pmos MPB gate nodeb tail vdd 4u 4u 1 "input pair, weak inversion"
mos lv_nmos MLA amid amid vss vss 1u 20u 1 "mirror load, 0.7 nA off current at ff_hot"
mos lv_nmos MLB gate amid vss vss 1u 20u 1 "mirror load, matches MLA"
mim CC gate vss 14u 14u "0.29 pF, crossover near 150 kHz, under the node B pole at 60 nA"

# SELF-CASCODE MIRROR
# Each side is a composite device: a long bottom unit in triode under a top unit of twenty times
# its W/L, both on one gate, so the input needs only one gate voltage under node B. A cascode
# on its own bias line would need its source above the bottom unit's saturation and below top,
# which does not fit at ff_hot and 80 nA, and its bias branch would add power.
mos lv_pmos MCB top gate nodeb nodeb 16u 1u 1 "common gate, own well, V_SG 0.4 V at 450 nA at ss_cold"
mos lv_nmos MKI top top diode vss 16u 8u 1 "top unit, W/L 20 times the bottom, long against DIBL"
mos lv_nmos MIN diode top vss vss 4u 40u 1 "bottom unit, 160 um2, top at 0.37 V at 450 nA at ss_cold"
mos lv_nmos MOUT copy top vss vss 4u 40u 1 "bottom unit, sinks I_B from node A"
mos lv_nmos MKO drain top copy vss 16u 8u 1 "top unit, matches MKI"

# OUTPUT CASCODE
# The top units' drains differ by node A against top, up to 0.5 V, and their DIBL turned that
# into a copy error of 1% of I_B that changed with the current. A cascode whose gate is vmid
# holds the output top unit's drain near top at tt and ss_cold at no extra current.
mos lv_nmos MKC nodea vmid drain vss 16u 8u 1 "cascode, W/L 2 puts drain near top at tt"

# WIRE LOADS
# Node B runs from the core's two output devices; node A is loaded in the TIA.
wire_load nodeb 15 "wire load, estimated, line from the core"
foreach net {tail amid gate top diode copy drain} {
    wire_load $net 3
}
done

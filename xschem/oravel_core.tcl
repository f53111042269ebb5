source [file join [file dirname [info script]] schematic.tcl]

cell oravel_core {
    vdd inout vss inout vb in vclamp in vrst in vnull in
    n2 inout n4 inout n6 inout nodea inout nodeb inout
    clamp in rst_fg_n in rst_line_n in hold_n in
}

# TRANSLINEAR LOOP
# Every floating-gate device is 120u/0.75u in 8 fingers of 15u. W/L 160 keeps gm/Id within 0.5%
# of weak inversion at M5's 3.61x peak (289 nA), and the gate is half that of W/L 320 at the
# same length, which raises the input weight. L 0.75u keeps DIBL between a diode and its copy
# small.
mos hv_pmos M2 n2 fg2 vdd vdd 120u 0.75u 8 "bias diode, K*Ib"
mos hv_pmos M1 nodeb fg2 vdd vdd 120u 0.75u 8 "copy of M2 on its gate"
mos hv_pmos M4 n4 fg4 vdd vdd 120u 0.75u 8 "input 1 diode, K*(Iin1+Ib)"
mos hv_pmos M3 nodea fg4 vdd vdd 120u 0.75u 8 "copy of M4 on its gate"
mos hv_pmos M6 n6 fg6 vdd vdd 120u 0.75u 8 "input 2 diode, K*(Iin2+Ib)"
mos hv_pmos M7 nodea fg6 vdd vdd 120u 0.75u 8 "copy of M6 on its gate"
mos hv_pmos M5 nodeb fg5 vdd vdd 120u 0.75u 8 "output, M4*M6/M2"
mos hv_pmos M5D vdd fg5 vdd vdd 120u 0.75u 8 "dummy, gives fg5 the load of a shared gate"

# INPUT CAPACITORS
# Every input capacitor is four 7.6u units (351 fF) of the layout's common-centroid array,
# repeated here so that LVS compares unit with unit. A diode input is Cin - C_GD (three units and
# a part-unit), so the diode's own gate-drain capacitance completes its weight. C_GD is 10.2 fF,
# read from the extracted core: 6.2 fF of overlap in the kit's model of the 120u/0.75u device as
# extracted (pre_layout=0, at 80 nA), and 4.0 fF of wiring between its drain straps and its gate.
# A small-step weight run on the extracted core set the last 1 fF: the part-unit is 78.7 fF, and
# the unit to vdd (7.5 fF) gives each diode gate the C_T of fg5, whose slots carry one cell's
# wiring less. The schematic's devices keep the kit's pre-layout overlap, so only the extracted
# core balances its diode inputs, and the whole-circuit rows simulate the extracted core.
foreach {name gate input} {C2B fg2 vb C4A fg4 n2 C6B fg6 vb C5A fg5 n4 C5B fg5 n6} {
    for {set unit 1} {$unit <= 4} {incr unit} { mim $name$unit $gate $input 7.6u 7.6u }
}
foreach {name gate input} {C2 fg2 n2 C4 fg4 n4 C6 fg6 n6} {
    for {set unit 1} {$unit <= 3} {incr unit} { mim ${name}D$unit $gate $input 7.6u 7.6u }
    mim ${name}DP $gate $input 7.19u 7.19u "part-unit, 78.7 fF: Cin - C_GD with the three units"
    mim ${name}G $gate vdd 2.18u 2.18u "7.5 fF, sets C_T equal to fg5's"
}

# RESET PAIRS
# pMOS switches, closed at 0 V and open at vdd, where they sit 0.45 V beyond off. No well is
# at vdd: the body effect then left the gate side at pS at ss_cold, and a reset took 50 ms. With
# vrst at the 120u device's density (0.544 V at ss_cold) a pair is 75 Mohm there, so M5's reset
# line has a pole near 1.8 kHz with fg5's C_T of 1.17 pF, where the servo's integrator places
# its zero. The four pairs stay alike, because a wider M5 pair alone would inject unequally.
# The gate side's well is tied to the floating gate, not to the midpoint. At the trough of the
# signal fg5 rises up to 0.38 V above its held midpoint (0.22 V settled at ff_hot), and with the
# well on the midpoint that forward-biased the switch's source junction and lowered its
# threshold: 2.2 pA at 0.22 V, 70 C, and fg5 lost 7 mV of charge in one full-scale step.
foreach {gate line} {fg2 vrst fg4 vrst fg6 vrst fg5 vnull} {
    set tag [string range $gate 2 end]
    mos hv_pmos SG$tag $gate rst_fg_n mid$tag $gate 0.6u 1u 1 "gate side, narrow for a low leak, well on the gate"
    mos hv_pmos SL$tag mid$tag rst_line_n $line $line 0.6u 0.5u 1 "line side"
    mos hv_pmos SH$tag mid$tag hold_n $line $line 0.3u 1u 1 "holds the midpoint at the line"
}

# DIODE CLAMPS
# Long and narrow, because a 1u/0.5u clamp leaks nA into a diode node at ff_hot, where the
# trough of the signal is 11 nA. A thick-oxide clamp does not conduct at ss_cold.
foreach node {n2 n4 n6} {
    mos lv_nmos SC$node $node clamp vclamp vss 0.5u 4u 1 "about 100 kohm closed, low leak open"
}
done

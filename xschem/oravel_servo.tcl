source [file join [file dirname [info script]] schematic.tcl]

cell oravel_servo {
    vdd inout vss inout nulling in vmid in vout in vrst in nbias in vnull out
    hold_n in chop in blank in drive_y in tie_y in drive_x in tie_x in trim_y out trim_x out
}

inverter XI nulling nulling_n vdd vss
inverter XIC chop chop_n vdd vss
inverter XIB blank blank_n vdd vss
inverter XIDY drive_y drive_y_n vdd vss
inverter XITY tie_y tie_y_n vdd vss
inverter XIDX drive_x drive_x_n vdd vss
inverter XITX tie_x tie_x_n vdd vss

# INPUT BLANKING
# vout takes about 30 us to settle after each flip of the test current, and an integrator that
# saw that transient would land the trim off its null. The sequencer therefore shorts the
# input to vmid for the first cycle after each flip. The offset then integrates with both signs
# of the output swap and cancels.
tgate SIV vout ina blank_n blank vdd vss
tgate SIM vmid ina blank blank_n vdd vss

# INTEGRATOR
# Two I0 units in series give a 5 nA tail, so gm is about 60 nS, and the loop through M5 (gm 1.5 uS)
# and the 4.1 Mohm TIA crosses near 25 krad/s with the hold capacitor at tt, below the TIA's pole
# and below the pole of M5's reset pair, which falls to about 6 kHz at ss_cold.
# The tail switches turn the amplifier off outside the three nulls.
mos lv_nmos MT1 tail nbias tailmid vss 1u 10u 1 "I0 unit, upper half of a 5 nA tail"
mos lv_nmos MT2 tailmid nbias tailsw vss 1u 10u 1 "I0 unit, lower half of a 5 nA tail"
mos lv_nmos MTS tailsw nulling vss vss 0.5u 0.5u 1 "tail switch, M5 null"
mos lv_nmos MTSY tailsw drive_y vss vss 0.5u 0.5u 1 "tail switch, y trim null"
mos lv_nmos MTSX tailsw drive_x vss vss 0.5u 0.5u 1 "tail switch, x trim null"

# The pair's offset is 3.9 mV um * sqrt(2 / 128 um2) = 0.49 mV (1 sigma). The thick-oxide load
# is the vrst replica's device and runs at its density in the trim nulls, so the diode sits at the output's
# level and leaves little systematic offset. The output swap cannot remove that one, since it
# has the same sign in both positions, and a 16u/2u load left 2 mV of it. The load's own
# 1.2 mV is removed by the swap in the trim nulls and counts only at the M5 null.
mos lv_nmos MNA da ina tail vss 8u 16u 1 "input pair, weak inversion"
mos lv_nmos MNB db vmid tail vss 8u 16u 1 "input pair, weak inversion"
mos hv_pmos MLA da load vdd vdd 40u 0.75u 4 "mirror load, as the vrst replica"
mos hv_pmos MLB db load vdd vdd 40u 0.75u 4 "mirror load, as the vrst replica"

# OUTPUT SWAP
# While chop is high the mirror's diode and output sides trade places, which inverts the
# integrator, so in a trim null it demodulates the error by the test current's sign. The offset
# of the pair and the load is inverted with it and averages out on the hold. chop is low
# through the M5 null.
tgate SDA load da chop_n chop vdd vss 1u 0.5u
tgate SDB load db chop chop_n vdd vss 1u 0.5u
tgate SOB drive db chop_n chop vdd vss 1u 0.5u
tgate SOA drive da chop chop_n vdd vss 1u 0.5u

# TRIM NULL BOOST
# Three more tail pairs raise the tail fourfold in the trim nulls, which puts the load at the
# vrst replica's density. The trim loop's gain is gm * gm_trim * Rf/2 over the 10.6 pF hold,
# about 0.85 gm / C, and the blanking halves its average, so the null settles within a few
# chop periods. An eightfold tail without blanking crossed at 41 krad/s and rang at the chop
# rate. A twofold one left the load off the output's level and 1.5 mV of error at the null.
# The origin offset of vout is integrated with alternating sign and leaves a sawtooth on the
# hold of about 0.8 times that offset.
for {set i 1} {$i <= 3} {incr i} {
    mos lv_nmos MB${i}A tail nbias boostmid$i vss 1u 10u 1 "I0 unit, boost"
    mos lv_nmos MB${i}B boostmid$i nbias boostsw vss 1u 10u 1 "I0 unit, boost"
}
mos lv_nmos MBSY boostsw drive_y vss vss 0.5u 0.5u 1 "boost switch, y trim null"
mos lv_nmos MBSX boostsw drive_x vss vss 0.5u 0.5u 1 "boost switch, x trim null"

# M5 LINE
# The hold capacitor sits between vnull and vrst, so vnull starts at vrst and only the
# correction is integrated. The output switch is a series pair whose midpoint is tied to vrst
# once hold has closed, a cycle after the pair opens, so the switch beside the capacitor sees
# only the held correction and stays dark while the disabled amplifier output rises to vdd.
# Both wells sit on the switch's own side.
mos lv_pmos MS drive nulling_n switchmid vdd 0.5u 0.5u 1 "output switch, amplifier side"
mos hv_pmos MSH switchmid nulling_n vnull switchmid 0.3u 2u 1 "output switch, hold side, long for low leak"
mos hv_pmos MST switchmid hold_n vrst vrst 0.3u 1u 1 "ties the midpoint to vrst while frozen"
mim CH vnull vrst 100u 100u "15 pF hold, crossover under 2 kHz at ss_cold"

# TRIM LINES
# The same series pair on each trim line, its midpoint tied to vrst by its own line a cycle
# after the drive opens. The holds are the receivers' own capacitors.
foreach {tag line} {Y trim_y X trim_x} {
    set lower [string tolower $tag]
    mos lv_pmos MS$tag drive drive_${lower}_n mid$lower vdd 0.5u 0.5u 1 "output switch, amplifier side"
    mos hv_pmos MSH$tag mid$lower drive_${lower}_n $line mid$lower 0.6u 1u 1 "output switch, hold side"
    mos hv_pmos MST$tag mid$lower tie_${lower}_n vrst vrst 0.3u 1u 1 "ties the midpoint to vrst while frozen"
}

# WIRE LOADS
mim CWD drive vss 2u 2u "wire load, estimated"
mim CWI ina vss 2u 2u "wire load, estimated"
mim CWA da vss 2u 2u "wire load, estimated"
mim CWB db vss 2u 2u "wire load, estimated"
mim CWN vnull vss 3u 3u "wire load, estimated, line to the core"
mim CWY trim_y vss 4u 4u "wire load, estimated, line to the y receiver"
mim CWX trim_x vss 4u 4u "wire load, estimated, line to the x receiver"
done

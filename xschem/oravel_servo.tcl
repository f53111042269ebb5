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
# Two I0 units in series give a 5 nA tail, so gm is about 60 nS, in all three nulls. A fourfold
# tail in the trim nulls settled a trim within each integrating cycle, so the trim followed the
# origin offset's sign and froze at the last one: about 0.9 mV on each trim gate and a term of
# about -1% FS linear in each input.
# The tail switches turn the amplifier off outside the three nulls.
mos lv_nmos MT1 tail nbias tailmid vss 1u 10u 1 "I0 unit, upper half of a 5 nA tail"
mos lv_nmos MT2 tailmid nbias tailsw vss 1u 10u 1 "I0 unit, lower half of a 5 nA tail"
mos lv_nmos MTS tailsw nulling vss vss 0.5u 0.5u 1 "tail switch, M5 null"
mos lv_nmos MTSY tailsw drive_y vss vss 0.5u 0.5u 1 "tail switch, y trim null"
mos lv_nmos MTSX tailsw drive_x vss vss 0.5u 0.5u 1 "tail switch, x trim null"

# The pair's offset is 3.9 mV um * sqrt(2 / 128 um2) = 0.49 mV (1 sigma). Each load is sixteen
# 4.1u/0.75u units, four in series by four in parallel, at the vrst replica's length and near
# its density (15u/0.75u at I0), so its diode sits at the held lines' level in all three nulls.
# The swap cannot remove an offset that comes from a level difference, since it has the same
# sign in both positions: a load 14 mV off gave about -0.9% FS linear in each input. The tail
# runs 7 to 14% above I0/2 against the replica's current, more when hot, so the units are 9%
# wider than the density alone gives, and the diode sits within 1.3 mV of vrst from 0 to 70 C.
# At 49 um2 a side, against 30 um2 before, the loads add less offset than they did.
mos lv_nmos MNA da ina tail vss 8u 16u 1 "input pair, weak inversion"
mos lv_nmos MNB db vmid tail vss 8u 16u 1 "input pair, weak inversion"
foreach {side drain} {A da B db} {
    set source vdd
    for {set level 1} {$level <= 4} {incr level} {
        set node [expr {$level == 4 ? $drain : "load_$side$level"}]
        mos hv_pmos ML$side$level $node load $source vdd 16.4u 0.75u 4 "mirror load, four parallel units"
        set source $node
    }
}

# OUTPUT SWAP
# While chop is high the mirror's diode and output sides trade places, which inverts the
# integrator, so in a trim null it demodulates the error by the test current's sign. The offset
# of the pair and the load is inverted with it and averages out on the hold. chop is low
# through the M5 null.
tgate SDA load da chop_n chop vdd vss 1u 0.5u
tgate SDB load db chop chop_n vdd vss 1u 0.5u
tgate SOB drive db chop_n chop vdd vss 1u 0.5u
tgate SOA drive da chop chop_n vdd vss 1u 0.5u

# M5 LINE
# The hold sits between vnull and vrst through the zero string, so vnull starts at vrst and
# only the correction is integrated. The output switch is a series pair whose midpoint is tied
# to vrst once hold has closed, a cycle after the pair opens, so the switch beside the capacitor
# sees only the held correction and stays dark while the disabled amplifier output rises to vdd.
# Both wells sit on the switch's own side.
mos lv_pmos MS drive nulling_n switchmid vdd 0.5u 0.5u 1 "output switch, amplifier side"
mos hv_pmos MSH switchmid nulling_n vnull switchmid 0.3u 2u 1 "output switch, hold side, long for low leak"
mos hv_pmos MST switchmid hold_n vrst vrst 0.3u 1u 1 "ties the midpoint to vrst while frozen"
mim CH1 vnull hold_zero 100u 100u "half of the 30 pF hold"
mim CH2 vnull hold_zero 100u 100u "half of the 30 pF hold"

# HOLD ZERO
# The string in series with the hold places a zero at the pole of M5's reset pair. The pair is
# pMOS in weak inversion with V_SG at vrst, so at ss_cold it is near 77 Mohm at vrst 0.544 V and
# its pole with C_T = 1.06 pF near 2 kHz. Four segments are 2.1 Mohm typical and about 2.8 Mohm
# at ss_cold (res wcs, 0 C), a zero at 1.9 kHz there with the 30 pF hold. The hold is 30 pF so
# that the loop, an integrator once the zero meets the pole, crosses near 2.9 kHz at ss_cold. A
# 15 pF hold with 4.2 Mohm crossed at 5.4 kHz, where the TIA's R*Cf pole and the core's poles
# left 55 deg. Above the pole (tt, ff_hot) the zero only adds lead. The string carries no
# current once frozen, so it adds no drift.
for {set i 1} {$i <= 4} {incr i} {
    set plus [expr {$i == 1 ? "hold_zero" : "zero[expr {$i - 1}]"}]
    set minus [expr {$i == 4 ? "vrst" : "zero$i"}]
    rhigh RZ$i $plus $minus vss 0.5u 160u "520 kohm of the 2.1 Mohm zero resistor"
}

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

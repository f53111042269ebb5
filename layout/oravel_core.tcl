set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
load oravel_core -force
snap internal
drc off

# DRAWING
proc grid {value} { return [format %.3f [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# metal layer of each routing level, and the via that lands on it from below
array set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
array set cut {2 via1 3 via2 4 via3 5 via4}

proc hwire {level y x1 x2 {width 0.4}} {
    rect $::metal($level) [expr {min($x1, $x2) - $width / 2}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2) + $width / 2}] [expr {$y + $width / 2}]
}

proc vwire {level x y1 y2 {width 0.4}} {
    rect $::metal($level) [expr {$x - $width / 2}] [expr {min($y1, $y2) - $width / 2}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2) + $width / 2}]
}

# vias from level "from" up to level "to", stacked at one point
proc via {x y from to} {
    for {set level [expr {$from + 1}]} {$level <= $to} {incr level} {
        rect $::metal([expr {$level - 1}]) [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $::metal($level) [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $::cut($level) [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

proc pin {name level x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $::metal($level)
    port make
}

# one-finger device; diffusion corner at x y, returns the contact and gate pad centres
proc device {kind x y w l} {
    lassign [dict get {hvp {hvpdiff hvpdc} lvn {ndiff ndc}} $kind] diffusion contact
    set right [expr {$x + 0.76 + $l}]
    rect $diffusion $x $y $right [expr {$y + $w}]
    rect poly [expr {$x + 0.38}] [expr {$y - 0.18}] [expr {$x + 0.38 + $l}] [expr {$y + $w + 0.48}]
    foreach edge [list $x [expr {$right - 0.38}]] {
        rect $contact [expr {$edge + 0.11}] [expr {$y + 0.07}] [expr {$edge + 0.27}] [expr {$y + $w - 0.07}]
        rect metal1 [expr {$edge + 0.06}] [expr {$y + 0.02}] [expr {$edge + 0.32}] [expr {$y + $w - 0.02}]
    }
    set gate [expr {$x + 0.38 + $l / 2}]
    rect pc [expr {$gate - 0.08}] [expr {$y + $w + 0.25}] [expr {$gate + 0.08}] [expr {$y + $w + 0.41}]
    rect metal1 [expr {$gate - 0.13}] [expr {$y + $w + 0.2}] [expr {$gate + 0.13}] [expr {$y + $w + 0.86}]
    return [list [expr {$x + 0.19}] [expr {$right - 0.19}] $gate [expr {$y + $w + 0.68}]]
}

# TRUNKS
# One vertical Metal3 line a net, right of the devices; rows, switches and the array land on them.
# Each floating-gate line runs between the lines of its own two inputs (vb and vdd are one node
# at the top level), so its coupling adds alike to both inputs and no shield is needed.
set trunk_nets {nodea nodeb vclamp clamp vb fg2 n2 fg4 n4 fg5 n6 fg6 vdd}
set trunk_left 25.0
set trunk_bottom -10.5
set trunk_top 91.0
set position 0
foreach net $trunk_nets {
    set trunk($net) [expr {$trunk_left + 0.8 * $position}]
    incr position
    vwire 3 $trunk($net) $trunk_bottom $trunk_top
}

# FLOATING-GATE ROWS
# Each row is one diffusion: a dummy finger at each end, then 16 fingers sharing one gate.
# Sources and dummies go down to the row's vdd bus, drains up to two Metal2 buses, in the
# order ABBA so that both devices of a row share a centroid.
set width 15.0
set length 0.75
set region 0.38
set pitch [expr {$length + $region}]
set fingers 18
set row_length [expr {($fingers + 1) * $region + $fingers * $length}]
set rows {
    fg2 n2 nodeb
    fg4 n4 nodea
    fg5 nodeb vdd
    fg6 n6 nodea
}
set row_base 3.0
set row_pitch 21.0

set index 0
foreach {gate drain_a drain_b} $rows {
    set y0 [expr {$row_base + $row_pitch * $index}]
    incr index
    set bus_y(a) [expr {$y0 + 16.5}]
    set bus_y(b) [expr {$y0 + 17.3}]
    set gate_y [expr {$y0 + 15.55}]
    set vdd_y [expr {$y0 - 1.2}]

    rect hvpdiff 0 $y0 $row_length [expr {$y0 + $width}]

    # fingers
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$region + $finger * $pitch}]
        if {$finger == 0 || $finger == $fingers - 1} {
            rect poly $left [expr {$y0 - 0.75}] [expr {$left + $length}] [expr {$y0 + $width + 0.18}]
            set centre [expr {$left + $length / 2}]
            rect pc [expr {$centre - 0.08}] [expr {$y0 - 0.6}] [expr {$centre + 0.08}] [expr {$y0 - 0.44}]
        } else {
            rect poly $left [expr {$y0 - 0.18}] [expr {$left + $length}] [expr {$gate_y + 0.15}]
        }
    }
    set bar_left [expr {$region + $pitch}]
    set bar_right [expr {$row_length + 1.2}]
    rect poly $bar_left [expr {$gate_y - 0.15}] $bar_right [expr {$gate_y + 0.15}]
    rect pc [expr {$bar_right - 0.3}] [expr {$gate_y - 0.08}] [expr {$bar_right - 0.14}] [expr {$gate_y + 0.08}]
    rect metal1 [expr {$bar_right - 0.35}] [expr {$gate_y - 0.13}] [expr {$bar_right + 0.7}] [expr {$gate_y + 0.13}]
    via [expr {$bar_right + 0.5}] $gate_y 1 2
    hwire 2 $gate_y [expr {$bar_right + 0.5}] $trunk($gate)
    via $trunk($gate) $gate_y 2 3

    # source and drain straps
    set drain 0
    for {set number 0} {$number <= $fingers} {incr number} {
        set x [expr {$number * $pitch + $region / 2}]
        rect hvpdc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $width - 0.07}]
        set net vdd
        if {$number % 2 == 0 && $number > 0 && $number < $fingers} {
            set side [lindex {a b b a} [expr {$drain % 4}]]
            set net [expr {$side eq "a" ? $drain_a : $drain_b}]
            incr drain
        }
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 0.13}] [expr {$vdd_y}] [expr {$x + 0.13}] [expr {$y0 + $width - 0.02}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.02}] [expr {$x + 0.13}] [expr {$bus_y($side) + 0.18}]
            via $x $bus_y($side) 1 2
        }
    }
    foreach side {a b} net [list $drain_a $drain_b] {
        if {$net eq "vdd"} continue
        hwire 2 $bus_y($side) [expr {$region / 2}] $trunk($net)
        via $trunk($net) $bus_y($side) 2 3
    }

    # vdd bus over the well tie
    rect metal1 -0.4 [expr {$y0 - 2.1}] [expr {$trunk(vdd) + 0.18}] [expr {$y0 - 0.4}]
    rect hvnsd 0 [expr {$y0 - 1.9}] $row_length [expr {$y0 - 1.3}]
    rect hvnsc 0.07 [expr {$y0 - 1.68}] [expr {$row_length - 0.07}] [expr {$y0 - 1.52}]
    via $trunk(vdd) [expr {$y0 - 1.7}] 1 3
}
rect nwell -0.7 [expr {$row_base - 2.6}] [expr {$row_length + 0.7}] \
    [expr {$row_base + $row_pitch * 3 + $width + 0.7}]

# CAPACITOR ARRAY
# Five rows of seven slots, the input capacitors in unit cells of 7.6 um, each placed as two
# pairs mirrored through the array's centre. A diode input is three units and one part-unit
# (P), which with the diode's own C_GD add up to one input capacitor. The cell to vdd (G) gives a
# diode gate the C_T of fg5, whose slots carry one cell's wiring less.
set unit 7.6
set part 7.19
set overlap 2.18
set caps {
    fg2 vb input    fg4 n2 input    fg6 vb input    fg5 n4 input
    fg5 n6 input    fg2 n2 diode    fg4 n4 diode    fg6 n6 diode
}
set slots {}
for {set number 0} {$number < 35} {incr number} { lappend slots {} }
for {set pair 0} {$pair < 16} {incr pair} {
    lassign [lrange $caps [expr {3 * ($pair % 8)}] [expr {3 * ($pair % 8) + 2}]] top bottom kind
    set size [expr {($kind eq "diode" && $pair >= 8) ? $part : $unit}]
    lset slots $pair [list $top $bottom $size]
    lset slots [expr {34 - $pair}] [list $top $bottom $unit]
}
lset slots 16 [list fg2 vdd $overlap]
lset slots 17 [list fg6 vdd $overlap]
lset slots 18 [list fg4 vdd $overlap]

# The channel between two columns holds the tracks in the trunks' order, and every track and bus
# runs the full height and width, so that each gate's two neighbours couple to it alike.
set array_nets {vb fg2 n2 fg4 n4 fg5 n6 fg6 vdd}
set channel [expr {0.8 * [llength $array_nets]}]
set array_left [expr {$trunk(vdd) + 1.4}]
set slot_width [expr {10.8 + $channel}]
set slot_height 12.0
set bus_base 60.4

for {set number 0} {$number < 35} {incr number} {
    lassign [lindex $slots $number] top bottom size
    set column [expr {$number % 7}]
    set line [expr {$number / 7}]
    set sx [expr {$array_left + $channel + $column * $slot_width}]
    set sy [expr {$line * $slot_height}]
    set cx [expr {$sx + 6.0}]
    set cy [expr {$sy + 4.4}]
    set half [expr {$size / 2}]

    # plates
    rect metal5 [expr {$sx + 1.6}] $sy [expr {$sx + 10.4}] [expr {$sy + 8.8}]
    rect metal5 $sx [expr {$sy + 3.5}] [expr {$sx + 1.6}] [expr {$sy + 5.3}]
    rect mimcap [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    rect mimcc [expr {$cx - $half + 0.2}] [expr {$cy - $half + 0.2}] [expr {$cx + $half - 0.2}] [expr {$cy + $half - 0.2}]
    rect metal6 [expr {$cx - 0.9}] [expr {$cy}] [expr {$cx + 0.9}] [expr {$sy + 10.95}]
    rect metal5 [expr {$cx - 0.6}] [expr {$sy + 9.5}] [expr {$cx + 1.7}] [expr {$sy + 10.7}]
    rect via5 [expr {$cx - 0.5}] [expr {$sy + 9.6}] [expr {$cx + 0.5}] [expr {$sy + 10.6}]

    # to the channel on the left
    set track_bottom [expr {$sx - $channel + 0.4 + 0.8 * [lsearch $array_nets $bottom]}]
    set track_top [expr {$sx - $channel + 0.4 + 0.8 * [lsearch $array_nets $top]}]
    via [expr {$sx + 0.63}] [expr {$sy + 4.4}] 4 5
    hwire 4 [expr {$sy + 4.4}] $track_bottom [expr {$sx + 0.63}]
    via $track_bottom [expr {$sy + 4.4}] 3 4
    via [expr {$cx + 1.33}] [expr {$sy + 10.1}] 4 5
    hwire 4 [expr {$sy + 10.1}] $track_top [expr {$cx + 1.33}]
    via $track_top [expr {$sy + 10.1}] 3 4
}

# channel tracks, a bus each
set right [expr {$array_left + 6 * $slot_width + $channel}]
set bus_top [expr {$bus_base + 0.8 * ([llength $array_nets] - 1)}]
set number 0
foreach net $array_nets {
    set y [expr {$bus_base + 0.8 * $number}]
    for {set column 0} {$column < 7} {incr column} {
        set x [expr {$array_left + $column * $slot_width + 0.4 + 0.8 * $number}]
        vwire 3 $x 0 $bus_top
        via $x $y 3 4
    }
    hwire 4 $y $trunk(vb) $right
    via $trunk($net) $y 3 4
    incr number
}

# RESET PAIRS
# A cell a gate: the gate-side switch in its own well, tied to the floating gate through Metal2
# over the device, then the line-side and hold switches in a well tied to the reset line.
set switch_left [expr {$array_left + 4.4}]
set control_top 91.0
set index 0
foreach {gate line} {fg2 vrst fg4 vrst fg6 vrst fg5 vnull} {
    set x $switch_left
    set y [expr {74.0 + 4.5 * $index}]
    incr index
    set low [expr {$y - 0.77}]
    set lower [expr {$y - 1.57}]

    lassign [device hvp $x $y 0.6 1.0] fg_side mid_side gate_x gate_pad
    rect hvnsd [expr {$x + 2.3}] $y [expr {$x + 2.9}] [expr {$y + 0.6}]
    rect hvnsc [expr {$x + 2.52}] [expr {$y + 0.07}] [expr {$x + 2.68}] [expr {$y + 0.53}]
    rect metal1 [expr {$x + 2.47}] [expr {$y + 0.02}] [expr {$x + 2.73}] [expr {$y + 0.58}]
    via [expr {$x + 2.6}] [expr {$y + 0.3}] 1 2
    via $fg_side [expr {$y + 0.3}] 1 2
    hwire 2 [expr {$y + 0.3}] $fg_side [expr {$x + 2.6}]
    rect nwell [expr {$x - 0.62}] [expr {$y - 0.62}] [expr {$x + 3.52}] [expr {$y + 1.22}]
    set control(rst_fg_n) $gate_x
    via $gate_x $gate_pad 1 3

    lassign [device hvp [expr {$x + 5.0}] $y 0.6 0.5] line_a mid_a line_gate line_pad
    lassign [device hvp [expr {$x + 7.0}] $y 0.3 1.0] mid_b line_b hold_gate hold_pad
    rect metal1 $mid_a [expr {$y + 0.02}] $mid_b [expr {$y + 0.28}]
    rect hvnsd [expr {$x + 9.3}] $y [expr {$x + 9.9}] [expr {$y + 0.6}]
    rect hvnsc [expr {$x + 9.52}] [expr {$y + 0.07}] [expr {$x + 9.68}] [expr {$y + 0.53}]
    rect metal1 [expr {$x + 9.47}] [expr {$y + 0.02}] [expr {$x + 9.73}] [expr {$y + 0.58}]
    rect nwell [expr {$x + 4.38}] [expr {$y - 0.62}] [expr {$x + 10.52}] [expr {$y + 1.22}]
    set control(rst_line_n) $line_gate
    set control(hold_n) $hold_gate
    via $line_gate $line_pad 1 3
    via $hold_gate $hold_pad 1 3

    # midpoint, line and gate wiring below the cell
    foreach x_strap [list $mid_side $mid_a] {
        vwire 1 $x_strap $low [expr {$y + 0.2}] 0.26
        via $x_strap $low 1 2
    }
    hwire 2 $low $mid_side $mid_a
    foreach x_strap [list $line_a $line_b [expr {$x + 9.6}]] {
        vwire 1 $x_strap $lower [expr {$y + 0.1}] 0.26
        via $x_strap $lower 1 2
    }
    set line_x [expr {$x + ($line eq "vrst" ? 11.0 : 11.8)}]
    hwire 2 $lower $line_a $line_x
    via $line_x $lower 2 3
    if {![info exists reach($line)]} { set reach($line) $lower }
    vwire 1 $fg_side $low [expr {$y + 0.2}] 0.26
    via $fg_side $low 1 2
    hwire 2 $low $fg_side $trunk($gate)
    via $trunk($gate) $low 2 3
}
foreach line {vrst vnull} {
    set line_x [expr {$switch_left + ($line eq "vrst" ? 11.0 : 11.8)}]
    vwire 3 $line_x $reach($line) $control_top
    pin $line 3 $line_x $control_top
}
foreach name {rst_fg_n rst_line_n hold_n} {
    vwire 3 $control($name) 73.0 $control_top
    pin $name 3 $control($name) $control_top
}

# DIODE CLAMPS
# Thin-oxide nMOS in the substrate, under the rows, with a substrate tie strip above them.
set clamp_y -6.0
set index 0
foreach node {n2 n4 n6} {
    set x [expr {4.0 + 7.0 * $index}]
    incr index
    lassign [device lvn $x $clamp_y 0.5 4.0] node_side clamp_side gate_x gate_pad
    via $gate_x $gate_pad 1 2
    hwire 2 $gate_pad $gate_x $trunk(clamp)
    vwire 1 $clamp_side $clamp_y [expr {$clamp_y - 0.9}] 0.26
    via $clamp_side [expr {$clamp_y - 0.9}] 1 2
    hwire 2 [expr {$clamp_y - 0.9}] $clamp_side $trunk(vclamp)
    set node_y [expr {$clamp_y - 1.7 - 0.8 * $index}]
    vwire 1 $node_side $clamp_y $node_y 0.26
    via $node_side $node_y 1 2
    hwire 2 $node_y $node_side $trunk($node)
}
foreach node {n2 n4 n6} { via $trunk($node) [expr {$clamp_y - 1.7 - 0.8 * ([lsearch {n2 n4 n6} $node] + 1)}] 2 3 }
via $trunk(clamp) [expr {$clamp_y + 0.5 + 0.68}] 2 3
via $trunk(vclamp) [expr {$clamp_y - 0.9}] 2 3

# substrate ties
rect psd 2.0 -3.8 26.0 -3.2
rect psc 2.07 -3.58 25.93 -3.42
rect metal1 2.0 -3.8 26.0 -3.2

# PORTS
foreach net {vdd n2 n4 n6 nodea nodeb vb vclamp clamp} { pin $net 3 $trunk($net) $trunk_top }
pin vss 1 14.0 -3.5

# gate names, so that a bench can probe the extracted gates
foreach net {fg2 fg4 fg5 fg6} {
    box values [grid [expr {$trunk($net) - 0.1}]]um [grid [expr {$trunk_top - 0.1}]]um \
        [grid [expr {$trunk($net) + 0.1}]]um [grid [expr {$trunk_top + 0.1}]]um
    label $net c metal3
}

cd $out
save oravel_core
gds write oravel_core.gds
quit -noprompt

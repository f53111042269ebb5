Design failures
===============

Each entry gives what failed, why, and what was changed. Figures are from the schematic, run
with ``signoff sim signoff/oravel.toml BENCH --corner CORNER`` unless a block deck is named.

Floating-gate core
------------------

- **Extra C_GD on the output gate.** The first core put a C_GD capacitor to vdd on fg5 as well
  as on the three diode gates. fg5 then had a larger C_T than the others, its inputs a smaller
  weight, and the core alone (ideal sinks, nodes A and B held at 0.6 V, tt) was 18% FS off at
  (+0.9, +0.9) Ib. Only a diode input loses C_GD, so only a diode gate gets it back. Removed:
  the same deck then gave 2.7% FS.
- **Drain terms at the diode nodes.** With vclamp at 0.36 vdd the diode nodes sat 0.17 V below
  the copies' drains at node A and B. The difference in drain voltage of 0.27 V between M4 and
  M3 at the peak cost 1% of copy current, and the same DIBL in the loop cost another 1.5%.
  vclamp was moved to tap 6 of 14 (0.43 vdd). The static error at tt went from 5.8% to 3.9% FS.

- **Reset switches off at ss_cold.** With their wells at vdd, the body effect left a 0.3u/2u
  sg13_hv_pmos switch at 27 pS with 0.6 V of gate drive at ss_cold (1.08 V, 0 C), so the gates
  never reached vrst in the 1 ms reset. The diode nodes then fell to 0.06 V after release and
  the function bench read 55% FS. Each switch's well now sits on its own source (22 nS), and
  the function bench read 4.5% FS.
- **Thin-oxide clamps leaking at ff_hot.** A 1u/0.5u sg13_lv_nmos clamp leaks nA into a diode
  node at ff_hot, where the trough of the signal is 11 nA. A thick-oxide clamp does not conduct
  at ss_cold, which took the function bench to 35% FS there. The clamps are 0.5u/4u thin-oxide.
- **Servo loop at ss_cold.** The stability bench found 4 deg of margin at ss_cold in the servo
  loop: the reset pair on M5's gate had 91 Mohm there, a pole near 1.2 kHz inside a 3.8 kHz
  crossover. The pair is 0.6u/1u and 0.6u/0.5u and the hold capacitor 15 pF. The servo's margin
  at tt went from 50.8 to 66 deg.

- **Input weight 0.252.** The drawn core's gates had w = 0.252 (C_T 1414 fF at fg4, ss_cold,
  211 fF of it vdd shields), and the M4 diode node's pole at the trough set THD at ss_cold to
  2.62% and bw_high to 35.8 kHz. The devices are now 120u/0.75u (W/L 160, 36 mV per e-fold from
  2.2 to 289 nA at ss_cold) and the shields are replaced by the gates' own input lines (Drawn
  core, below). The core bench (``signoff sim signoff/oravel_core.toml core``, extracted) reads
  w = 0.365, 0.375 and 0.351 at tt, ss_cold and ff_hot, and core_static 2.15, 2.07 and 3.45% FS.
  On the whole circuit at ss_cold THD is 1.77%, bw_high 40.93 kHz (bw_low 20.22 kHz) and the
  static error 4.31% FS; function reads 2.26% FS at tt.
- **Gain error at ff_hot after the weight change (finding 49).** The core bench's gain figure at
  ff_hot was -2.95% before the change (vb on vclamp, typed replica) and is -2.05% after it, with
  the error mostly at (+0.9, +0.9) Ib (-3.45% FS there, -1.85 to +1.70% FS at the other points).
  Single-device runs of the 120u/0.75u device at ff_hot give the diodes' barrier lowering as
  0.0021 V of gate per volt of drain, so 2 sigma/w is 1.18% at w = 0.351 (1.65% at 0.252). The
  rest was looked for in the same bench and device runs at ff_hot:

  1. The device law with its drain held (M5 at 289 nA) puts the product within 0.03% FS of
     ideal at (+0.9, +0.9) Ib, so moderate inversion is not the cause.
  2. fg5's weight read piecewise is 0.3528 above the origin and 0.3511 below it, so the gates'
     voltage-dependent capacitance moves the gain by about 0.1 point.
  3. With both inputs held at the origin the product drifted 30 pA in 1.5 ms after the reset,
     so the gates' leak at 70 C is not it either.

  About 0.9 points stay without a found cause. The unequal couplings from gates to nodes that
  are not their inputs (0.003 to 0.004 of weight each, up to 0.0007 apart) move fg5 by about
  0.1 mV at the extreme points, a small part of it.

- **Static error at ff_hot after the weight change.** The static bench at ff_hot read 5.62% FS
  at the high range, (+0.9, +0.9) Ib, against 4.40% before the change, while the low range went
  from 4.40 to 3.23% FS. Read point by point, the high range's term in x*y went from -1.57 to
  -2.25% FS and its origin from +1.59 to -0.79% FS. The reference's vrst replica is still sized
  for the 240u device, so after the reset n2 and n6 sit 0.12 V under n4 (0.534 against 0.650 V
  at the origin) and M1 and M7 run 0.12 V of drain away from their diodes. It stays open until
  the replica and the servo's loads follow the new density: with the replica alone re-sized the
  same bench read 8.12% FS (low range), the servo's loads then sitting above vrst. With the
  replica, the servo's loads and the receivers' trims merged the static bench at ff_hot read
  67% FS, from the charge loss below, and 3.50% FS once that was mended.
- **Charge lost through the gate-side reset switch at the trough.** With the three changes
  merged the static bench at ff_hot read 67% FS at the low range: after its first point,
  (-0.9, -0.9) Ib, the origin sat 51 mV high. A copy of the run with fg5 and its midpoint
  saved showed fg5 rising 0.27 V above its held midpoint at that step (0.22 V settled), at the
  higher weight, and losing 7 mV of charge. The gate-side switch's well sat on the midpoint, so
  its source junction was forward-biased and its threshold lowered: a block deck of one pair at
  ff, 70 C gives 2.2 pA at 0.22 V and 37 pA at 0.3 V, against 90 fA and 0.45 pA with the well
  on the gate. The copy with the four wells moved to their gates lost 0.13 mV, and the same
  bench then read 3.50% FS. The gate-side wells now sit on the floating gates in the schematic
  and the layout.
- **Function at ff_hot after the weight change.** The function bench at ff_hot read 7.20% FS at
  (+0.9, +0.9) Ib against 4.41% before, with the origin at -1.4% FS, (-0.9, -0.9) Ib at -3.25%
  FS and the gain at -2.56%, while vrst and the servo's loads still followed the 240u device.
  With the replica, the servo's loads and the receivers' trims merged it read 3.83% FS.

Drawn core
----------

- **Cell saved under its path.** Magic saved the cell under its full path name, so the sign-off
  found no cell oravel_core in the GDS. The script changes into the output folder first.
- **Unshielded routing.** Neighbouring Metal3 and Metal4 lines put 58 to 70 fF between gates
  and onto n6, from gate and signal tracks 0.44 um apart over long runs. Every floating-gate
  line now runs between two vdd lines, which brings every coupling under 3 fF and costs about
  210 fF from each gate to vdd (THD, below).
- **Metal3 notch.** The kit's deck flagged M3.b where two 0.4 um via pads sat 0.05 um apart on a
  0.36 um trunk. All wires are 0.4 um wide and the row's vdd via moved.
- **Wrong first C_GD.** The first re-size used the schematic's pre-layout overlap and counted
  the array's wiring (53.5 fF), and the core bench read 52.8% FS at tt. The extracted devices
  run with pre_layout=0, whose overlap is 12.4 fF, and the array's wiring reaches every input
  alike. A small-step weight measurement showed the diode inputs 28 fF light, and C_GD of
  19.3 fF (overlap plus 6.9 fF of drain wiring) gives 2.8% FS. The schematic core keeps the
  kit's pre-layout overlap, so it no longer balances its diode inputs, and only the extracted
  core is simulated in the whole-circuit rows.
- **Shields on the gate lines.** Each gate's two vdd shields took 211 fF of the 1414 fF of C_T.
  The trunks and the array's channel tracks are now ordered vb, fg2, n2, fg4, n4, fg5, n6, fg6,
  vdd, so every gate line runs between the lines of its own two inputs (vb and vdd are one node
  at the top level), and every track and bus runs the full length. Each gate couples 81 to 85 fF
  to each of its inputs, which adds to both alike, and 29 fF to vdd. Couplings to nodes that are
  not inputs stay under 4 fF.
- **C_GD of the redrawn device.** The kit's model of the 120u/0.75u device as extracted
  (pre_layout=0, 80 nA) has 6.2 fF of gate-drain overlap at tt (5.9 at ss, 6.4 at ff), and the
  extraction adds 3.9 to 4.1 fF between each diode's drain and its gate beyond its other input,
  so C_GD is 10.2 fF. With the part-unit at Cin - C_GD and the vdd unit at C_GD, a small-step
  weight deck (n2, n4 and n6 stepped by 20 mV after the reset, gates read) found fg4's n4 input
  0.23 to 0.26% light and fg5's weights 0.2 to 0.35% above the diode gates', because each diode
  gate carries one more capacitor slot of wiring. The part-unit is 7.19u (78.7 fF) and the vdd
  unit 2.18u (7.5 fF), which brings every input of every gate within 0.2% of the others at tt
  and ss_cold.
- **Nodes A and B behind the open-loop impedance.** In the core bench, with nodes A and B behind
  the common-gate device's 210 kohm, node B rose 50 mV at (+0.9, +0.9) Ib and the core read
  5.4% FS. The bench holds them through 5 kohm, the regulated nodes' closed-loop level.
- **Stale fault patch.** The diode fault patched schematic lines that the whole circuit no
  longer simulates. It now changes the layout's capacitor list and rebuilds the layout.
- **Diode fault too weak after the redraw.** With C_GD at 10 fF, M4's diode input drawn as a
  full Cin overweights n4 by 9 fF, and the function bench read 2.73% FS at tt against 2.26%
  without the fault, so that row no longer caught it. The fault is now aimed at the core bench,
  which reads 3.84% FS at ss_cold and 9.73% FS at ff_hot with it (2.07 and 3.45% without).
- **THD on the extracted core.** With the same receivers the THD at ss_cold was 1.94% with the
  schematic core and 2.43% with the extracted one. Scaling the gates' wiring to the supplies to
  30% on a copy of the extracted netlist gave 1.87% against 2.07%, so the shields' load on the
  gates costs about 0.2 points there. Trimming the tracks unequally made C_T unequal and broke
  ss_cold (5.9% FS), and equal trimming saved only 15 fF a gate.

Receiver
--------

- **Thin-oxide K mirror.** A sg13_lv_nmos of 1u/20u at 6 nA carries 14% more current at 0.45 V
  of drain than at 0.15 V. The K mirror's output drain follows the core's diode node, so K came
  out 7% high and signal-dependent. The units were made sg13_hv_nmos 20u/4u, whose current
  moves 1% from 0.2 V to 0.6 V.
- **Thick-oxide K mirror without headroom.** At ss_cold and the high range the sg13_hv_nmos
  units needed 0.53 V of gate, so the pin device under vmid (0.54 V) had none left, and the
  static bench read 330% FS at the high range. The units are now sg13_lv_nmos 2u/20u, each under
  a cascode whose gate is the top of a stacked diode, so every unit drain sits at the level of
  the input. The high range at ss_cold then gave 4.1% FS. The same change took the divider from
  4.5% to about 25% at tt, which is still open.
- **Idle units leaking.** With the thin-oxide units, an idle unit with its gate at 0 V still
  carried nA at ff_hot, and the gate switches' thin-oxide transmission gates leaked 4.6 nA from
  the mirror's input. Idle units are cut at the drain too, and the gate switches are
  thick-oxide. The receiver at ff_hot still sinks about 10 nA more than intended at the origin,
  which is the main part of the function and static misses there.
- **Buffered gate line, worked on paper only.** The plan drives the K mirror's gate line from a
  fixed-bias follower. The mirror's input node then stays an integrator whose crossover
  (gm of the input unit over its drain capacitance) reaches about 5 Mrad/s at the peak of the
  signal, above any follower pole that a few tens of nA can place on a 1 pF line. It was not
  built; the standing bias below took its place.
- **Log node at the trough (THD).** With the input at -0.9 Ib the K mirror's input carries 1 nA
  (low range) into about 1.3 pF of gate, a pole near 3 kHz. THD at 1 kHz was 4.1% at tt. Shrinking
  the mirror by 16 on a copy of the netlist (not a fix, a probe) gave 2.1%, which located the
  cause. Attempts on the THD limit:

  1. A standing Iden/2 through the pin device and the mirror, returned at the output by pden
     units: 3.0%.
  2. A standing Iden: 2.44%, power 1.24 uW.
  3. Gate-switching the units that are out of use (high-range inputs and divider copy), which
     halves the gate load at the low range: 1.95% at tt.

  The limit is met at tt and ff_hot, and missed at ss_cold (2.9%), where the currents are
  lowest.

- **Standing bias returned into the output cascode's source.** The plan takes the return units
  off n4 for THD. Returned into the output cascode's source, they left that cascode at half
  the input cascode's density, its source 68 mV above d, and the output units 3.3% above the
  input unit. The standing bias turns that ratio error into a DC error of the diode currents,
  and the function bench at tt read 7.7% FS. The units return into the output again (4.3% FS),
  and n4 was relieved at the cascodes instead (below).
- **Gain deficit (finding 18).** Read from drain ammeters in a copy of the function run at tt.
  The output units carry 2.5% more than the input unit, because the thin-oxide output cascode's
  source sits 50 mV above d at its larger drain voltage. With the standing bias this puts
  every diode current about 4.5% above K*Ib, and the product's gain is s^2/a, the slope squared
  over the denominator's diode current. While the denominator receiver shares the structure,
  the ratio error cancels to second order. The rest is the core: at (+0.9, +0.9) Ib the loop
  gives I5 1.15% under I4*I6/I2, and 3 fF more or less of predistortion moved that point by
  +7.6 or -7.3% FS while the other three points moved under 1%. The predistortion is re-sized
  from the drawn core's extraction.
- **Denominator receiver without standing bias.** Following the plan, the first oravel_den had
  no standing bias. Its diode current was then K'*Ib against the signal receivers' (2K'-K)*Ib,
  so the K mirror error above became a term linear in each input: function 6.6% FS at tt. The
  standing bias and its return were put back, with units of four times the area (4u/40u), and
  function read 4.5% FS. Its return then cost 0.11 uW, and the power bench read 1.54 uW at tt.
- **K mirror error at its cause.** Drain ammeters at all three corners gave output units 2.1 to
  3.8% above the input unit, with their drains 50 to 70 mV above d. The diode-biased output
  cascode works at a far larger drain voltage than its diode and sits lower on its gate. The
  output cascode's gate is now driven by a small amplifier (I0/5) that holds the units' drains
  at d. With that, the denominator receiver drops its standing bias again: function at tt read
  2.3% FS on the extracted core and power 1.40 uW.
- **Idle divider copy units leaking.** The divider read 50% at tt. A 4u/40u sg13_lv_nmos copy
  unit with its gate at 0 V carries 0.2 nA at tt, and three idle high-range units added 8% to
  the pden feed in divider mode. They are cut at the drain, and the divider read 17% and then,
  with the standing bias back, 11.7%. What remains is the term linear in the inputs, which the
  offset nulls take out.
- **K mirror cascodes on the THD path (finding 24).** The node probes at ss_cold (200 fF added
  on a copy of the netlist at one node at a time, base 2.77%) gave +0.014 points at x, +0.065
  at d, +0.28 at n4 and +0.135 at the cascodes' gate line top. Scaled by each node's estimated
  capacitance (x 1.2 pF, d 2.6 pF, n4 0.75 pF, top 1.4 pF) the in-phase sum is about 0.1, 0.85,
  1.05 and 0.95 points. Most of top was the 160u/1u output cascode's gate. At W/L 20 and 160
  with L = 0.5u the THD at ss_cold fell to 1.94% (tt 1.47%); L = 0.25u gave 1.49% and L = 2u
  4.4%.
- **Pin 34 mV under vmid at ff_hot.** In the static run at ff_hot the pin amplifier's
  thin-oxide mirror diode sat at 19 mV, out of saturation, while its copy sat at 0.33 V, so the
  pair settled 1.4 nA against 3.7 nA and x sat 34 mV under vmid. With thick-oxide loads the pair
  balances and x sits within 0.1 mV of vmid at ff_hot.
- **Output cascode leaking at ff_hot (finding 33).** The thin-oxide output cascode (MKO,
  40u/0.25u) carried 452 nA at ff_hot with its gate at its source, against 88 nA at the trough,
  so the drain regulation could not hold the output units' drains at d there. It is now 3u/2u,
  which carries 5.6 nA under the same bias, a sixteenth of the trough current. Its gate sits
  at 0.43 to 0.49 V at ss_cold, within the regulation's reach, and the units' drains stay 3 to
  8 mV under d at every corner (``signoff sim benches/blocks/receivers.toml in_dc``). Its gate
  line is on the THD path, and THD at ss_cold read 2.14% (2.62% before) and 1.65% with the
  redrawn core.
- **d under 4 UT at ff_hot.** In the same block bench at ff_hot the 2u/20u units put d at
  111 mV at the trough (3.7 UT). Units of the same area at 1.6u/25u put it at 125 mV (4.2 UT),
  and at 196 to 228 mV at ss_cold, so the pin device keeps its headroom.
- **Trim tail (findings 42 and 47).** The trim's tail of four 1u/10u thin-oxide units carried
  1.44 to 1.59 times Iden at ff_hot, its node fell to 31 mV at ss_cold and the high range, and
  side A put Iden/2 into x at zero trim, so a supply step moved each channel's offset. The trim
  is now a differential output that is zero at zero trim, with a thick-oxide tail of 9/16 Iden
  and a wide pair. A first version sank side B straight from x. At ff_hot the tail node
  rises with vrst to 0.63 V, 30 mV under x, and the trim put 3.1 nA into x at zero trim
  (in_dc at ff_hot), so side B now sits on its own diode and is mirrored twice. At ss_cold and
  the high range the tail node sits at 86 mV and the steer reaches +58% and -55% of Ib
  (in_dc with ``--at range_level=1``).
- **Trim moved by a supply step.** With the differential trim, a whole-circuit bench that resets
  at 1.08 V and then ramps to 1.32 V at ss_cold (``signoff sim benches/blocks/receivers.toml
  trim_supply --corner ss_cold``, with the redrawn core) still moved each trim's output by
  -0.078 nA (1.3% of Ib, against 3.7% before). The held voltage fell by 1.28 mV, because the
  trim gate's capacitance to vss (the pair's gate and both wire loads, about 55 fF) divides
  the step against the 10.6 pF hold. At W/L 240 (60 um2) the pair gave -0.12 nA, so it is
  W/L 120 at 0.45 um, and the receiver's share of the trim line is routed between vrst guards.
  The step then moved the held voltage by 0.97 mV and the output by -0.072 nA (1.2% of Ib).
  Most of what is left is the servo's 24 fF wire load on the same line, which is still drawn
  to vss.
- **Trim hold not zeroed at ss_cold (finding 41).** At the core's width the trim's reset pair
  has 44 Mohm at ss_cold with vrst at 0.56 V, 0.47 ms on the 10.6 pF hold, which leaves 12% of
  the old trim after the 0.98 ms reset (``signoff sim benches/blocks/receivers.toml trim_hold
  --corner ss_cold``). At four times the width it has 14 Mohm (0.15 ms), and its leak with
  20 mV on the hold at ff_hot, 70 C rises from 3.9 to 6.4 fA, about 0.1% FS in 100 ms.

Reference
---------

- **vmid's wake from power-down at ff_hot (finding 37).** A copy of the crossing run at ff,
  70 C and passives at wcs (``signoff sim signoff/crossings.toml function --corner
  ff_hot_passives_wcs``, the vmid nodes saved, run at 1.2 V) stopped with "timestep too small"
  at vmid 59 us after pd fell, at the instant en rose. The vmid divider's diodes were four
  0.3u/200u devices in series each, and the nodes between them floated on the devices' own
  charge. In power-down they drifted up with leakage (the bottom node to 0.46 V), and when en
  snapped the stack's ends back, mid_b1 fell 0.5 V in nanoseconds. The same copy at 1.32 V ran
  through, but within 0.1 us of en rising mid_b1 went to -5.8 V and mid_a1 to -2.6 V, while the
  class-AB follower's gates stayed parked and its currents quiet. A block bench of the
  reference with one receiver (``ref_wake``) stopped the same way at power-up. Each diode is
  now one 0.3u/800u device, which leaves vmid where it was. Both copies then pass the wake with
  mid_tap going straight to vdd/2, ``ref_wake`` reads vmid 0.13 mV off its value before
  power-down, and the crossing run reads 6.27% FS.
- **vrst replica at the core's density (finding 34).** The replica was 40u/0.75u, sized for the
  240u devices at 60 nA. It is 15u/0.75u at I0, the density of the 120u/0.75u devices at 80 nA,
  and vrst reads 0.560 V at ss_cold, 0.767 V at tt and 0.993 V at ff_hot (in_dc block bench).
  Until the core is redrawn the replica runs at twice the present devices' density, and
  function at ff_hot reads 6.50% FS against 2.64% FS with the redrawn core. The servo's loads
  are sized at the replica's density and must move with it (Divider, under Open limits).

Subtractor
----------

- **Copy set by a common-gate device.** The first subtractor took node A's copy through a pMOS
  common-gate device whose source was node A. Its current then followed the 1.8 mV between
  nodes A and B, 4.4% of I_B. It is now a stacked-diode cascode, so the copy is set by the
  bottom unit and both bottom drains sit at one level.
- **Triode mirror.** sg13_lv_nmos at W/L 10 carried 120 nA at 48 mV of gate voltage, so the
  diode and its copy worked in triode. The units are 4u/40u, at about 0.25 V.

- **Stacked diodes at ss_cold.** The stability bench found node B 77.5 mV off vmid at 450 nA
  at ss_cold, because the diode stack needed 0.61 V under vmid = 0.54 V. The common-gate pMOS
  now sits in its own well over a self-cascode mirror (4u/40u under 16u/8u on one gate), and
  node B sits 0.96 mV off with 69.9 deg of margin.
- **Self-cascode copy error.** With 8u/4u top units the copy was 1 to 6% off through the drain
  levels, and function at tt read 5.3% FS. Longer tops and an output cascode on vmid bring the
  change of the copy error over the sweep to 0.9% FS at ss_cold.
- **Amplifier loads leaking at ff_hot.** 2u/4u thin-oxide mirror loads leaked 4.3 nA against
  the 10 nA they carry, and node B sat 19 mV low. They are now 1u/20u.
- **Node B loop margin.** 48.5 deg at 60 nA with 0.1 pF of compensation; 0.29 pF gives 69.9 deg.
- **Long top units against the leakage rule.** The 16u/8u top units and the output cascode each
  carry about 58 nA at ff_hot with zero gate drive, against at least 80 nA carried, which is
  under the rule's factor of ten. They are series devices, so no current bypasses the mirror.
  A cascode on its own bias line did not fit at ff_hot and would add power, so this stands.

Servo
-----

- **Narrow tail device.** A 0.2u/20u tail meant for 1 nA carried 1.4 pA (narrow-width
  threshold rise), so the servo did nothing. The tail is two I0 units in series.
- **Node named null.** ngspice takes a node called ``null`` as no node. The servo's enable and
  the sequencer's output net are called ``nulling``.
- **Systematic offset.** The thin-oxide mirror load of the integrator left its output 0.14 V
  from the diode level, which moved the null by -4.3 mV. A sg13_hv_pmos 8u/1u load puts the
  diode within 25 mV of the output, and the offset is +1 mV.
- **Hold leak at ff_hot, 70 C.** The frozen output switch (sg13_lv_pmos) leaked from the
  disabled amplifier output, which rises to vdd, into the hold capacitor. vnull rose 0.28 V in
  50 ms and the drift bench read 99% FS. The switch is now a series pair whose midpoint is tied
  to vrst once frozen.

- **Trims ringing at the chop rate.** With an eightfold tail the trim loops crossed at
  41 krad/s, while vout takes 30 to 40 us to settle after each flip of the test current, and
  the trims rang +-8 mV at the chop rate. The tail is raised fourfold in the trim nulls, and
  the servo's input is blanked (below).
- **Null biased by the flip transient.** Each flip gives a 12 mV transient on vout lasting
  about 30 us, and the integrator took it in, so the two half-periods ended up to 4.7 mV apart.
  The sequencer's output blank shorts the servo's input to vmid in the first cycle after a flip.
- **Offset of the servo's load.** With a 16u/2u load the trim drifted 0.06 mV/us while blanked:
  its diode sat away from the output (vrst) level, a 2 mV offset that the output swap does not
  cancel. The load is the vrst replica's device (40u/0.75u, 4 fingers), at the replica's density
  with the fourfold tail; a twofold tail left 1.5 mV, and 80u/1.5u loads stopped with "timestep
  too small".
- **Trim gate leak and reference.** A thin-oxide pair on the held trim gate draws 4 pA at
  ff_hot, so the trim transconductor is a thick-oxide nMOS pair with a pMOS mirror. Its
  switches at the vclamp level were either too weak at ss_cold (thick oxide, 37 nS) or leaky at
  ff_hot (thin oxide, 0.26 pA), so the trim is referred to vrst with the core's reset pair.
- **Function after the nulls.** The function bench at tt read 5.87% FS with the nulls against
  2.3% FS on the same circuit without them. Its four points gave a gain error of -2.9%, an
  origin of -1.4 mV and a term of about -1% FS linear in each input, of one sign in both
  channels. The trims and vout, read every cycle in a copy of that run, showed two causes.
  The fourfold tail settled a trim within one integrating cycle, so each trim followed the
  sign of the origin offset and froze at the last sign, 0.9 mV from its mean. And at the M5
  null, with the 5 nA tail, the 40u/0.75u load's diode sat 50 mV above the output level, which
  left -1.1 mV at vout and raised M5's gate by 0.72 mV. With the tail at 5 nA in every null
  and 20u/1.5u loads, the sawtooth shrank to 0.2 mV, but the diode now sat 14 mV under the
  trim level. That left 0.7 mV of offset that the swap cannot remove, and the linear terms
  stayed at -0.9% FS. The loads are now four 10u/0.75u units each, two in series by two in
  parallel, whose diode sits within 0.3 mV of the vrst replica at every corner from -10 to
  70 C. In the same copy the linear terms fell to -0.15% and -0.23% FS, the origin to
  0.02% FS, and the worst point to 2.88% FS.
- **Gain deficit after the nulls.** The -2.4% gain that remains was read from ammeters on the
  diode lines, nodes A and B and the TIA input in a copy of the function run at tt. The
  receivers' slopes agree with the denominator's within 0.2%. The copies M3 and M7 carry 0.43%
  less than their diodes at the origin and 0.86% less at (+0.9, +0.9) Ib, because their drains
  sit at vmid (0.6 V) while the diodes' drains sit 0.09 to 0.19 V lower, and the subtractor
  copies node B 0.43% high. The M5 null balances nodes A and B at the origin by lowering I5, so
  it sets M5 1.7% under I4*I6/I2, and that is a gain error of the product. Cascodes that hold
  the copies' drains at their diodes' levels would remove it. They are not built, because the
  row it affects is met (function 2.88% FS at tt).

- **Gain error at ff_hot.** The function bench's gain figure (the first block's four points)
  read -0.71% at ss_cold, -1.87% at tt and -4.24% at ff_hot, and the core alone (core bench,
  extracted, ideal feeds) -1.07%, -2.05% and -3.20%. Ammeters on the diode lines, nodes A and B
  and the subtractor in a copy of the function run at ff_hot put it in the loop: with the
  measured diode currents, I5 is 1.4% under I4*I6/I2 at the origin, where the M5 null sets it,
  and 3.1% under at (+0.9, +0.9) Ib, which is -3.3% of gain. The receivers' slopes (0.990 and
  0.991 of K) over the denominator's line (0.986 of K*Ib) give -0.5%, the subtractor's copy
  -0.07%, and the copies M3 and M7, which run 0.6% under their diodes at (+0.9, +0.9) and 1.9%
  over at (-0.9, -0.9), add terms in x and x^2 only. The cause is the diodes' drain-induced
  barrier lowering: their drains swing four times their gates (0.47 to 1.09 V at ff_hot over
  the four points), so the drain acts as a second input of weight sigma. In the loop
  ln I5 = r (ln I4 + ln I6) - r^2 ln I2 with r = kappa w / (kappa w + sigma), and the product's
  gain is about r^2, 1 - 2 sigma / (kappa w). Attempts:

  1. vclamp from 6/14 to 7/14 of vdd, so that the diode nodes sit at the copies' drain level at
     the origin: core alone -1.71% and -2.94% (tt, ff_hot), and core_static 2.49, 2.37 and
     4.03% FS (tt, ss_cold, ff_hot) against 2.77, 2.54 and 4.33. Whole circuit: function 2.12%
     FS at tt, 1.51% at ss_cold and 5.74% at ff_hot, with gain -1.87%, -0.71% and -4.24%.
     Kept.
  2. The diode inputs predistorted for sigma as for C_GD: each diode's part-unit smaller by dC
     and its capacitor to vdd larger by dC, on copies of the extracted core's netlist. Each fF
     moved the core's gain by +0.45 points at every corner (4 fF: +0.10, -1.21 and +1.06% at
     tt, ff_hot and ss_cold), but the terms linear in each input grew from 0.3-1.4% FS to
     1.9-3.0% FS, since the copies' own barrier lowering is no longer offset by r < 1, and the
     core alone read 6.0% FS at tt and 8.8% at ss_cold against core_static's 5%. The trims
     would remove those terms in the whole circuit, but the core's own row would be lost, so
     it is not taken.
  3. The denominator receiver's K set 1.72% under 8 (input and copy units 2.035u against the
     output units' 2u), which raises the product's gain by 1.75% at every corner and centres
     the spread. Single runs: function 4.41% FS at ff_hot (gain -2.59%), static 4.58% FS at
     ff_hot and 4.21% at ss_cold (with the static bench's longer holds, below); the divider
     read 4.43% at tt, 4.79% at ss_cold and 11.8% at ff_hot, against 2.02, 4.85 and 12.1%
     before. Kept: function and static are met at every corner in those runs.

  The repair at the cause is a cascode on each of the seven core devices, which holds every
  drain still and takes sigma out of the loop, with the diode inputs back at Cin. It needs the
  core redrawn and the headroom checked at ss_cold, where a diode's drain reaches vdd - 0.23 V
  at -0.9 Ib, and is not built.

- **Loop through M5 at ss_cold.** The rebuilt stability bench put the M5 null at 54.4 deg
  (crossover 1.9 kHz) at the low range and 59.9 deg at the high range at ss_cold, on the
  netlists before the zero. M5's reset pair is pMOS in weak inversion with V_SG at vrst: 19 Mohm
  at the 0.596 V that vrst reads here at ss_cold, and 77 Mohm at 0.544 V, where vrst falls once
  its replica follows the smaller core devices (single-device operating points at ss, 0 C).
  With C_T falling from 1.41 to 1.06 pF, the pair's pole moves from about 6 kHz to about 2 kHz.
  Attempts:

  1. Eight rhigh segments of 0.5u/160u in series with the 15 pF hold (4.2 Mohm typical, about
     5.5 Mohm at ss_cold), a zero at 1.9 kHz there. On this branch's circuit the M5 null read
     93.7 deg (low) and 103.1 deg (high) at ss_cold and 108.8 deg at tt, but with a copy of the
     reference at the new replica (15u/0.75u, vrst 0.560 V at ss_cold) it read 54.5 deg at
     5.4 kHz. On this branch the loads' diode sits 33 mV under vrst and the loop crossed at
     3.0 kHz. With the loads matched, the zero cancels the pair's pole, so the loop is an
     integrator that crosses where the TIA's R*Cf pole and the core's poles take the phase.
  2. The hold doubled to 30 pF (two 15 pF units) with four segments (2.1 Mohm typical, 2.8 Mohm
     at ss_cold), the zero at the same 1.9 kHz and the loop gain halved. With the new replica
     the M5 null read 72.0 deg at 2.9 kHz (low) and 80.7 deg (high) at ss_cold, and 98.6 and
     102.3 deg on this branch's circuit. Kept.

- **Servo loads against the new vrst replica.** With the replica at 15u/0.75u at I0, the four
  10u/0.75u units sat 31 to 40 mV above vrst from 0 to 70 C at the three corners (block bench
  ``tclsh benches/blocks/servo_load.tcl`` on copies of the netlists with that replica). Units
  at the replica's density (four 3.75u/0.75u) sat 1.7 to 5.1 mV below it, because the servo's
  tail carries 7 to 14% more than I0/2 against the replica's current, more when hot. A single
  1u/20u tail in place of the two I0 units carried still more (10 to 20.5 mV below). Units 9%
  wider than the density gives (4.1u/0.75u, sixteen a side, four in series by four in parallel
  for area) sit between -1.28 and +1.31 mV, so the 1 mV aim is missed by 0.3 mV at ss_cold,
  0 C and at ff_hot, 70 C. The spread follows the tail's drift with temperature, not the loads,
  and stays open. Against this branch's reference (40u/0.75u replica) the same loads sit 33 to
  45 mV under vrst, so they must land with the new replica. The function bench at tt read
  0.38% FS with the zero and the old loads, 3.76% FS on this branch, and 1.52% FS with the
  new loads and a copy of the reference at the new replica.

Stability
---------

The stability bench judges every feedback loop at operating points read from one transient of
the whole circuit: the M5, y and x nulls of both ranges, the points (+0.9, +0.9), (-0.9, -0.9)
and (-0.9, +0.9) Ib in both ranges, and the denominator at 0.6 Ib in divider mode. Each loop is
broken at the gate of its amplifier input and judged by double injection, at the read state
held through 1e12 H. The least margin of each group over both ranges and every read, with the
servo's 30 pF hold and 2.1 Mohm zero, on this branch's circuit (extracted core):

========================================  ======  =======  ======
Loop                                      tt      ss_cold  ff_hot
========================================  ======  =======  ======
TIA                                       36.9    16.6     72.7
Pin regulation, x, y and denominator      76.1    77.8     71.4
Drain and copy regulation                 79.6    81.1     80.6
Node B                                    67.0    71.1     61.6
Servo, M5 null                            111.6   98.6     112.9
Servo, y null                             86.7    87.3     87.3
Servo, x null                             85.1    87.1     80.4
vmid driver                               78.5    76.0     78.6
vclamp driver                             59.7    55.0     61.8
========================================  ======  =======  ======

- **Bench on another circuit.** The first bench fed its blocks through ideal buffers and
  currents and typed levels that the circuit has left (a 60 nA copy diode, node B at 120 nA,
  clamps of 1u/0.5u at 3/7 of vdd), so its 24.6 deg at ss_cold and 58.8 deg at ff_hot did not
  describe the circuit. The bench was rebuilt as above. It takes about 9 to 11 min of CPU at
  one corner, 5.5 min of it the transient.
- **List index in the control language.** ngspice returns an empty element for
  ``$list[$stand_in]``, whose index variable has an underscore in its name, while
  ``$list[$number]`` works. The first full run therefore judged every read at the last read's
  levels and put the servo's loops nowhere. The bench's index variables have no underscore.
- **Failed measure.** A ``meas`` for a second 0 dB crossing that found none made signoff report
  the row as not measured at ss_cold, since a failed measure keeps an old value. The bench now
  counts the falling crossings first and measures only those that exist.
- **TIA at the low range, vout high.** At ss_cold the TIA loop reads 16.6 deg at (-0.9, -0.9)
  Ib, 29.3 deg at (+0.9, +0.9) and 35.8 deg in the divider point, against 95.6 deg with vout
  low. Its gain falls through 0 dB at 96 kHz with 106 deg of margin, then rises to +1.7 dB near
  400 kHz and falls again at 506 kHz at -163 deg. The closed-loop transimpedance at node A, read
  at the same operating point with no break, peaks 15 dB over its slope at 500 kHz, so the
  resonance is in the circuit and not in the method. A 1 ohm short across the low-range Cf
  switch left it unchanged. At tt the same loop reads 36.9 deg. A small-step transient in a
  copy of the function run at ss_cold (0.3 nA for 30 us into node A at (-0.9, -0.9) Ib, 1 us
  maximum step) showed a smooth response with about 30% overshoot and no ringing, but that
  step cannot resolve 500 kHz, so it neither confirms nor clears the reading. No attempt on the
  TIA has been made yet. Open.
- **vclamp driver during the FG reset.** With the clamps closed on the diode nodes the vclamp
  follower reads 55.0 to 56.8 deg at ss_cold and 59.7 to 60.5 deg at tt, against about 71 deg
  when they are open. With a copy of the reference at the 15u/0.75u replica, where vrst and with it
  the floating gates sit 35 mV lower during the reset, it reads 72.2 deg at ss_cold. Open until
  the replica lands.

Benches
-------

- **Clock breakpoints.** A pulse source keeps setting breakpoints even when the clock is gated
  off, so the 100 ms drift run took 828 s at one corner. The clock source now stops after a
  given number of pulses (42 s).
- **Convergence after power-down at ff_hot.** The function bench stops with "timestep too
  small" at vmid 45 us after pd falls at ff_hot. Tighter abstol and vntol let it finish
  (14.9% FS) but took 2 min 43 s, over the limit for one bench, so they are not set. With
  the receivers' pins held at vmid by thick-oxide amplifier loads, the same bench finishes at
  ff_hot without them (6.1% FS before the offset nulls). The cause was found later in the vmid divider's
  floating series nodes (Reference, "vmid's wake from power-down at ff_hot").
- **Error lines unseen by the test runner.** The runner's pattern used ``\b``, which is a
  backspace in Tcl, so ngspice's ``Error`` lines never matched and the cases that must fail
  failed only through a missing figure. It now uses ``\y``.
- **Noise operating point.** The supply ramp put vdd at 0 V at the ``op``, and ties of 1 Tohm or
  10 Gohm did not converge (Newton, gmin and source stepping and the transient op all failed).
  The supply is altered to its final value, the control lines are tied through 1 ohm, and the
  gates and holds through noiseless 1 Gohm ties.
- **Noise run voided by the cosimulation.** With the offset nulls the ``op`` after the transient
  reinitialised d_cosim, and Icarus runs its simulation only once in an ngspice process ("This
  VVP simulation has already run"). A second circuit that still holds the sequencer fails the
  same way. The op and .noise now run in a second circuit loaded with ``source``: run.sp behind
  an empty sequencer, the control lines on sources and every other node of the device held at
  its read voltage through 1e12 H. The whole device had no DC solution with the 1 Gohm ties or
  with nodesets at the read state, and the transient-op fallback started from the failed
  iterate and once converged at vdd = 0 V (88.4 dB, a false figure). The inductors are shorts
  at DC and open in the noise band, where the floating gates float as on the chip. At tt the
  bench reads 49.1 dB (``signoff sim ... noise --corner tt``, schematic with the extracted core).

- **Static bench's first point unsettled.** The static row read 5.8% FS at tt and 11.8% at
  ss_cold, both at the first point of the low-range grid, a step from the origin to -0.9 Ib on
  both inputs held 115 us. In a copy of the run at ss_cold both diode nodes, at 0.1 K*Ib, were
  still moving 0.1 V in 20 us inside the window, while every later point had settled. That
  point is now held 0.4 ms, and the row read 4.27% at tt and 4.01% at ss_cold.
- **Static bench's points held too short.** With the denominator's K set low the static row
  read 6.16% FS at ss_cold at (+0.9, -0.9) Ib, where the function bench reads under 1%. A copy
  of that run with the pins and diode nodes saved showed each full-scale step moving the
  receivers' pins 20 mV off vmid, returning with a time constant near 40 us, and the error at
  that point still falling from 13.7 to -6.1% FS over the point's 120 us (n6 overshooting to
  0.94 V). Every point is now held 200 us (the first of each grid 0.4 ms), and the row read
  4.21% FS at ss_cold and 4.58% at ff_hot. The bench takes about 30% longer.
- **Bench speed with the nulls.** The nulls add 66 cycles before ready and a flip of the test
  current every two cycles, and the circuit has grown to about 820 PSP devices (151 in the
  extracted core). One millisecond of the function bench during warm-up takes 44 s (2,900 time
  points, 12 ms of device load a point), against 32 s before, and the whole function bench takes
  10 min at tt. reltol 1e-3 stopped with "timestep too small". A copy of the function run to
  5.5 ms puts 17,500 points in it, 18 ms each. In the nulls each clock edge that switches the
  servo or a test current takes 60 to 100 points within 100 ns. The XSPICE bridges make ngspice
  cut trtol to 1. With xtrtol=7 a run to 2.2 ms took 20% fewer points and 22% less time and
  moved the trims by 0.01 mV, but the whole function run stopped at 98 us with "timestep too
  small" at vmid, so the option is not used. A maximum step of 10 us instead of 1 us saved 10%
  and moved the (+0.9, +0.9) point by 0.4% FS. KLU was slower than Sparse on the same window.
  A copy of the feedthrough run at tt to 2.6 ms (8,602 points, 141 s) puts 4,111 of its points
  in the first 5% of the clock period and 1,286 at the falling edge. A clock made of a sine at
  the pin, squared by the input bridge, sets no breakpoints, but the run took 8,804 points and
  136 s: the points follow the sequencer's own output edges and the switching they cause, not
  the clock source. xtrtol of 2 and 3 took 11% and 15% fewer points and moved vout by under
  35 uV at 2.6 ms; ``rusage all`` on the first 0.6 ms puts 86% of the time in device load
  (4.2 ms an iteration, 2.8 iterations a point), so neither option nor solver can give the
  twofold saving that the 30-minute aim needs. Open.

- **Ammeters against the DC stand-in.** With zero-volt ammeters on the diode feeds the noise
  bench's operating point failed at tt (singular matrix at the holds of n2 and n6_feed): each
  ammeter closed a loop of voltage sources and 1e12 H holds. The far side of each ammeter is now
  left unheld by ``noise_pins.tcl``, in the noise and stability benches.
- **xtrtol after the wake was mended.** With vmid's divider mended, xtrtol=7 no longer stops
  the function or static benches at ff_hot. On a trial copy of the configuration the function
  bench at tt took 171 s of CPU against 178 s without it (1.36 against 1.24% FS), and the static
  bench at ff_hot finished at 3.59% FS against 3.50%, with no clear saving while the machine was
  shared. The option is not set.
- **Longer steps after ready in the drift benches.** With the maximum step raised from 100 us
  to 1 ms the drift bench at tt, 70 C read 13.8% FS against 0.50% FS with 100 us (a copy of
  the same run with vout written out): vout crept 31 mV over 50 ms, because the floating
  nodes' charge is not held over such steps. The run still took 12,879 time points against
  13,774, since nearly all of them fall in the reset sequence. drift_long with 10 ms steps
  stopped at 0.46 s with "timestep too small" at vmid. Both benches keep 100 us.

Supply after reset
------------------

- **Supply step after the reset (findings 32 and 47).** The supply bench on the circuit before
  the repairs (merged devices, vb on vclamp, the old trim) read 12.7% FS at ss_cold after the
  step from 1.08 to 1.32 V, at (+0.9, +0.9) Ib, and 13.1% FS at ff_hot after the step from
  1.32 to 1.08 V, at (-0.9, +0.9) Ib. With vb on vdd and the trims that give zero output at
  zero trim it reads 3.08% FS at ss_cold and 3.84% FS at ff_hot, both ways (``signoff sim
  signoff/oravel.toml supply`` on the merged circuit). What is left of the trims' move is the
  trim gate's capacitance to vss dividing the step against its hold (``trim_supply`` block
  bench). Met.

Open limits
-----------

- **Feedthrough.** 36% FS (hv K mirror) and then 28% FS (cascoded thin-oxide K mirror) at
  mean plus 3 sigma over 30 samples at ss_cold, against 10%. With the offset nulls the same run
  gave a mean of 1.69% FS, sigma 0.90 and mean plus 3 sigma 4.39% FS before the last receiver
  changes, and 1.96% FS, sigma 0.96 and 4.84% FS in the clean-clone sign-off run. Met.
- **THD at ss_cold.** The attempts so far: the three in the receiver section (3.0, 2.44, 1.95%
  at tt), then K = 8 (2.77% at ss_cold), shorter K mirror cascodes (1.94% on the schematic core),
  then the extracted core (2.07% with the regulated cascode, 2.20% with the nulls). A layout with
  the gate lines 1.2 um off their shields cut the gates' wiring to the supplies from about
  230 fF to 120 fF and gave 1.99% at ss_cold, but the whole-circuit static error at ff_hot went
  from 5.9% to 10.6% FS (5.3% with the lost capacitance put back on a copy of its netlist), so
  that layout was not taken. Not met on the extracted core.
- **bw_high at ss_cold.** 31.8 kHz on the first circuit, 32.0 kHz with the new subtractor and
  receivers, 36.1 kHz with the high-range Cf cut from 0.65 to 0.45 pF. Probes put the slow poles
  at the M4 diode node and the K mirror's input. With the input weight raised to 0.35 the old bench read 40.9 kHz at ss_cold.
  The bench now drives each input about its origin with the other at 0.9 Ib, where the trough
  helps less than at the old 0.5 Ib point, and normalises to a settled step: 34.7 kHz at ss_cold
  (51.4 at tt, 85.5 at ff_hot), with the gain at 0.78 at 30 kHz and 0.45 at 60 kHz, two poles
  near 40 kHz. Not met.
- **Divider.** Before the nulls the remaining error was a term linear in the inputs (7.9% at tt).
  With the nulls the sign-off run read 7.54% at tt, 3.92% at ss_cold and 20.1% at ff_hot.
  Drain ammeters on copies of the divider run at ff_hot found thin-oxide mirrors carrying only
  2.6 to 9 times their own off current there, so their copies followed their drain voltages.
  The iden receiver's copy ran 7 to 13% high, M2 1 to 6% high, and the signal receivers' trim
  tail 1.44 to 1.59 times Iden, each by a different amount at each denominator, which the nulls
  at 0.8 Ib cannot follow. The iden receiver's units are now 2u/80u (the same area), its copy
  units' drains are held at d by their own amplifier, and its add switch is thick-oxide:
  16.4% at ff_hot and 6.44% at tt. With the receivers' trim tail and copy return switch
  thick-oxide as well, a copy of the run read 9.2% and 5.25%, and the sign-off configuration
  6.02% at ff_hot, but the function bench then stopped at ff_hot with "timestep too small" at
  vmid 60 us after power-down. With 1u/40u tail units the divider read 8.70% at ff_hot and
  2.24% at tt, but vout at ss, 70 C settled 4.4 mV between 5 and 20 ms after ready, and the
  drift row read 2.16% FS against 1% (0.77% with 1u/10u units on a copy of that run). The
  tail stays at 1u/10u and the copy return switch is thick-oxide. What is left at 0.8 Ib is
  the common gain deficit (above). The trim is now thick-oxide with an output that is zero at
  zero trim (Receiver), and the divider at ff_hot read 5.83, 6.20 and 6.78% at 0.6, 0.8 and
  1.0 Ib: flat over the denominator, but with a common error that the vrst replica's change
  brings with it on the 240u core (10.4% at tt and 15.8% at ss_cold). With the redrawn core it
  read 5.31% at ff_hot, 6.02% at tt and 11.6% at ss_cold, and the function bench at ss_cold
  showed a term of about 2.4% FS linear in each input with one sign in both channels. That is
  the servo's loads sitting off the new vrst (finding 40). With the loads at the replica's new
  density (four 3.75u/0.75u units, a change to the servo made on a copy), the divider read
  1.04% at tt, 4.22% at ss_cold and 2.56% at ff_hot, and function 1.41% FS at ss_cold.
- **Stability.** The least margin at ss_cold, 24.6 deg, is the servo's loop through M5 during
  the M5 null, crossing at 3.5 kHz against the pole of M5's reset pair near 6 kHz at 1.08 V.
  Three attempts slowed that null. Eight I0 units in series (1.25 nA) gave 62 deg at ss_cold,
  but the loads then sat 50 mV off their density and the bench's operating point stayed 5.7 mV
  off at ff_hot. Four half-width units gave 64 and 67 deg at ss_cold, but the bench's operating
  point failed at ff_hot. A 2.5 nA tail on half loads, with the hold doubled to 30 pF, gave 65
  deg at ss_cold and 84 to 87 deg at tt and ff_hot, but the operating point failed at ss_cold.
  With a 1 ms supply ramp it converged 27 to 32 mV off, still unsettled after 100 ms. The
  servo stays at 5 nA and 15 pF. At ff_hot the least margin, 58.8 deg, is the TIA's at the
  high range and the positive end of the swing, not the servo's. A Miller
  capacitor of 0.34 pF instead of 0.29 pF gave 59.1 deg, so it was not kept. Not met.
- **Drift.** With the trims' holds in the circuit the sign-off run reads 0.43% FS at ss and
  0.32% FS at ff, 70 C, against 1%. The stretch row over 1 s reads 109% and 43% FS.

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

Subtractor
----------

- **Copy set by a common-gate device.** The first subtractor took node A's copy through a pMOS
  common-gate device whose source was node A. Its current then followed the 1.8 mV between
  nodes A and B, 4.4% of I_B. It is now a stacked-diode cascode, so the copy is set by the
  bottom unit and both bottom drains sit at one level.
- **Triode mirror.** sg13_lv_nmos at W/L 10 carried 120 nA at 48 mV of gate voltage, so the
  diode and its copy worked in triode. The units are 4u/40u, at about 0.25 V.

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

Benches
-------

- **Clock breakpoints.** A pulse source keeps setting breakpoints even when the clock is gated
  off, so the 100 ms drift run took 828 s at one corner. The clock source now stops after a
  given number of pulses (42 s).
- **Convergence after power-down at ff_hot.** The function bench stops with "timestep too
  small" at vmid 45 us after pd falls at ff_hot. Tighter abstol and vntol let it finish
  (14.9% FS) but took 2 min 43 s, over the limit for one bench, so they are not set. Open.

Open limits
-----------

- **Feedthrough.** 36% FS (hv K mirror) and then 28% FS (cascoded thin-oxide K mirror) at
  mean plus 3 sigma over 30 samples at ss_cold, against 10%. The K mirror's ratio dominates:
  one unit against six at about 2% each, and the standing bias doubles the current that the
  ratio error applies to. No attempt at the limit itself has been made yet.
- **Divider and drift at ss_cold.** Measured, not yet worked on.

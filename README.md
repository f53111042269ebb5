# oravel

oravel is a four-quadrant analog multiplier and two-quadrant divider for IHP SG13G2, made for
the beam weight of a two-microphone hearing aid. It takes two bidirectional signal currents of
up to 0.9 Ib and gives

    vout = vmid + Rf * Iin1 * Iin2 / Ib,   full scale 0.81 * Ib * Rf

about mid-supply, in all four quadrants. In divider mode the denominator Ib comes from the
iden pin. The range pin selects Ib of 10 nA or 40 nA and scales Rf by four, so full scale
holds. The core is a translinear loop of sg13_hv_pmos floating-gate devices in weak inversion,
with predistorted input capacitors after Rodriguez-Villegas and Alam, "Ultra low power
four-quadrant multiplier/two-quadrant divider circuit using FGMOS" (sections 3 and 4). Every
offset that is linear in one input is nulled at each reset, with no stored code.

```
 clk rst_n fg_reset pd range div
        |
   oravel_seq (RTL, cosimulated) -- en mute clamp rst_fg rst_line hold nulling inject_x/y chop
        |                           blank drive_x/y tie_x/y range_q div_q --> ready
 iin1 --> oravel_in (trim x) --K(Iin1+Ib)--> n4 --+
 iin2 --> oravel_in (trim y) --K(Iin2+Ib)--> n6 --+-- oravel_core --M3+M7--> node A --> oravel_tia --> vout
 iden --> oravel_den --------K*Ib or K*Id--> n2 --+   (FG loop,   --M1+M5--> node B --> oravel_sub
                                                      drawn)          oravel_sub sinks node B's copy from node A
 oravel_ref: I0, Ib, pden, vmid, vclamp, vrst, ibout
 oravel_servo: one integrator of vout - vmid, switched to M5's line, then the y trim, then the x trim
```

## Results

Figures from one `.ci/run` in a clean clone of commit a866ff7 on 2026-12-25, with an empty HOME,
alone on 8 cores: rc 0 in 54 min (3,247 s, 393 CPU-minutes). The whole circuit
(`signoff run signoff/oravel.toml`) ended SIGNOFF OPEN, every failing row being on the pending
list; the drawn core alone (`signoff run signoff/oravel_core.toml`) ended SIGNOFF PASS. Every
whole-circuit figure is the extracted core with the schematics of every other block (signoff
labels these rows "schematic" because the other leaves are), at the locked corners: tt (1.2 V,
27 C), ss_cold (1.08 V, 0 C, slow process and passives) and ff_hot (1.32 V, 70 C, fast). Rows
that name no range give the worse of the two ranges. Later commits change documents, and fold
the supply, start-up and feedthrough measurements into loops over their blocks; after that, the
tests pass unchanged and reruns of startup at tt and supply at ss_cold gave the same figures.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, four quadrants and origin | <= 5% FS | 1.24 | | | met |
| function | <= 5% FS | 1.24 | 1.41 | 3.52 | met |
| static_error | <= 5% FS | 1.72 | 1.24 | 3.51 | met |
| thd, low range | <= 2% | 1.26 | 1.63 | 1.29 | met |
| bw_low | >= 12 kHz | 21.9 | 14.8 | 34.7 | met |
| bw_high | >= 40 kHz | 51.4 | 34.7 | 85.5 | missed at ss_cold |
| feedthrough, both ranges, mean + 3 sigma of 30 samples | <= 10% FS | | 6.10 | | met |
| divider_error | <= 5% | 1.54 | 4.33 | 3.28 | met |
| drift, 1 ms to 100 ms, 70 C, largest excursion | <= 1% FS | | 0.65 | 0.21 | met |
| power, low range, analog blocks | <= 1.5 uW | 1.42 | | | met |
| stability, least phase margin | >= 60 deg | 32.4 | 15.2 | 50.3 | missed |
| startup, whole circuit | <= 500 us | 250 | 385 | 234 | met |
| supply_step (project's row), both ways | <= 5% FS | | 3.08 | 3.84 | met |
| dynamic_range (stretch) | >= 40 dB | 48.6 | | | met |
| drift_1s (stretch), 70 C | <= 1% FS | | 6.65 | 17.2 | missed |
| model_thd | <= 0.3 pp | | | | no model yet |
| logic_bench, failed checks | 0 | 0 | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | met |
| flow_setup, worst slack | >= 0 ns | 18308 | | | met |
| flow_hold, worst slack | >= 0 ns | 0.104 | | | met |
| flow_drc, route violations | 0 | 0 | | | met |
| core_static, core alone (extracted) | <= 5% FS | 2.83 | 1.73 | 3.94 | met |

The drawn core has zero DRC errors and matches its schematic, and its input weight w, printed by
the core bench from the extracted netlist, is 0.364 at tt, 0.375 at ss_cold and 0.352 at ff_hot
(0.252 before the redraw); the core alone's gain is -1.77, -1.42 and -2.21%. Feedthrough per
range over the 30 samples: low range mean 2.47, sigma 1.27% FS, high range mean 2.02, sigma
0.87% FS. All three planted faults are caught: the diode input drawn at full Cin (the core
bench), the hold closing on rst_line's edge (logic bench) and the clamps' substrate tie too far
(the core's rule check).

The least stability margins are the TIA at the low range with vout high (15.2 deg at ss_cold,
32.4 at tt) and the vclamp driver during the FG reset (50.3 deg at ff_hot); the servo's three
loops read 72 deg or more. The flow puts the sequencer at 121 nW at tt with its clock running
after ready and 42 nW of leakage with it stopped, so the whole IP draws 1.54 uW with the clock
running and 1.46 uW with it stopped, against 1.5 uW.

The bandwidth rows hold for the input source that the Ports table names. A 2 pF source fails
bw_high at tt.

**Bench time.** CPU seconds of one run at tt, from `signoff sim signoff/oravel.toml BENCH
--corner tt`, before this change (commit ae1a847, the machine otherwise idle at first) and after
it (commit efdf5c1, with eight to eleven simulations sharing the machine, which inflates CPU
time somewhat; noise and stability rerun after the ammeter fix):

| Bench | Before | After | Note |
|---|---|---|---|
| function | 526 | 178 | one block; the power-down cycle moved to static |
| static | 554 | 431 | now with a power-down and a whole sequence before the high range |
| thd | 296 | 198 | |
| bw | 506 | 483 | now both inputs at both ranges |
| divider | 240 | 185 | |
| power | 270 | 260 | |
| startup | 15 | 88 | now the whole circuit |
| stability | 174 | 752 | rebuilt on the whole circuit, 13 reads, 92 loops |
| noise | 234 | 185 | |
| drift | 234 | 196 | |
| drift_long | 314 | 262 | |
| feedthrough, one sample | 245 | 405 | now both ranges |
| supply | | about 400 | new, ss_cold and ff_hot only |

Parallel units merged into multi-finger devices cut the leaf netlists outside the core from 698
to 512 instances (each signal receiver counted twice)
and the extracted core from 151 to 87 MOS devices. The sign-off run still takes 54 minutes
against the 30-minute aim, mostly feedthrough's 30 samples at both ranges; that stands in
`signoff/pending`.

## Quick start

Two commands do all of the set-up on a machine of this kind (Debian, with the EDA tools and
the IHP SG13G2 PDK under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make typical` | builds the netlists, the layout and the sequencer, runs every typical-corner bench side by side on the machine's cores, saying which bench is running, and prints one table of rows, figures and limits; it fails only where a bench could not run |
| `make test` | runs the tests of the project's own measurement code |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on both
configurations (`signoff/oravel_core.toml`, the drawn core alone, and `signoff/oravel.toml`, the
whole circuit), and prints `signoff/pending`.

The project needs `signoff`, the sign-off command installed on this machine. It runs every
bench at the locked corners, with fixed-seed mismatch where a row asks for it, and holds each
figure to the specification. Its last line is the verdict. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list. Besides `signoff`,
the build uses ngspice, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys and
OpenROAD-flow-scripts, all as
installed on this machine, and Debian's `tcl` and `patch`, which `make` installs where they
are missing.

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| iin1, iin2 | analog in | +-0.9 of the Ib read at ibout, pin at vmid, source 200 Mohm or more, 1 pF or less to vmid | signal currents, positive into the pin |
| iden | analog in | 0.6 to 1.0 of the Ib read at ibout, pin at vmid, source 200 Mohm or more, 1 pF or less to vmid | denominator in divider mode |
| vout | analog out | vmid +- 0.81 Ib Rf | product, load 2 pF |
| vmid | analog out | vdd/2 | reference for the sources and the ADC |
| ibout | analog out | Ib | copy of Ib, sourced into the pin |
| clk | digital in | 32.768 kHz | sequencer clock, may stop once ready is high |
| rst_n, fg_reset, pd | digital in | | power-on reset, reset request, power-down |
| range, div | digital in | | Ib of 10 nA or 40 nA, divider mode |
| ready | digital out | | reset sequence complete |

In divider mode the denominator and both inputs are fractions of the Ib that ibout gives at the
same supply and temperature. A denominator taken as a fixed fraction of 10 nA fails the divider
row at ff_hot.

## Design

- **Core** (`oravel_core`, drawn). Seven 120u/0.75u sg13_hv_pmos devices (W/L 160) run at
  80 nA in both ranges. M1, M3 and M7 share the floating gates of M2, M4 and M6, and M5's gate
  carries a dummy. Each pair is one diffusion of 16 fingers of 15u with end dummies, drains
  ordered ABBA. The input capacitors are 7.6u cap_cmim units in a 5 x 7 common-centroid array,
  four units to an input of 351 fF. Each gate line runs between the tracks of its own two
  inputs, so its wiring adds to its inputs alike and no vdd shield is needed, and the input
  weight w is 0.351 to 0.375 (core bench, extracted). Diode inputs are Cin - C_GD with C_GD put
  back to vdd (a 7.19u part-unit and a 2.18u cell), where C_GD is 10.2 fF read from the drawn
  device's own extraction. vb, the bias devices' second inputs, is tied to vdd, so the loop
  follows the supply after the reset. Every gate is reset through a series pair of
  sg13_hv_pmos switches whose midpoint is held at the line once the pair opens, and the
  gate-side switch's well sits on the floating gate. The layout is written by
  `layout/oravel_core.tcl` (Magic) and its picture is `doc/oravel_core_layout.png`.
- **Signal receivers** (`oravel_in`, x and y). A common-gate pMOS under a small amplifier holds
  the pin at vmid. Ib and a standing Ib are added at the pin, and the standing part is returned
  at the output, so the pin device and the K mirror never run below 1.1 Ib. The K mirror (8 at
  the low range, 2 at the high range) is cascoded sg13_lv_nmos in 1.6u/25u units under a 3u/2u
  output cascode, and an amplifier holds the output units' drains at the input unit's level.
  Each receiver has a test-current switch (+-Ib/2 from pden units) and a trim on a held 10.6 pF
  gate: a thick-oxide pair at W/L 120 on a thick-oxide tail of 9/16 Iden, one side mirrored
  into x and the other out of it, so the trim adds nothing at zero trim and up to +-Ib/2 at
  full steer, whatever the supply does after the reset.
- **Denominator receiver** (`oravel_den`). The same pin regulation and K mirror with long units
  (2u/80u, four times the area) and no standing bias, its copy units' drains held at the input
  unit's level by their own amplifier. It is muted in multiplier mode, where it gives M2
  K*Ib from pden, and in divider mode it takes the iden pin and its copy feeds pden. Its input
  and copy units are 2.035u wide, so its K is 1.72% under the signal receivers' and the
  product's gain 1.75% higher.
- **Subtractor** (`oravel_sub`). A common-gate pMOS in its own well holds node B at vmid over a
  self-cascode nMOS mirror that sinks node B's current from node A.
- **TIA** (`oravel_tia`). A two-stage Miller OTA with a 3.1 Mohm rhigh string (six segments of
  0.5u/160u) and Cf of 1.98 pF at the low range and 0.45 pF at the high range.
- **Servo** (`oravel_servo`). One integrator of vout - vmid with an 8u/16u input pair. Its
  output goes to M5's reset line during the FG reset, then to the y trim and the x trim, each
  through its own series pair with a held midpoint. It runs on a 5 nA tail in all three nulls.
  Its mirror loads, each sixteen 4.1u/0.75u units, sit at the vrst replica's density, so the
  diode sits within 1.3 mV of the held lines. M5's hold is 30 pF with a 2.1 Mohm rhigh string
  in series, whose zero sits at the pole of M5's reset pair. In the trim nulls its mirror is
  swapped with the test current's sign.
- **Reference** (`oravel_ref`). A weak-inversion beta multiplier with start-up gives I0 = 10 nA,
  Ib, the bias lines, class-AB vmid and vclamp followers, the vrst replica (15u/0.75u at I0, the
  core's density) and ibout. vmid comes from two long single diodes, whose wake from power-down
  no longer drives floating series nodes outside the rails. vclamp sits at vdd/2 like vmid.
- **Sequencer** (`rtl/oravel_seq.sv`). The sequence below, under ngspice's d_cosim with Icarus
  in every bench, its outputs reaching the analog blocks through sg13g2_buf_1 cells.

The reset and null sequence, in cycles of clk (32.768 kHz):

| Phase | Cycles | What happens |
|---|---|---|
| warm-up | 17 | after en rises or rst_n is released; switches closed, servo on M5's line |
| FG reset | 32 | inputs muted, diode nodes clamped, trims reset to zero |
| freeze | 2 | rst_fg opens, rst_line a cycle later, hold a cycle after that |
| null y | 32 | test current +-Ib/2 in x, sign + + - - from the first cycle, servo on the y trim |
| freeze | 1 | servo output opens before the trim's midpoint tie closes |
| null x | 32 | test current in y, servo on the x trim |
| freeze | 1 | as above |
| settle | 4 | test current off, mutes released, then ready |

Ready rises about 124 cycles (3.8 ms) after rst_n. pd acts without a clock and leaves a reset
pending, ready is low while range or div differs from its latched value, a rising edge of
fg_reset starts the sequence again, and clk may stop once ready is high.

Each schematic leaf is written by the Tcl script of the same name in `xschem/`, carries named
wire-load estimates (CW instances), and is netlisted by the Makefile into `build/netlist/`. The
top level, `spice/oravel_top.spice`, is hand-written. The whole-circuit benches simulate the
extracted core and the schematics of every other block.

## Verification

Benches are plain ngspice decks in `benches/`, sharing `benches/harness.spice`: a supply ramp,
digital pins through 1 kohm with 5 ns edges, Norton sources of 200 Mohm and 1 pF returned to
vmid and scaled to the Ib read at ibout, 2 pF on vout, and a replica of the feedback resistor
from which Rf is read. Floating gates have no DC solution, so every bench starts from a supply
ramp in transient and runs the sequencer's reset. Each bench's measurement is a file in
`benches/measure/`, and `tests/` feeds the same files signals with known answers. Every stimulus
time counts from one sequence length in the harness.

The drawn core has its own configuration with one bench, `benches/core.sp`: the core alone, its
vclamp, vrst and vmid taken from the reference's netlist, its diode nodes fed K*(Ib + Iin)
through the receivers' output admittance (`benches/blocks/in_output.sp`) and nodes A and B held
at vmid through 5 kohm. It prints the core's error, its gain, and the input weight as the
circuit sees it (the move of fg5 over the move of n4 + n6 between (-0.9, -0.9) and (+0.9, +0.9)
Ib). `layout/rules.py` measures LU.b and the wide-metal spacing on the core's GDS (`make rules`),
with drawn cases in `tests/rules_tests.py`.

The measured definitions that the rows depend on:

- **Bandwidth** (`benches/bw.sp`). Each input in turn is driven about its origin with the
  other at 0.9 Ib, at both ranges. Bursts of 0.05 Ib at each frequency are projected on their
  own sine and cosine and normalised to the larger of K*R*dI*0.9 (R from the replica, Ib read at
  ibout) and a step of the same size settled for 250 us. The worse input gives the row. The
  stimulus and the measurement are generated from one schedule by `benches/bw_schedule.tcl`.
- **Drift.** The largest excursion of vout from its value 1 ms after ready over the whole
  window, not the difference of two points.
- **Start-up** (`benches/startup.sp`). The whole circuit from the supply ramp: the time at
  which ibout and the three diode feeds into the core (zero-volt ammeters in the top level)
  last enter their 2% bands, and the same after a power-down (`wake_us`).
- **Feedthrough.** Both ranges in one run, a range change restarting the nulls, the worse range
  printed.
- **Supply** (`benches/supply.sp`, the project's own row `supply_step`). After the reset the
  supply moves 0.24 V toward the other end of its range over 1 ms (up from 1.08 V at ss_cold,
  down from 1.32 V at ff_hot), and the origin and the four quadrant points are read. A
  power-down then starts a new reset at the moved supply, the supply returns, and the points
  are read again. The worse of the two ways is the figure.
- **Stability** (`benches/stability.sp`). The whole circuit as built runs both sequences in one
  transient and stops at 13 reads: inside each null of both ranges, at three quadrant points
  of both ranges and at the divider's 0.6 Ib point. Each read is loaded again through the noise
  bench's DC stand-in, and every loop is broken at the gate of its amplifier's input
  (`benches/stability_breaks.tcl` writes the broken copies) and judged by double injection.
  Each loop's margin is printed, and the least is the row's figure.
- **The sequencer's power** comes from the flow at tt after ready (`flow/run.sh`,
  `flow/power_figures.sh`), with the clock running and with it stopped. d_cosim draws no supply
  current, so the power bench reads the analog blocks alone.

The noise bench runs the reset in transient with the sequencer cosimulated, then loads the same
deck a second time with the sequencer replaced by sources at the read levels and every other
node held at its read voltage through 1e12 H, and runs .op and .noise there (`benches/noise_op.sp`,
`benches/noise_pins.tcl`). The holds are the DC stand-in for the floating gates and holds: a
short at the operating point and open in the noise band. It is an estimate from .noise, since
ngspice has no periodic noise analysis.

The leak of one reset pair (`benches/leak.sp`, run by
`signoff sim signoff/oravel.toml leak --corner CORNER --at temp=70`, schematic, with the
gate-side well on the gate) against the voltage between the gate and its held midpoint, as
current into the gate in fA:

| Corner at 70 C | 0 mV | 27 mV | 54 mV | 60 mV |
|---|---|---|---|---|
| ss (1.08 V) | 0.00 | -0.96 | -1.76 | -1.93 |
| ff (1.32 V) | 0.00 | -1.40 | -2.69 | -2.98 |

After a reset the four gates sit about 0, 27, 27 and 54 mV from their lines at the drift
bench's point. The part of the leak that does not cancel round the loop, L(0) + L(54) - 2 L(27),
is +0.16 fA at ss and +0.11 fA at ff, against the plan's 1.5 fA. Under the signal a gate moves
much further from its midpoint (fg5 up to 0.38 V above it at the trough at ff_hot), which is
why the gate-side well sits on the gate (`doc/failures.rst`).

## Records outside CI

Five records take hours, so they are make targets outside CI. Each names the commit it ran on.

**Feedthrough by block group** (`make feedthrough-breakdown JOBS=4`, `benches/breakdown.tcl`):
the feedthrough row at ss_cold, 30 samples, with mismatch kept in one group of blocks and
switched off (mm_ok=0) in every other device, on the schematic core (`--schematic`), in % FS:

| Group | Blocks with mismatch | Mean | Sigma | Mean + 3 sigma |
|---|---|---|---|---|
| before the nulls (second design review) | receivers | | | 25.6 |
| | subtractor, TIA, servo | | | 10.8 |
| | core | | | 9.2 |
| | reference | | | 3.3 |
| with the nulls, commit ab178ff | receivers (oravel_in, oravel_den) | 5.74 | 1.10 | 9.05 |
| | core | 5.08 | 0.57 | 6.78 |
| | subtractor, TIA, servo | 5.60 | 1.63 | 10.49 |
| | reference | 5.11 | 0.36 | 6.20 |

With the nulls every group reads a mean near 5% FS because these runs use the core's
schematic, whose predistortion is balanced only for the extracted C_GD; the sigmas are the
groups' shares. The sub-group with the servo, whose input pair sets the trims' residue, has the
largest. The reference group was rerun alone after the script stopped on the output group's
missed row (the script now judges a run by its sample figures); the other three are from the
first run on the same netlists.

**Gain sigma** (`make gain-sigma JOBS=3`, `benches/gain_sigma.tcl`): the function bench at
ss_cold with 30 mismatch samples, each printing the gain error of its four quadrant points
(extracted core). On commit ab178ff (before vclamp moved to vmid's level and the denominator's K
was set low, which shift the mean and not the spread): mean -1.94%, sigma 5.01%, from -12.1% to
+10.7%. The worst sample's function error was 17.6% FS against a nominal 1.71%, so the
product's gain spread over mismatch is far larger than its spread over the corners; the
denominator receiver's and the signal receivers' K ratios and Ib are its likely sources, and
no breakdown of it by block has been run.

**Crossings** (not rerun since the redrawn core, the new trims and the servo's zero;
`make crossings JOBS=2`, corners in `signoff/crossings.toml` and
`signoff/crossings_core.toml`): each block's shortest bench once at ss, 1.32 V, 0 C
(ss_cold_high); ff, 1.08 V, 70 C (ff_hot_low); ss, 1.08 V, 0 C with resistors and capacitors at
their best case (ss_cold_passives_bcs); and ff, 1.32 V, 70 C with them at their worst case
(ff_hot_passives_wcs). startup covers the reference, the sequencer and the servo's reset,
stability every loop, function the receivers, core, subtractor and TIA, divider the
denominator receiver, and the core bench the drawn core alone:

On commit c20db02, the figures as each bench prints them (whole circuit with the extracted core,
other blocks schematic; the core bench on the drawn core alone):

| Bench | ss_cold_high | ff_hot_low | ss_cold_passives_bcs | ff_hot_passives_wcs | Limit |
|---|---|---|---|---|---|
| startup, us | 109.2 | 58.2 | 66.8 | 80.5 | <= 500 |
| stability, least phase margin, deg | 55.0 | 58.2 | 41.6 | 67.4 | >= 60 |
| function, % FS | 3.82 | 6.62 | 3.87 | no value | <= 5 |
| divider_error, % | 7.69 | 11.5 | 7.11 | 19.5 | <= 5 |
| core_static (core alone, extracted), % FS | 2.50 | 4.17 | 3.75 | 2.73 | <= 5 |

Every block works at every crossing but one: at ff_hot_passives_wcs the function bench stopped
59 us after power-down with "timestep too small" at vmid, the failure that the function bench
also showed once at ff_hot in an earlier sign-off run. The function row misses at
ff_hot_low, where the loop's gain error (-3.3%) is not centred by the denominator's K; the
stability and divider misses are those of the locked corners. None is mended yet; they stand
in `signoff/pending`.

**Bandwidth against the operating point** (`make bw-operating-point JOBS=4`, commit efdf5c1):
the bandwidth bench with the driven input about -0.85 to +0.85 Ib and the other at 0.9 Ib, the
worse input, whole circuit with the extracted core, in kHz. Where the gain is already under
-3 dB at the lowest burst (12 kHz low, 30 kHz high) the bench gives no figure; the table then
gives the bound and the other range's crossing read from the same run's gains.

| Driven input | tt low | tt high | ss_cold low | ss_cold high | ff_hot low | ff_hot high |
|---|---|---|---|---|---|---|
| -0.85 Ib | 13.6 | < 30 | < 12 | < 30 | 23.2 | 32.8 |
| -0.5 Ib | 19.3 | 36.9 | 13.6 | < 30 | 32.6 | 64.7 |
| 0 (the row) | 21.9 | 51.4 | 14.8 | 34.7 | 34.7 | 85.5 |
| +0.5 Ib | 22.5 | 59.3 | 14.9 | 40.7 | 35.2 | 94.6 |
| +0.85 Ib | 22.7 | 61.0 | 14.8 | 43.8 | 35.4 | 97.8 |

The trough's pole falls with its current, so the bandwidth falls toward -0.9 Ib, where the
driven diode carries 0.1 K*Ib.

**Supply steps after the reset** (`make supply-steps JOBS=3`, commit efdf5c1): the supply bench
at five steps, both ways, whole circuit with the extracted core, worst point in % FS. "Away"
is reset at the corner's supply and read after the step, "back" is reset at the moved supply
and read after the return.

| Step | ss_cold away (up) | ss_cold back (down) | ff_hot away (down) | ff_hot back (up) |
|---|---|---|---|---|
| 0.02 V | 1.37 | 1.50 | 3.58 | 3.85 |
| 0.05 V | 1.34 | 1.26 | 3.51 | 3.77 |
| 0.10 V | 1.38 | 1.15 | 3.43 | 3.82 |
| 0.15 V | 1.99 | 1.64 | 3.34 | 3.82 |
| 0.24 V | 3.08 | 2.75 | 3.29 | 3.84 |

Every step up to the full 0.24 V range meets 5% FS both ways at both corners. The figures include the circuit's own error at that corner
(function 1.41% FS at ss_cold and 3.52% at ff_hot), so no step meets 1% FS in absolute terms.
What the step itself adds, against the 0.02 V step, stays under 1% FS both ways up to 0.15 V at
ss_cold (0.62 points) and at every step at ff_hot; the 0.24 V step adds 1.71 points at ss_cold
going up. A supply monitor that asks for a new reset after about 0.15 V keeps the step's share
under 1% FS.

## Not yet done

`signoff/pending` holds every row that is not met and every part that is not built yet:
bw_high at ss_cold, stability (the TIA at the low range with vout high, and the vclamp driver
during the FG reset), the stretch row drift_1s, the Verilog-A model, its fault and the
datasheet, the crossings (not rerun on this circuit), the power with the sequencer's clock
running, the servo's load level and the trim tail's headroom against the plan's figures, and
the bench time against the 30-minute aim.

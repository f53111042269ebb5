Design review
=============

The plan was reviewed before design by reviewers who had no part in it, a second time later
from the plan and the specification alone, and a third time once the drawn core and the
offset nulls had been measured (rows 27 to 52, with the revised plan's own check). Each finding below is a case that was worked
through the plan, with the fix that the design carries and the run that covers it here. Where
the covering bench exists its figures are in the README; a row that is still missed is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M5 at its 3.61x peak in moderate inversion (W/L 30, core at 4 Ib): about 13% FS at ff_hot,
       high range
     - Blocks static and function
     - Core at 60 nA in both ranges (K = 6 or 1.5, one fixed feedback resistor), FG devices
       240u/0.75u (W/L 320)
     - static bench, both ranges, every corner; divider bench
   * - 2
     - Drain terms: 15 mV on node A or B over the sweep is 5.5% FS per node
     - Blocks static
     - TIA open-loop gain at least 61.8 dB, node B held by a common-gate device under an
       amplifier
     - static bench prints node_a_excursion_mv and node_b_excursion_mv
   * - 3
     - Subtractor polarity: a pMOS mirror adds the outputs, an nMOS mirror on the wrong node
       inverts vout
     - Breaks function
     - nMOS mirror from node B to node A, M3 + M7 on node A, M1 + M5 on node B
     - function bench, four quadrant points with their signs
   * - 4
     - iden pin on a plain diode sits 0.2 V off vmid: 24 to 36% denominator error
     - Blocks divider
     - A third regulated receiver for iden, pin at vmid
     - divider bench prints iden_pin_mv
   * - 5
     - Receiver pin device over 0.7 to 13 nA: 19x in gm, no loop stable at both ends
     - Blocks stability, static, THD
     - A standing Iden through the pin device and the K mirror (1.1 to 2.9 Iden), returned at the
       output from pden units
     - stability bench at -0.9, 0 and +0.9 Ib
   * - 6
     - The K mirror's matched gate line on a 1 Ib log node: 14.5 kHz pole, about 8% THD
     - Blocks THD and bandwidth
     - The standing Iden keeps the node at 1.1 Iden or more, and idle units are switched off at
       the gate. The plan's fixed-bias buffer was not used: with the mirror's input node as the
       second pole it could not be stable at both ends of the swing at nA bias (see failures)
     - thd and bw benches, every corner
   * - 7
     - Feedthrough budget closes at 9.95 to 10.3% FS against 10%
     - Blocks feedthrough
     - Budget reallocated in the plan. Not met yet: the K mirror's ratio dominates
     - feedthrough bench, 30 samples at ss_cold; listed in signoff/pending
   * - 8
     - Feedthrough measured without the origin offset (3.1% FS sigma)
     - Weakens verification, blocks feedthrough
     - The bench takes \|vout - vmid\| at the four points, offset included. A servo nulls the
       origin through M5's gate during reset
     - feedthrough bench; function bench reads the origin right after ready
   * - 9
     - Gate leaks after reset do not cancel (0.36 I_off in the loop sum): 142 uV in 99 ms
     - Blocks drift
     - Gate-side switches 0.6u/1u sg13_hv_pmos held 0.45 V beyond off, with their wells on the
       midpoint, which is held at the line once the pair opens
     - leak bench (ss and ff, 70 C) in the README; drift bench
   * - 10
     - The stability row named only the TIA and the receivers
     - Weakens verification
     - Every loop listed, both ranges, lowest and highest loop current; the servo loop through
       M5 by a stand-in, said so in the bench
     - stability bench
   * - 11
     - Drift benches with a running 32.768 kHz clock: 2 to 70 minutes a corner
     - Overruns CI
     - The clock stops after ready, the clock source stops after its last pulse, and the
       maximum step is 100 us
     - run time of drift and drift_long in the CI log
   * - 12
     - K = 4: the M4 diode node's pole near 65 kHz gives 1.7% THD alone
     - Blocks THD
     - K = 6 at the low range and 1.5 at the high range, fingers sharing drains
     - thd bench, every corner
   * - 13
     - Leaving power-down starts the reset at once, while the reference and the servo are
       still settling; ready rises on a wrong null
     - Blocks function after power-down
     - The sequencer waits 17 cycles (about 520 us) after en rises or rst_n is released, with
       the switches closed and the servo running, before the 32-cycle reset
     - logic bench (cycle counts after rst_n and pd); function bench repeats its points after
       a pd cycle, every corner
   * - 14
     - pd while clk is stopped is never seen, so ready stays high on stale charge; a range or
       div change with clk stopped likewise
     - Blocks function
     - pd clears ready and sets a reset-pending flag without a clock, and only a completed
       sequence clears it; ready is low while range or div differs from its latched value
     - logic bench, both cases with clk stopped
   * - 15
     - Feedthrough 27.8% FS at mean plus 3 sigma (ss_cold): the bias mismatch of each channel
       against the denominator, times the other input; matching alone would need four times the
       core's area
     - Blocks feedthrough
     - Offset nulls at each reset: a chopped test current of +-Ib/2 in one channel while the
       servo trims the other channel's input offset, then the mirror case
     - feedthrough bench, 30 samples at ss_cold; ``make feedthrough-breakdown``
   * - 16
     - At ff_hot the receivers sank about 10 nA more than intended at the origin: function 15%,
       static 16% FS
     - Blocks function and static
     - Leakage rule for thin-oxide devices. The measured causes were a mirror error, not leakage:
       the output units' drains 50 to 90 mV above d, and the pin amplifier's thin-oxide load out
       of saturation. Regulated output cascode, thick-oxide amplifier loads
     - static bench at ff_hot; drain ammeters in doc/failures.rst
   * - 17
     - Divider 24.8% at tt and 116% at ff_hot: the denominator copy does not track Id
     - Blocks divider
     - The denominator receiver is its own cell (oravel_den) without standing bias, and its idle
       copy units are cut at the drain (each leaked 0.2 nA at tt). With the nulls, ff_hot showed
       thin-oxide mirrors near their own off current: the iden receiver's units are 2u/80u with
       regulated copy drains and the copy return switch is thick-oxide. The receivers' trim tail
       stays thin-oxide (two repairs broke other rows), so the row is pending at ff_hot
     - divider bench, every corner; ammeters in doc/failures.rst
   * - 18
     - THD 2.94% at ss_cold, bw_high 31.8 kHz at ss_cold, no crossing found at ff_hot
     - Blocks thd, bw_high, bw_low
     - THD: node probes first, then K = 8 and a short output cascode; bandwidth: burst
       frequencies up to 60 kHz (low) and 150 kHz (high)
     - thd and bw benches, every corner; node probes in doc/failures.rst
   * - 19
     - Node B does not regulate at 450 nA at ss_cold (stacked diodes under vmid); the servo loop
       has 25 degrees at ss_cold; the stability figure is withheld at two corners
     - Blocks stability, risks static
     - Self-cascode mirror in the subtractor (node B within 0.7 mV). The servo's loop through M5
       keeps 25 degrees at ss_cold: three slower M5 nulls reached 62 to 87 degrees, but the
       bench's operating point then failed or did not settle (doc/failures.rst), so the row is
       pending
     - stability bench, a figure at every corner
   * - 20
     - A common gain deficit of about 3.5% at tt in all four quadrants
     - Risks static and function
     - Found at its cause: the K mirror's output units 2.5% above the input unit (regulated output
       cascode). With the nulls, ammeters at ff_hot put the rest in the loop: the diodes' drains
       swing four times their gates, and their drain-induced barrier lowering lowers the loop's
       exponent, so the gain read -0.7% at ss_cold, -1.9% at tt and -4.2% at ff_hot. vclamp
       moved to vmid's level, and the denominator receiver's K set 1.72% low to centre that
       spread; cascodes on the seven core devices, the repair at the cause, are not built
     - function bench's gain figure and static bench, every corner; ammeters in doc/failures.rst
   * - 21
     - Schematics simulated without estimated wire loads
     - Weakens verification
     - Named wire-load capacitors in every schematic leaf; the drawn core carries its extraction
     - every bench on the schematic
   * - 22
     - No noise bench: .noise has no operating point for a floating gate
     - Leaves dynamic_range unmeasured
     - After the transient reset the deck is loaded again with the sequencer replaced by sources
       and every node held at its read voltage through 1e12 H, then .op and .noise, said so in the
       bench (ties of 1 Tohm to 1 Gohm gave no operating point)
     - noise bench at tt
   * - 23
     - Drift 0.96% FS at ss, 70 C, against 1% before layout; drift_1s 18% FS on no list
     - Risks drift on the extracted core
     - Target 0.5% on the schematic; the stretch row listed while unmet
     - drift and drift_long benches at ss and ff, 70 C
   * - 24
     - A one-sided null cannot settle at ss_cold: its loop gain follows the untrimmed other
       channel
     - Blocks feedthrough
     - Chopped test current with the servo's sign following it, 32 cycles each, holds of at least
       9.4 pF, trims zeroed at each FG reset. A raised servo tail settled each trim within one
       cycle and froze it at the last sign, so the tail stays at 5 nA on loads at the vrst
       replica's density
     - feedthrough bench; stability bench prints the trim loops
   * - 25
     - The denominator receiver's bias error (sigma about 5.8% of Ib) and the K ratios stay as
       the product's gain error after the nulls
     - Weakens accuracy over mismatch, risks divider
     - The denominator receiver has units of four times the area and no standing bias
     - 30-sample function run at ss_cold, gain sigma in the README
   * - 26
     - THD: the K mirror's input at index 0.45 and the M4 diode node at index 0.9 near 84 kHz
     - Blocks thd
     - Node probes first (recorded in doc/failures.rst). K = 8 with R near 3.1 Mohm; the return
       units stay on n4 (off it they shifted K by 3%); the output cascode's gate line shortened
     - thd bench, every corner
   * - 27
     - The bandwidth bench normalised its bursts to a step read 95 us after it starts (14% high at
       the low range, tt) and drove input 1 about 0.5 Ib, a favourable point
     - Weakens verification of bw_low and bw_high
     - Bursts about the origin of each input in turn with the other at 0.9 Ib, the worse printed,
       normalised to the larger of K*R*dI*I2/Ib and a step settled for 250 us; the bandwidth
       against the operating point is a record outside CI
     - bw bench at every corner; tests of the projection on known poles; ``make bw-operating-
       point``
   * - 28
     - The drift figure was the difference of two points, so an excursion that returns between them
       was missed
     - Weakens verification of drift
     - The largest excursion from the 1 ms value over the whole window
     - drift and drift_long benches; tests with a bump and a dip that return
   * - 29
     - The start-up bench ran the reference alone with a few unit gates and judged ibout, which
       pden does not feed
     - Weakens verification of startup
     - The whole circuit from the supply ramp: ibout and the three diode feeds (ammeters in the top
       level) within 2%, and the same after a power-down
     - startup bench at every corner, with tests
   * - 30
     - The stability bench fed its blocks through ideal buffers and typed levels that the circuit
       has left
     - Leaves the stability row unmeasured
     - Rebuilt on the whole circuit as built, bias from oravel_ref, loops through the floating
       gates judged at operating points read in the transient
     - stability bench at every corner
   * - 31
     - The power row leaves out the sequencer, whose d_cosim draws no supply current
     - Risks power
     - The flow reports the sequencer's power at tt, with the clock running and stopped, and the
       README adds it to the power row's figure
     - flow command bench (logic_power_nw, logic_leakage_nw); power bench
   * - 32
     - README figures disagreed with the failure notes, a static figure came from a separate run,
       and the datasheet was on no list
     - Weakens the record
     - Every figure from one clean-clone run named by commit; the datasheet listed with no colon
       until it exists
     - README; signoff/pending
   * - 33
     - Gain over mismatch, 5.0% sigma at ss_cold, from sources the plan did not name
     - Weakens accuracy over mismatch (no locked row)
     - Stated with its breakdown; a gain null is a later mode
     - gain-sigma record in the README
   * - 34
     - A supply change after reset is absorbed by the diode nodes: up to 11% FS at ff_hot and 9.3%
       FS at ss_cold in the review's runs
     - Breaks function after a battery droop
     - vb on vdd; the receivers' trims give zero output at zero trim, so their output no longer
       follows vrst and the supply
     - supply bench (project's own row supply_step) at ss_cold and ff_hot; ``make supply-steps``
   * - 35
     - The K mirror's thin-oxide output cascode leaks at ff_hot, so the units' drains leave d
     - Risks static, function and divider at ff_hot
     - Output cascode under the leakage rule, d at least 4 U_T
     - static, function and divider benches at ff_hot
   * - 36
     - The vrst replica was sized for 60 nA while the core runs at 80 nA
     - Risks static_error
     - Replica at the core's density, re-sized with the smaller device
     - function and static at every corner
   * - 37
     - Input weight 0.252: the trough's pole, THD and bw_high at ss_cold, the DIBL gain error and
       the supply sensitivity all scale with 1/w
     - Blocks thd and bw_high
     - FG devices 120u/0.75u (W/L 160), gate lines guarded by their own inputs, nothing extra on
       the diode nodes; w 0.351 to 0.375 printed by the core bench from the extracted core. The
       gates then swing further from their held midpoints, so the gate-side reset switches'
       wells moved onto the gates
     - core bench (weight, core_static); thd, bw, static on the redrawn core
   * - 38
     - The servo's loop through M5 crosses near its reset pair's pole at ss_cold
     - Blocks stability
     - A kit rhigh string of 2.1 Mohm in series with a 30 pF hold, its zero at the pair's pole
       (about 1.9 kHz at ss_cold), crossing near 2.9 kHz; the servo's loops read 72 to 113 deg
     - stability bench at every corner
   * - 39
     - 'timestep too small' at vmid after power-down at ff_hot in three circuits
     - Risks function at ff_hot; blocked the divider repair
     - The vmid divider's series nodes floated on their own charge in power-down and were driven
       outside the rails at the wake; each divider diode is now one long device
     - static bench (reads the high range after a power-down) at ff_hot; startup bench's wake
   * - 40
     - CI took 56 minutes on 8 cores, feedthrough's 30 samples 43% of it
     - Risks every landing
     - Parallel units merged into multi-finger devices, the power-down cycle moved to the static
       bench, the diode fault aimed at the core's own bench, make typical in parallel
     - ``.ci/run`` time in a clean clone, in the README
   * - 41
     - The feedthrough bench ran the low range only
     - Weakens verification of feedthrough
     - Both ranges, the worse printed
     - feedthrough, 30 samples at ss_cold
   * - 42
     - The divider bench scales its inputs to the Ib measured at the same corner, read as an easing
     - None
     - No change: the specification takes errors against the Ib measured at the same corner
     - divider bench
   * - 43
     - A smaller FG device lowers vrst about 35 mV at ss_cold, so the servo's loads would sit about
       35 mV above the held lines
     - Breaks static_error
     - Loads re-sized with the replica (sixteen 4.1u/0.75u units a side); they sit within 1.3 mV,
       against 1 mV, because the tail runs 7 to 14% over I0/2 (listed as open)
     - servo load block bench; function and static at every corner
   * - 44
     - The reset pairs rise to about 76 Mohm at the lower vrst: M5's line pole falls under the
       crossover and the trims are only partly zeroed in the FG reset
     - Breaks stability; risks feedthrough
     - The servo's zero placed at the pole as rebuilt; the trim's own reset pair sized to zero the
       trim within the FG reset
     - stability bench; trim block bench
   * - 45
     - The trim pair's tail loses headroom at ss_cold, high range, at the lower vrst
     - Risks feedthrough at the high range
     - Trim pair widened; trim redesigned with zero output at zero trim
     - feedthrough at both ranges; trim block bench
   * - 46
     - The plan's null step still raised the servo's tail eightfold
     - Risks static_error if built as written
     - The plan follows the built 5 nA tail
     - none needed
   * - 47
     - The bench-time levers give about 41 minutes, not 30
     - Risks the CI budget
     - xtrtol tried again once vmid's wake is mended; what stays over 30 minutes is listed with its
       figure
     - ``.ci/run`` time in a clean clone; signoff/pending
   * - 48
     - A pMOS cascode on each copy into node A has no headroom at ss_cold
     - Breaks every row if built
     - Not built
     - none needed
   * - 49
     - Holding M1, M3 and M7 but not M5 turns the copies' common shift into a term of its own
     - Would create the term it targets
     - Not built
     - none needed
   * - 50
     - The supply term is 9.3% FS at ss_cold with vb on vclamp or vdd, while the core's copies
       account for 0.55% FS; each trim's tail follows vrst
     - Leaves the supply repair incomplete
     - The trim's output made independent of the supply (zero at zero trim)
     - supply bench; the trim block bench prints the trim's current before and after a step
   * - 51
     - Three regulating amplifiers would take 36 of the 50 nW left
     - Risks power
     - Not built
     - none needed
   * - 52
     - The gain error at ff_hot was credited to DIBL, which the kit puts at 1.35% of the core
       alone's -3.2%
     - Weakens the plan's reasoning
     - The core bench prints its gain at every corner: -2.95% at ff_hot before the weight change,
       -2.05% after, of which the diodes' DIBL is about 1.18%; moderate inversion, the gate
       capacitance's nonlinearity and gate leak were ruled out, and the rest is not found
     - core bench's gain figure at ff_hot
   * - 53
     - iden at a fixed fraction of 10 nA, or a 2 pF input source
     - Breaks divider_error at ff_hot, bw_high at tt
     - Ports table: inputs as fractions of ibout's Ib, source named
     - none; a stated limit of use

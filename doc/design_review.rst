Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second time
later from the plan and the specification alone. Each finding below is a case that was worked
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

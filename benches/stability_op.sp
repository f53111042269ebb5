oravel stability: the bench held at one read state, for op and the loop injections

* SEQUENCER STAND-IN
* ngspice keeps the first definition of a subcircuit, so this empty one replaces the
* cosimulated sequencer of run.sp, and the cell copies with the loop breaks replace the cells.
.subckt oravel_seq_cosim vdd vss clk rst_n fg_reset pd range div en mute clamp rst_fg rst_line
+ hold nulling inject_x inject_y chop blank drive_y tie_y drive_x tie_x range_q div_q ready
.ends oravel_seq_cosim
.include stability_breaks.spice

* READ STATE
* Sources at the control lines' read levels, and a source through 1e12 H on every other node of
* the device, written by noise_pins.tcl.
.include stability_pins.spice

* BENCH
.include run.sp
.end

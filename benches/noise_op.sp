oravel noise: the bench held at its read state, for op and .noise

* SEQUENCER STAND-IN
* ngspice keeps the first definition of a subcircuit, so this empty one replaces the
* cosimulated sequencer of run.sp. Its control lines are driven by sources in noise_pins.spice.
.subckt oravel_seq_cosim vdd vss clk rst_n fg_reset pd range div en mute clamp rst_fg rst_line
+ hold nulling inject_x inject_y chop blank drive_y tie_y drive_x tie_x range_q div_q ready
.ends oravel_seq_cosim

* READ STATE
* noise_pins.tcl writes noise_pins.spice from the transient's node voltages. It puts a source at
* its level on each control line, and a source through 1e12 H on every other node of the
* device. The inductor is a short for the operating point, which is then the read state, and an
* open circuit in the noise band, where a floating gate floats as on the chip. Without these
* holds, Newton, gmin and source stepping all fail on the whole device, even from nodesets at
* the read state.
.include noise_pins.spice

* BENCH
* signoff writes the flattened noise bench with its corner's models and cells as run.sp in the
* working directory. Including it gives this circuit exactly the first one's corner.
.include run.sp
.end

// Cosimulation view of the reset sequencer with one input and one output vector.
`timescale 1ns / 1ps

module oravel_seq_cosim (
  input  logic [5:0]  inputs,   // clk rst_n fg_reset pd range div, from bit 5 down
  output logic [16:0] outputs   // en mute clamp rst_fg rst_line hold null inject_x inject_y chop
                                // drive_y tie_y drive_x tie_x range_q div_q ready, from bit 16 down
);

  // d_cosim gives the first node of a vector its highest bit.
  oravel_seq sequencer (
    .clk      (inputs[5]),
    .rst_n    (inputs[4]),
    .fg_reset (inputs[3]),
    .pd       (inputs[2]),
    .range    (inputs[1]),
    .div      (inputs[0]),
    .en       (outputs[16]),
    .mute     (outputs[15]),
    .clamp    (outputs[14]),
    .rst_fg   (outputs[13]),
    .rst_line (outputs[12]),
    .hold     (outputs[11]),
    .nulling  (outputs[10]),
    .inject_x (outputs[9]),
    .inject_y (outputs[8]),
    .chop     (outputs[7]),
    .drive_y  (outputs[6]),
    .tie_y    (outputs[5]),
    .drive_x  (outputs[4]),
    .tie_x    (outputs[3]),
    .range_q  (outputs[2]),
    .div_q    (outputs[1]),
    .ready    (outputs[0])
  );

endmodule

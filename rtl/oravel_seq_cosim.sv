// Cosimulation view of the reset sequencer with one input and one output vector.
`timescale 1ns / 1ps

module oravel_seq_cosim (
  input  logic [5:0]  inputs,   // clk rst_n fg_reset pd range div, from bit 5 down
  output logic [17:0] outputs   // en mute clamp rst_fg rst_line hold null inject_x inject_y chop
                                // blank drive_y tie_y drive_x tie_x range_q div_q ready, from bit 17 down
);

  // d_cosim gives the first node of a vector its highest bit.
  oravel_seq sequencer (
    .clk      (inputs[5]),
    .rst_n    (inputs[4]),
    .fg_reset (inputs[3]),
    .pd       (inputs[2]),
    .range    (inputs[1]),
    .div      (inputs[0]),
    .en       (outputs[17]),
    .mute     (outputs[16]),
    .clamp    (outputs[15]),
    .rst_fg   (outputs[14]),
    .rst_line (outputs[13]),
    .hold     (outputs[12]),
    .nulling  (outputs[11]),
    .inject_x (outputs[10]),
    .inject_y (outputs[9]),
    .chop     (outputs[8]),
    .blank    (outputs[7]),
    .drive_y  (outputs[6]),
    .tie_y    (outputs[5]),
    .drive_x  (outputs[4]),
    .tie_x    (outputs[3]),
    .range_q  (outputs[2]),
    .div_q    (outputs[1]),
    .ready    (outputs[0])
  );

endmodule

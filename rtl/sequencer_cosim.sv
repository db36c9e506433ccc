// Sequencer for d_cosim
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [3:0]  inputs,
    output wire [11:0] outputs
);

  // d_cosim maps the first node of a SPICE vector to the top bit, so the
  // nodes are listed as clk rst_n load_en load_data and
  // ramp_reset phi_sample phi_zero phi_ramp track arm out_valid code4..code0.
  sequencer core (
      .clk       (inputs[3]),
      .rst_n     (inputs[2]),
      .load_en   (inputs[1]),
      .load_data (inputs[0]),
      .ramp_reset(outputs[11]),
      .phi_sample(outputs[10]),
      .phi_zero  (outputs[9]),
      .phi_ramp  (outputs[8]),
      .track     (outputs[7]),
      .arm       (outputs[6]),
      .out_valid (outputs[5]),
      .code      (outputs[4:0])
  );

endmodule

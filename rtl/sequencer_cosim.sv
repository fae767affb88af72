`timescale 1ns/1ps

// d_cosim top level of the sequencer
// The pins are packed into one input and one output vector because Verilator's
// generator reorders separate ports. d_cosim maps the first pin of each
// instance list to the most significant bit.
// PRE and PD_ANA leave inverted, and their output bridge inverts them back.
// The operating point sees every d_cosim output low, so the channel then
// starts in power-down, as it does in reset.

module sequencer_cosim (
  input  logic [3:0] inputs,
  output logic [5:0] outputs
);

  logic       pre, pd_ana;

  // make rtl builds this top with Verilator, whose two-state flops start at
  // zero; every channel bench starts with RST_N low, which sets them to their
  // reset state, so no power-on reset of its own is needed here.

  assign outputs[2] = ~pre;
  assign outputs[1] = ~pd_ana;

  chemcap_sequencer sequencer (
    .clk    (inputs[3]),
    .rst_n  (inputs[2]),
    .pd     (inputs[1]),
    .hold   (inputs[0]),
    .az     (outputs[5]),
    .sh     (outputs[4]),
    .trk    (outputs[3]),
    .pre    (pre),
    .pd_ana (pd_ana),
    .valid  (outputs[0])
  );

endmodule

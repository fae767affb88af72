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

  logic       rst_n, pd;
  logic       pre, pd_ana;
  logic [1:0] start = 2'd0;

  // Power-on reset
  // Under Icarus, d_cosim sets the pins before any process runs, so an
  // asynchronous clear that is already active at time 0 is never seen as an
  // edge and the flops stay unknown; the sequencer is therefore held in reset
  // from 1 ps to 2 ps. make rtl builds this top with Verilator, which runs
  // without timing: it drops the delays with a warning, so the block sets
  // start to 2 at once and the pins pass straight through. Its two-state
  // flops start at zero, and every channel bench starts with RST_N low,
  // which sets them to their reset state.
  initial begin
    #1ps start = 2'd1;
    #1ps start = 2'd2;
  end

  assign rst_n = start == 2'd2 ? inputs[2] : start == 2'd1 ? 1'b0 : 1'bx;
  assign pd    = start == 2'd2 ? inputs[1] : 1'b0;

  assign outputs[2] = ~pre;
  assign outputs[1] = ~pd_ana;

  chemcap_sequencer sequencer (
    .clk    (inputs[3]),
    .rst_n  (rst_n),
    .pd     (pd),
    .hold   (inputs[0]),
    .az     (outputs[5]),
    .sh     (outputs[4]),
    .trk    (outputs[3]),
    .pre    (pre),
    .pd_ana (pd_ana),
    .valid  (outputs[0])
  );

endmodule

`timescale 1ns/1ps

// Reset test of chemcap_sequencer with unknown and random data inputs

module sequencer_reset_tb;

  localparam real Period = 250.0;
  localparam int  ResetCycles = 8;
  localparam int  RandomCycles = 4;
  localparam int  RunCycles = 600;

  logic clk = 1'b0;
  logic rst_n;
  logic pd;
  logic hold;
  wire  az, sh, trk, pre, pd_ana, valid;

  int unknowns = 0;
  int samples = 0;
  int seed = 7;

  chemcap_sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .pd     (pd),
    .hold   (hold),
    .az     (az),
    .sh     (sh),
    .trk    (trk),
    .pre    (pre),
    .pd_ana (pd_ana),
    .valid  (valid)
  );

  always #(Period / 2.0) clk = ~clk;

  task automatic sample(input string label);
    logic [5:0] seen;
    seen = {az, sh, trk, pre, pd_ana, valid};
    samples++;
    for (int i = 0; i < 6; i++) begin
      if ($isunknown(seen[i])) unknowns++;
    end
    if ($isunknown(seen))
      $display("unknown: %s at %0.3f ns, az sh trk pre pd_ana valid are %b", label, $realtime, seen);
  endtask

  // One cycle, sampled after the edge and in the low phase
  task automatic run_cycle(input string label);
    @(posedge clk);
    #1.0;
    sample(label);
    #(Period / 2.0);
    sample(label);
  endtask

  function automatic logic random_bit(input int one_in);
    return ($random(seed) % one_in) == 0;
  endfunction

  initial begin
    int pd_left;
    int hold_left;

    #(Period / 2.0 + 10.0);

    // Reset with unknown data inputs
    rst_n = 1'b0;
    repeat (ResetCycles) run_cycle("reset, data inputs X");

    // Reset with random data inputs
    repeat (RandomCycles) begin
      pd = random_bit(2);
      hold = random_bit(2);
      run_cycle("reset, random data inputs");
    end

    // Running with random PD and HOLD
    // HOLD is left unknown for some stretches, PD is always driven.
    pd = 1'b0;
    rst_n = 1'b1;
    pd_left = 0;
    hold_left = 0;
    for (int n = 0; n < RunCycles; n++) begin
      if (pd_left > 0) begin
        pd_left--;
        if (pd_left == 0) pd = 1'b0;
      end else if (random_bit(80)) begin
        pd = 1'b1;
        pd_left = 1 + ($unsigned($random(seed)) % 3);
      end

      if (hold_left > 0) begin
        hold_left--;
      end else begin
        case ($unsigned($random(seed)) % 4)
          0: hold = 1'bx;
          1: hold = 1'b1;
          default: hold = 1'b0;
        endcase
        hold_left = 5 + ($unsigned($random(seed)) % 60);
      end

      #(Period / 4.0);
      run_cycle("after reset, random data inputs");
    end

    $display("sequencer_reset_tb: %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule

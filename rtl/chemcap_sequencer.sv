`timescale 1ns/1ps

// Phase sequencer of the readout channel. A 40-cycle counter issues the
// auto-zero, amplify and track requests of each conversion and flags the held
// sample as valid between its settling and the next track phase. PD and reset
// force the power-down state at once, without a clock, and the release of PD
// passes a two-flop synchronizer before a shortened wake-up conversion whose
// first 6 auto-zero cycles keep PRE high, followed by one amplify cycle and the
// last 2 auto-zero cycles.

module chemcap_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic hold,
  output logic az,
  output logic sh,
  output logic trk,
  output logic pre,
  output logic pd_ana,
  output logic valid
);

  // Conversion cycles, counted from the sample edge
  localparam logic [5:0] AmplifyStart = 6'd33;
  localparam logic [5:0] TrackStart   = 6'd35;
  localparam logic [5:0] LastCycle    = 6'd39;
  localparam logic [5:0] ValidStart   = 6'd2;
  localparam logic [5:0] ValidEnd     = 6'd34;

  // Wake-up conversion enters the frame 9 cycles before the amplify phase
  localparam logic [5:0] WakeStart       = 6'd24;
  localparam logic [5:0] PrechargeEnd    = 6'd30;
  // The wake-up makes cycle 30 an amplify cycle, so that CMFB set B moves the
  // control node from VCMB, where the tie left it, to its loop level before set A
  // goes in. Set A straight after the tie leaves a common-mode error on the
  // summing nodes that the last auto-zero cycles do not remove.
  localparam logic [5:0] CommonModeCycle = 6'd30;

  logic       clear_n;
  logic       pd_first, pd_sync;
  logic       hold_first, hold_sync;
  logic       running, running_next;
  logic       waking, waking_next;
  logic       common_mode_cycle;
  logic [5:0] cycle, cycle_next;

  // Power-down paths
  // PD_ANA stays combinational so that the bias follows PD with the clock stopped.
  assign clear_n = rst_n & ~pd;
  assign pd_ana  = pd | ~rst_n;

  // Synchronizers
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      pd_first <= 1'b1;
      pd_sync  <= 1'b1;
    end else begin
      pd_first <= 1'b0;
      pd_sync  <= pd_first;
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      hold_first <= 1'b0;
      hold_sync  <= 1'b0;
    end else begin
      hold_first <= hold;
      hold_sync  <= hold_first;
    end
  end

  // Conversion counter
  always_comb begin
    running_next = running;
    waking_next  = waking;
    cycle_next   = cycle;

    if (!running) begin
      if (!pd_sync) begin
        running_next = 1'b1;
        waking_next  = 1'b1;
        cycle_next   = WakeStart;
      end
    end else if (cycle == LastCycle) begin
      if (!hold_sync) begin
        waking_next = 1'b0;
        cycle_next  = 6'd0;
      end
    end else begin
      cycle_next = cycle + 6'd1;
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      running <= 1'b0;
      waking  <= 1'b1;
      cycle   <= 6'd0;
    end else begin
      running <= running_next;
      waking  <= waking_next;
      cycle   <= cycle_next;
    end
  end

  assign common_mode_cycle = running_next && waking_next && cycle_next == CommonModeCycle;

  // Registered requests
  // Each output is decoded from the next state, so it changes on the clock edge and never glitches.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      az    <= 1'b0;
      sh    <= 1'b0;
      trk   <= 1'b0;
      pre   <= 1'b1;
      valid <= 1'b0;
    end else begin
      az    <= running_next && cycle_next < AmplifyStart && !common_mode_cycle;
      sh    <= running_next && (cycle_next >= AmplifyStart || common_mode_cycle);
      trk   <= running_next && cycle_next >= TrackStart;
      pre   <= !running_next || (waking_next && cycle_next < PrechargeEnd);
      valid <= running_next && !waking_next && cycle_next >= ValidStart && cycle_next < ValidEnd;
    end
  end

endmodule

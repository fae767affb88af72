`timescale 1ns/1ps

// Self-checking testbench of chemcap_sequencer

module sequencer_tb;

  localparam real Period = 250.0;
  localparam real Half   = Period / 2.0;
  localparam real Settle = 1.0;

  // Conversion timing as the channel expects it
  localparam int FrameCycles    = 40;
  localparam int AmplifyStart   = 33;
  localparam int TrackStart     = 35;
  localparam int ValidStart     = 2;
  localparam int ValidEnd       = 34;
  localparam int WakeCycles     = 16;
  localparam int WakeAmplify    = 9;
  localparam int WakeTrack      = 11;
  localparam int WakePre        = 6;
  localparam int WakeCommonMode = 6;
  localparam int SyncEdges      = 2;
  localparam real WakeLimit     = 4500.0;
  localparam real WakeRow       = 5000.0;

  // Output order: az, sh, trk, pre, pd_ana, valid
  typedef logic [5:0] outputs_t;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n;
  logic pd = 1'b0;
  logic hold = 1'b0;
  wire  az, sh, trk, pre, pd_ana, valid;

  int failures = 0;
  int checks = 0;
  int edges = 0;
  int scenarios = 0;
  realtime last_edge = -1.0;
  realtime last_async = -1.0;
  realtime last_pd_fall = -1.0;
  realtime release_edge = -1.0;
  realtime samples[$];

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

  // Stoppable clock
  // The clock always finishes its high phase, so it stops low.
  always #(Half) if (clock_on || clk) clk = ~clk;

  always @(posedge clk) begin
    edges++;
    last_edge = $realtime;
  end

  // Sample edges
  // TRK falling is the sample. SH also falls after the amplify cycle of the wake-up auto-zero.
  always @(negedge trk) if (pd === 1'b0 && rst_n === 1'b1) samples.push_back($realtime);

  // Output timing
  // Every output may change only on a clock edge or with PD or reset.
  always @(az or sh or trk or pre or pd_ana or valid) begin
    if ($realtime > 0.0 && $realtime != last_edge && $realtime != last_async) begin
      failures++;
      $display("fail: outputs changed at %0.3f ns, away from a clock edge or PD/reset change", $realtime);
    end
  end

  function automatic outputs_t idle(input logic powered_down);
    return {1'b0, 1'b0, 1'b0, 1'b1, powered_down, 1'b0};
  endfunction

  // Cycle n of the wake-up conversion, counted from the release edge
  function automatic outputs_t wake(input int n);
    logic common_mode;
    common_mode = n == WakeCommonMode;
    return {n < WakeAmplify && !common_mode, n >= WakeAmplify || common_mode, n >= WakeTrack,
            n < WakePre, 1'b0, 1'b0};
  endfunction

  // Cycle m of a normal conversion, counted from the previous sample edge
  function automatic outputs_t frame(input int m);
    return {m < AmplifyStart, m >= AmplifyStart, m >= TrackStart, 1'b0, 1'b0,
            m >= ValidStart && m < ValidEnd};
  endfunction

  function automatic outputs_t observed();
    return {az, sh, trk, pre, pd_ana, valid};
  endfunction

  // Checks
  task automatic check(input string label, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("fail: %s at %0.3f ns", label, $realtime);
    end
  endtask

  task automatic expect_outputs(input string label, input outputs_t expected);
    outputs_t seen;
    string names[6];
    seen = observed();
    names = '{"az", "sh", "trk", "pre", "pd_ana", "valid"};
    for (int i = 0; i < 6; i++) begin
      checks++;
      if (seen[5 - i] !== expected[5 - i]) begin
        failures++;
        $display("fail: %s at %0.3f ns, %s is %b, expected %b", label, $realtime, names[i], seen[5 - i], expected[5 - i]);
      end
    end
  endtask

  // Stimulus helpers
  task automatic next_edge();
    @(posedge clk);
    #(Settle);
  endtask

  task automatic set_pd(input logic value);
    last_async = $realtime;
    if (!value && pd) last_pd_fall = $realtime;
    pd = value;
  endtask

  task automatic set_rst_n(input logic value);
    last_async = $realtime;
    rst_n = value;
  endtask

  task automatic expect_idle(input string label, input int count, input logic powered_down);
    repeat (count) begin
      next_edge();
      expect_outputs(label, idle(powered_down));
    end
  endtask

  task automatic expect_wake(input string label, input int cycles = WakeCycles);
    for (int n = 0; n < cycles; n++) begin
      next_edge();
      expect_outputs($sformatf("%s, wake-up cycle %0d", label, n), wake(n));
    end
  endtask

  task automatic expect_frames(input string label, input int count);
    for (int f = 0; f < count; f++) begin
      for (int m = 0; m < FrameCycles; m++) begin
        next_edge();
        expect_outputs($sformatf("%s, frame %0d cycle %0d", label, f, m), frame(m));
      end
    end
  endtask

  task automatic expect_frame_until(input string label, input int last);
    for (int m = 0; m <= last; m++) begin
      next_edge();
      expect_outputs($sformatf("%s, cycle %0d", label, m), frame(m));
    end
  endtask

  task automatic expect_frame_from(input string label, input int first);
    for (int m = first; m < FrameCycles; m++) begin
      next_edge();
      expect_outputs($sformatf("%s, cycle %0d", label, m), frame(m));
    end
  endtask

  task automatic expect_held(input string label, input outputs_t held, input int count);
    repeat (count) begin
      next_edge();
      expect_outputs(label, held);
    end
  endtask

  task automatic mid_cycle();
    #(Half / 2.0);
  endtask

  // PD release, synchronizer and first sample
  task automatic release_pd(input string label);
    int first_sample;
    mid_cycle();
    set_pd(1'b0);
    #(Settle);
    expect_outputs({label, ", PD released"}, idle(1'b0));
    first_sample = samples.size();
    expect_idle({label, ", synchronizer"}, 1, 1'b0);
    release_edge = last_edge;
    expect_idle({label, ", synchronizer"}, SyncEdges - 1, 1'b0);
    expect_wake(label);
    expect_frames(label, 1);
    check({label, ", first sample within 4.5 us of the first edge that sees PD low"},
          samples.size() > first_sample && samples[first_sample] - release_edge <= WakeLimit);
    check({label, ", first sample within 5 us of PD falling"},
          samples.size() > first_sample && samples[first_sample] - last_pd_fall <= WakeRow);
  endtask

  task automatic assert_pd(input string label);
    mid_cycle();
    set_pd(1'b1);
    #(Settle);
    expect_outputs({label, ", at once"}, idle(1'b1));
  endtask

  initial begin
    #(10_000_000.0);
    $display("sequencer_tb: watchdog expired after %0d checks", checks);
    $fatal(1);
  end

  initial begin
    int edge_count;
    realtime sample_time;

    // Reset
    // Reset is asserted after time 0, so the flops see its edge.
    #(Settle);
    set_rst_n(1'b0);
    #(Settle);
    expect_outputs("reset at start", idle(1'b1));
    expect_idle("in reset", 3, 1'b1);
    mid_cycle();
    set_rst_n(1'b1);
    #(Settle);
    expect_outputs("reset released", idle(1'b0));
    expect_idle("reset synchronizer", SyncEdges, 1'b0);
    expect_wake("after reset");
    expect_frames("after reset", 3);
    check("sample spacing is 40 cycles",
          samples.size() >= 3
          && samples[samples.size() - 1] - samples[samples.size() - 2] == FrameCycles * Period
          && samples[samples.size() - 2] - samples[samples.size() - 3] == FrameCycles * Period);
    scenarios++;

    // PD in the auto-zero phase
    expect_frame_until("before PD in auto-zero", 10);
    assert_pd("PD in auto-zero");
    expect_idle("PD held", 4, 1'b1);
    release_pd("PD in auto-zero");
    scenarios++;

    // PD in the track phase
    expect_frame_until("before PD in track", 37);
    assert_pd("PD in track");
    expect_idle("PD held", 2, 1'b1);
    release_pd("PD in track");
    scenarios++;

    // Short PD pulse while the sample is valid
    expect_frame_until("before PD pulse", 5);
    mid_cycle();
    set_pd(1'b1);
    #(Settle);
    expect_outputs("PD pulse, at once", idle(1'b1));
    #(Half / 4.0);
    set_pd(1'b0);
    #(Settle);
    expect_outputs("PD pulse released", idle(1'b0));
    expect_idle("PD pulse, synchronizer", SyncEdges, 1'b0);
    expect_wake("PD pulse");
    expect_frames("PD pulse", 1);
    scenarios++;

    // PD with the clock stopped
    expect_frame_until("before clock stop", 20);
    clock_on = 1'b0;
    #(2.0 * Period);
    edge_count = edges;
    set_pd(1'b1);
    #(Settle);
    expect_outputs("PD with the clock stopped, at once", idle(1'b1));
    #(3000.0);
    expect_outputs("PD with the clock stopped, 3 us later", idle(1'b1));
    set_pd(1'b0);
    #(Settle);
    expect_outputs("PD released with the clock stopped", idle(1'b0));
    #(2000.0);
    expect_outputs("clock still stopped", idle(1'b0));
    check("no clock edge while stopped", edges == edge_count);
    clock_on = 1'b1;
    expect_idle("clock restarted, synchronizer", SyncEdges, 1'b0);
    expect_wake("clock restarted");
    expect_frames("clock restarted", 1);
    scenarios++;

    // PD rising in the cycle where the clock stops
    expect_frame_until("before PD and stop", 12);
    #(20.0);
    set_pd(1'b1);
    clock_on = 1'b0;
    #(Settle);
    expect_outputs("PD in the last clock cycle, at once", idle(1'b1));
    edge_count = edges;
    #(5000.0);
    expect_outputs("PD in the last clock cycle, 5 us later", idle(1'b1));
    check("no clock edge while stopped", edges == edge_count);
    clock_on = 1'b1;
    expect_idle("clock restarted in power-down", 3, 1'b1);
    release_pd("clock restarted in power-down");
    scenarios++;

    // HOLD raised in auto-zero
    expect_frame_until("before HOLD", 20);
    mid_cycle();
    hold = 1'b1;
    expect_frame_from("HOLD in auto-zero", 21);
    expect_held("HOLD keeps the amplify phase", frame(FrameCycles - 1), 60);
    mid_cycle();
    hold = 1'b0;
    expect_held("HOLD released, synchronizer", frame(FrameCycles - 1), SyncEdges);
    sample_time = $realtime;
    expect_frames("after HOLD", 2);
    check("sample on the third edge after HOLD falls",
          samples.size() >= 2 && samples[samples.size() - 2] > sample_time
          && samples[samples.size() - 2] - sample_time < Period);
    scenarios++;

    // HOLD raised in the last cycle that still holds this sample
    expect_frame_until("before late HOLD", 37);
    mid_cycle();
    hold = 1'b1;
    expect_frame_from("HOLD in cycle 37", 38);
    expect_held("HOLD from cycle 37", frame(FrameCycles - 1), 10);
    mid_cycle();
    hold = 1'b0;
    expect_held("HOLD from cycle 37 released", frame(FrameCycles - 1), SyncEdges);
    expect_frames("after HOLD from cycle 37", 1);
    scenarios++;

    // HOLD raised too late for this sample
    expect_frame_until("before too late HOLD", 38);
    mid_cycle();
    hold = 1'b1;
    expect_frame_from("HOLD in cycle 38", 39);
    expect_frames("conversion after HOLD in cycle 38", 1);
    expect_held("HOLD from cycle 38", frame(FrameCycles - 1), 5);
    mid_cycle();
    hold = 1'b0;
    expect_held("HOLD from cycle 38 released", frame(FrameCycles - 1), SyncEdges);
    expect_frames("after HOLD from cycle 38", 1);
    scenarios++;

    // Short HOLD pulse in auto-zero
    expect_frame_until("before HOLD pulse", 5);
    mid_cycle();
    hold = 1'b1;
    next_edge();
    expect_outputs("HOLD pulse", frame(6));
    mid_cycle();
    hold = 1'b0;
    expect_frame_from("HOLD pulse has no effect", 7);
    expect_frames("after HOLD pulse", 1);
    scenarios++;

    // HOLD through a wake-up
    expect_frame_until("before HOLD and PD", 15);
    mid_cycle();
    hold = 1'b1;
    assert_pd("PD with HOLD");
    expect_idle("PD with HOLD held", 3, 1'b1);
    mid_cycle();
    set_pd(1'b0);
    #(Settle);
    expect_outputs("PD released with HOLD", idle(1'b0));
    expect_idle("PD released with HOLD, synchronizer", SyncEdges, 1'b0);
    expect_wake("wake-up with HOLD");
    expect_held("HOLD keeps the wake-up amplify phase", wake(WakeCycles - 1), 20);
    mid_cycle();
    hold = 1'b0;
    expect_held("wake-up HOLD released", wake(WakeCycles - 1), SyncEdges);
    expect_frames("after wake-up HOLD", 1);
    scenarios++;

    // PD while held
    expect_frame_until("before HOLD and PD while held", 10);
    mid_cycle();
    hold = 1'b1;
    expect_frame_from("HOLD before PD", 11);
    expect_held("held before PD", frame(FrameCycles - 1), 8);
    mid_cycle();
    hold = 1'b0;
    assert_pd("PD while held");
    expect_idle("PD while held", 2, 1'b1);
    release_pd("PD while held");
    scenarios++;

    // Reset in the middle of a conversion
    expect_frame_until("before reset", 30);
    mid_cycle();
    set_rst_n(1'b0);
    #(Settle);
    expect_outputs("reset mid-conversion, at once", idle(1'b1));
    expect_idle("reset held", 3, 1'b1);
    mid_cycle();
    set_rst_n(1'b1);
    #(Settle);
    expect_outputs("reset released again", idle(1'b0));
    expect_idle("reset released again, synchronizer", SyncEdges, 1'b0);
    expect_wake("after second reset");
    expect_frames("after second reset", 2);
    scenarios++;

    check("every scenario ran", scenarios == 13);
    $display("sequencer_tb: %0d checks in %0d scenarios", checks, scenarios);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

// Self-checking testbench of the wake-up sequencer inside the strathmix model

`timescale 1ps / 1fs

module seq_tb;
  import strathmix_pkg::*;

  localparam realtime Period = 10000.0;
  localparam realtime ClockToOutput = 500.0;
  localparam int ReleaseEdge = 8;
  localparam int ReadyEdge = 9;
  localparam int MinimumChecks = 4000;

  logic en = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ready;
  bit clock_running = 1'b1;

  real rf_amplitude_v;
  real rf_frequency_hz;
  real lo_amplitude_v;
  real lo_frequency_hz;
  real if_p;
  real if_n;

  int failures = 0;
  int checks = 0;
  int wakes = 0;
  string case_name = "start";

  strathmix_model dut (
      .rf_amplitude_v (rf_amplitude_v),
      .rf_frequency_hz(rf_frequency_hz),
      .lo_amplitude_v (lo_amplitude_v),
      .lo_frequency_hz(lo_frequency_hz),
      .if_p           (if_p),
      .if_n           (if_n),
      .iref           (100e-6),
      .en             (en),
      .clk            (clk),
      .rst_n          (rst_n),
      .ready          (ready),
      .avdd           (2.5),
      .dvdd           (1.2),
      .gnd            (0.0)
  );

  // Sequencer outputs inside the model
  wire bias_en = dut.sequencer.bias_en;
  wire clamp = dut.sequencer.clamp;

  // Clock
  // Edges stay on a fixed 5 ns grid, so a stopped clock resumes in phase.
  always begin
    #(Period / 2.0);
    if (clock_running) clk = ~clk;
  end

  // Reference model
  // The specification counts rising clk edges from the enable condition (en
  // and rst_n both high): bias_en on the 2nd, clamp released on the 8th,
  // ready on the 9th. Losing the condition powers down at once. An edge at
  // the very instant of the enable is metastable on silicon, so either count
  // is accepted then.
  bit enabled_ref = 1'b0;
  bit coincident = 1'b0;
  int edges_ref = 0;
  realtime enable_time = 0.0;
  realtime rise_time = -1.0;
  realtime edge_time[1:ReadyEdge];
  int input_events = 0;

  always @(en or rst_n) begin
    input_events++;
    if (en && rst_n && !enabled_ref) begin
      enabled_ref = 1'b1;
      enable_time = $realtime;
      edges_ref = 0;
      coincident = rise_time == $realtime;
    end else if (!(en && rst_n)) begin
      enabled_ref = 1'b0;
    end
  end

  always @(posedge clk) begin
    rise_time = $realtime;
    if (enabled_ref && $realtime == enable_time) coincident = 1'b1;
    else if (enabled_ref) begin
      edges_ref++;
      if (edges_ref <= ReadyEdge) edge_time[edges_ref] = $realtime;
    end
  end

  function automatic bit outputs_match(int edges);
    logic want_bias, want_clamp, want_ready;
    want_bias = enabled_ref && edges >= 2;
    want_clamp = !(enabled_ref && edges >= ReleaseEdge);
    want_ready = enabled_ref && edges >= ReadyEdge;
    return bias_en === want_bias && clamp === want_clamp && ready === want_ready;
  endfunction

  function automatic void fail(string what);
    failures++;
    $display("seq: FAIL %s: %s at %0.3f ns", case_name, what, $realtime / 1000.0);
  endfunction

  function automatic void check_state(string when);
    checks++;
    if (outputs_match(edges_ref) || (coincident && outputs_match(edges_ref + 1))) return;
    fail($sformatf("%s: bias_en %b clamp %b ready %b, expected %0d edges into the wake (enabled %b)",
                   when, bias_en, clamp, ready, edges_ref, enabled_ref));
  endfunction

  // Every output after each clock edge
  always @(posedge clk) begin
    #(ClockToOutput);
    check_state("after a clk edge");
  end

  // Power-down with no clock edge
  always @(negedge en or negedge rst_n) begin
    #1;
    checks++;
    if (ready !== 1'b0 || clamp !== 1'b1 || bias_en !== 1'b0)
      fail($sformatf("power-down 1 ps after the enable fell: bias_en %b clamp %b ready %b",
                     bias_en, clamp, ready));
  end

  // Wake-up timing
  realtime clamp_fall_time = -1.0;

  always @(posedge bias_en) begin
    checks++;
    if (!(edges_ref >= 1 && $realtime - edge_time[1] == Period) && !coincident)
      fail($sformatf("bias_en rose %0.3f ns after the enable, not on the 2nd edge",
                     ($realtime - enable_time) / 1000.0));
  end

  always @(negedge clamp) clamp_fall_time = $realtime;

  always @(posedge ready) begin
    realtime latency;
    latency = $realtime - enable_time;
    wakes++;
    checks += 3;
    if (clamp_fall_time < enable_time || $realtime - clamp_fall_time != Period)
      fail($sformatf("clamp released %0.3f ns before ready, expected one cycle",
                     ($realtime - clamp_fall_time) / 1000.0));
    if (latency > ReadyEdge * Period + ClockToOutput)
      fail($sformatf("en to ready %0.3f ns, limit 9 cycles plus clock-to-output", latency / 1000.0));
    if (latency < (ReadyEdge - 1) * Period)
      fail($sformatf("en to ready %0.3f ns, under 8 cycles", latency / 1000.0));
  end

  // IF through the model
  // With RF and LO applied, the differential IF must be zero over a cycle in
  // which the outputs stayed clamped and enabled, and must swing over one in
  // which they stayed released.
  real if_peak = 0.0;
  int if_events_seen = 0;
  bit was_clamped = 1'b0;
  bit was_released = 1'b0;

  always @(if_p or if_n) begin
    if ((if_p - if_n) > if_peak) if_peak = if_p - if_n;
    if ((if_n - if_p) > if_peak) if_peak = if_n - if_p;
  end

  always @(posedge clk) begin
    bit clamped_now, released_now;
    #(ClockToOutput + 1);
    clamped_now = bias_en && clamp;
    released_now = bias_en && !clamp;
    if (input_events == if_events_seen) begin
      if (was_clamped && clamped_now) begin
        checks++;
        if (if_peak > 1e-6) fail($sformatf("IF of %0.3g V while clamped", if_peak));
      end
      if (was_released && released_now) begin
        checks++;
        if (if_peak < 1e-3) fail($sformatf("IF of only %0.3g V once released", if_peak));
      end
    end
    was_clamped = clamped_now;
    was_released = released_now;
    if_events_seen = input_events;
    if_peak = 0.0;
  end

  // Stimulus helpers
  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic power_down_settled();
    #(1000.0);
    en = 1'b0;
    cycles(3);
  endtask

  // en rising at a given offset after a rising clk edge
  task automatic enable_at(realtime offset);
    @(posedge clk);
    #(offset);
    en = 1'b1;
  endtask

  task automatic expect_ready(string what);
    checks++;
    if (ready !== 1'b1) fail($sformatf("ready low %s", what));
  endtask

  task automatic expect_off(string what);
    checks++;
    if (ready !== 1'b0 || clamp !== 1'b1 || bias_en !== 1'b0)
      fail($sformatf("not powered down %s: bias_en %b clamp %b ready %b", what, bias_en, clamp,
                     ready));
  endtask

  // Cases
  initial begin
    rf_amplitude_v = dbm_to_amplitude(-30.0);
    rf_frequency_hz = 60e9;
    lo_amplitude_v = dbm_to_amplitude(0.0);
    lo_frequency_hz = 29.5e9;

    case_name = "reset at start";
    cycles(2);
    expect_off("under reset");
    rst_n = 1'b1;
    cycles(3);
    expect_off("after reset");

    // en rising at every phase of clk
    for (int step = 0; step <= 41; step++) begin
      realtime offset;
      offset = step == 0 ? 0.0 : step == 1 ? 1.0 : step == 41 ? Period - 1.0 : (step - 1) * 250.0;
      case_name = $sformatf("en rising %0.3f ns after a clk edge", offset / 1000.0);
      power_down_settled();
      enable_at(offset);
      cycles(ReadyEdge + 2);
      expect_ready("11 edges after en");
      cycles(2);
    end

    // en falling during the count, then waking again
    for (int wake_edge = 1; wake_edge <= ReadyEdge + 1; wake_edge++) begin
      for (int half = 0; half < 2; half++) begin
        case_name = $sformatf("en falling %s after edge %0d of the count", half == 1 ? "7.5 ns" : "2.5 ns",
                              wake_edge);
        power_down_settled();
        enable_at(3000.0);
        cycles(wake_edge);
        #(half == 1 ? 7500.0 : 2500.0);
        en = 1'b0;
        cycles(3);
        expect_off("3 edges after en fell");
        enable_at(4000.0);
        cycles(ReadyEdge + 1);
        expect_ready("on the wake after");
      end
    end

    // en low for less than a cycle during the count restarts it
    // The low pulse sits inside clk's high phase or spans its falling edge.
    for (int wake_edge = 1; wake_edge <= ReadyEdge + 1; wake_edge++) begin
      for (int late = 0; late < 2; late++) begin
        case_name = $sformatf("en low for 2 ns from %0d ns after edge %0d of the count",
                              late == 1 ? 4 : 1, wake_edge);
        power_down_settled();
        enable_at(3000.0);
        cycles(wake_edge);
        #(late == 1 ? 4000.0 : 1000.0);
        en = 1'b0;
        #(2000.0);
        en = 1'b1;
        cycles(ReadyEdge + 1);
        expect_ready("10 edges after en rose again");
      end
    end

    // en falling with clk stopped in the same cycle
    for (int wake_edge = 3; wake_edge <= ReadyEdge + 2; wake_edge++) begin
      for (int order = 0; order < 4; order++) begin
        case_name = $sformatf("en falling after edge %0d with clk stopped %s", wake_edge,
                              order == 0 ? "high, en falling after" :
                              order == 1 ? "low, en falling after" :
                              order == 2 ? "high, en falling before" : "low, en falling before");
        power_down_settled();
        enable_at(2000.0);
        cycles(wake_edge);
        #(1000.0);
        if (order >= 2) en = 1'b0;
        // stop on this cycle's high or low phase
        if (order % 2 == 1) #(Period / 2.0);
        clock_running = 1'b0;
        #(2000.0);
        en = 1'b0;
        #(5 * Period);
        expect_off("with clk stopped");
        clock_running = 1'b1;
        cycles(3);
        expect_off("once clk resumed with en low");
        enable_at(6000.0);
        cycles(ReadyEdge + 1);
        expect_ready("on the wake after");
      end
    end

    // Free-running clk in power-down
    case_name = "free-running clk, en low";
    power_down_settled();
    repeat (50) begin
      @(posedge clk);
      #(ClockToOutput);
      expect_off("with en low");
    end
    case_name = "free-running clk, en high under reset";
    rst_n = 1'b0;
    #(1000.0);
    en = 1'b1;
    repeat (50) begin
      @(posedge clk);
      #(ClockToOutput);
      expect_off("under reset");
    end
    rst_n = 1'b1;
    cycles(ReadyEdge + 1);
    expect_ready("after reset was released");

    // rst_n asserted and released at every point of the sequence
    for (int wake_edge = 0; wake_edge <= ReadyEdge + 1; wake_edge++) begin
      for (int hold = 0; hold < 3; hold++) begin
        realtime width;
        width = hold == 0 ? 1000.0 : hold == 1 ? 6500.0 : 3 * Period;
        case_name = $sformatf("rst_n low for %0.1f ns after edge %0d of the count", width / 1000.0,
                              wake_edge);
        power_down_settled();
        enable_at(5000.0);
        cycles(wake_edge);
        #(2500.0 + hold * 2000.0);
        rst_n = 1'b0;
        #(width);
        rst_n = 1'b1;
        cycles(ReadyEdge + 1);
        expect_ready("10 edges after rst_n rose");
      end
    end
    case_name = "rst_n pulsed in power-down";
    power_down_settled();
    rst_n = 1'b0;
    #(7000.0);
    rst_n = 1'b1;
    cycles(12);
    expect_off("after the reset pulse");

    // en pulses shorter than one clock cycle
    for (int start = 0; start < 4; start++) begin
      for (int width = 0; width < 5; width++) begin
        realtime offset, length;
        offset = 500.0 + start * 2500.0;
        length = width == 4 ? Period - 100.0 : width == 3 ? 6500.0 : 1000.0 + width * 2000.0;
        case_name = $sformatf("en high for %0.1f ns from %0.1f ns after a clk edge",
                              length / 1000.0, offset / 1000.0);
        power_down_settled();
        enable_at(offset);
        #(length);
        en = 1'b0;
        repeat (12) begin
          @(posedge clk);
          #(ClockToOutput);
          expect_off("after a short en pulse");
        end
        enable_at(offset);
        cycles(ReadyEdge + 1);
        expect_ready("on the full wake after");
      end
    end

    power_down_settled();

    if (checks < MinimumChecks) $fatal(1, "seq: only %0d checks ran", checks);
    $display("checks = %0d", checks);
    $display("wakes = %0d", wakes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

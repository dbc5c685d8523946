// Reset test of wake_seq: reset from unknown and from every reachable state

`timescale 1ns / 1ps

module reset_tb;

  localparam real Period = 10.0;
  localparam int MinimumChecks = 1300;

  logic en;
  logic clk;
  logic rst_n;
  logic bias_en;
  logic clamp;
  logic ready;
  bit clock_running = 1'b0;

  int unknown_outputs = 0;
  int wrong_outputs = 0;
  int checks = 0;
  string case_name = "time zero";

  wake_seq dut (
      .en     (en),
      .clk    (clk),
      .rst_n  (rst_n),
      .bias_en(bias_en),
      .clamp  (clamp),
      .ready  (ready)
  );

  always begin
    #(Period / 2.0);
    if (clock_running) clk = clk === 1'b1 ? 1'b0 : 1'b1;
  end

  function automatic int unknown(logic value);
    return value !== 1'b0 && value !== 1'b1 ? 1 : 0;
  endfunction

  task automatic check_known(string when);
    int found;
    checks++;
    found = unknown(bias_en) + unknown(clamp) + unknown(ready);
    if (found > 0) begin
      unknown_outputs += found;
      $display("reset: UNKNOWN %s, %s: bias_en %b clamp %b ready %b at %0.3f ns", case_name, when,
               bias_en, clamp, ready, $realtime);
    end
  endtask

  task automatic check_off(string when);
    check_known(when);
    if (unknown(bias_en) + unknown(clamp) + unknown(ready) == 0
        && (bias_en !== 1'b0 || clamp !== 1'b1 || ready !== 1'b0)) begin
      wrong_outputs++;
      $display("reset: WRONG %s, %s: bias_en %b clamp %b ready %b at %0.3f ns", case_name, when,
               bias_en, clamp, ready, $realtime);
    end
  endtask

  // Every state flop unknown
  task automatic scramble();
    dut.sync_first = 1'bx;
    dut.bias_en = 1'bx;
    dut.count = 3'bxxx;
    dut.released = 1'bx;
    dut.ready = 1'bx;
  endtask

  // kind 0: rst_n low, 1: en low, 2: both
  task automatic assert_reset(int kind);
    if (kind != 1) rst_n = 1'b0;
    if (kind != 0) en = 1'b0;
  endtask

  // Hold the reset for two cycles, then release it and wake
  task automatic hold_and_release();
    #0.001;
    check_off("1 ps after reset");
    clock_running = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #1.0;
      check_off("during reset");
    end
    #2.0;
    rst_n = 1'b1;
    en = 1'b1;
    repeat (12) begin
      @(posedge clk);
      #1.0;
      check_known("after release");
    end
  endtask

  initial begin
    // From unknown: every input and flop starts at x
    #1.0;
    case_name = "time zero, rst_n low, en and clk unknown";
    rst_n = 1'b0;
    hold_and_release();

    for (int kind = 0; kind < 3; kind++) begin
      for (int level = 0; level < 3; level++) begin
        case_name = $sformatf("every flop unknown, reset kind %0d, clk %s", kind,
                              level == 0 ? "low" : level == 1 ? "high" : "unknown");
        clock_running = 1'b0;
        #3.0;
        clk = level == 0 ? 1'b0 : level == 1 ? 1'b1 : 1'bx;
        scramble();
        en = 1'bx;
        #1.0;
        assert_reset(kind);
        if (kind == 0) en = 1'bx;
        #0.5;
        clk = 1'b0;
        hold_and_release();
      end
    end

    // From every reachable state: k clk edges into a wake, reset with clk
    // high or low
    for (int edges = 0; edges <= 12; edges++) begin
      for (int high = 0; high < 2; high++) begin
        for (int kind = 0; kind < 3; kind++) begin
          case_name = $sformatf("reset kind %0d after %0d edges of a wake, clk %s", kind, edges,
                                high == 1 ? "high" : "low");
          en = 1'b0;
          rst_n = 1'b1;
          repeat (2) @(posedge clk);
          #2.0;
          en = 1'b1;
          repeat (edges) @(posedge clk);
          #(high == 1 ? 2.0 : 7.0);
          assert_reset(kind);
          hold_and_release();
        end
      end
    end

    if (checks < MinimumChecks) $fatal(1, "reset: only %0d checks ran", checks);
    $display("checks = %0d", checks);
    $display("wrong_outputs = %0d", wrong_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

// The wake-up sequencer turns en into bias_en through a two-flop reset
// synchroniser, then counts clock cycles from bias_en to release clamp at
// count 6 and raise ready at count 7. A low en or rst_n clears every flop
// asynchronously, so the macro powers down without a clock edge. The clock is
// gated by en at the input, so a free-running clk toggles nothing past the
// gate in power-down.

module wake_seq (
    input  logic en,
    input  logic clk,
    input  logic rst_n,
    output logic bias_en,
    output logic clamp,
    output logic ready
);

  localparam logic [2:0] ReleaseCount = 3'd6;
  localparam logic [2:0] ReadyCount = 3'd7;

  logic clear_n;
  logic gated_clk;
  logic sync_first;
  logic [2:0] count;
  logic released;

  assign clear_n = en & rst_n;

  // Clock gate
  // The latch is transparent while clk is low, so the first gated edge is the
  // first full clk high phase after en rises, at most one period late. An en
  // edge just before a clk edge can leave the latch or the first flop
  // metastable, which the second flop resolves.
`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(en)
  );
`else
  logic gate_open;

  always_latch
    if (!clk) gate_open = en;

  assign gated_clk = clk & gate_open;
`endif

  // Reset synchroniser
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      sync_first <= 1'b0;
      bias_en <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      bias_en <= sync_first;
    end

  // Clamp and ready count
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) count <= '0;
    else if (bias_en && count != ReadyCount) count <= count + 3'd1;

  // Registered outputs
  // Both outputs come from flops because a decode of the counting bits can
  // glitch on a carry.
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      released <= 1'b0;
      ready <= 1'b0;
    end else begin
      released <= count >= ReleaseCount - 3'd1;
      ready <= count >= ReadyCount - 3'd1;
    end

  assign clamp = ~released;

endmodule

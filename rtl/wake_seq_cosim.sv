// ngspice d_cosim wrapper of wake_seq, with one vector each way because the
// port order of a Verilated model is not kept. Bit 2 is the first node in the
// d_cosim instance's lists.

module wake_seq_cosim (
    input  logic [2:0] inputs,
    output logic [2:0] outputs
);

  logic bias_en;
  logic clamp;
  logic ready;

  wake_seq sequencer (
      .en     (inputs[2]),
      .clk    (inputs[1]),
      .rst_n  (inputs[0]),
      .bias_en(bias_en),
      .clamp  (clamp),
      .ready  (ready)
  );

  // d_cosim holds every output at zero until its first input event, and the
  // benches start enabled so that no HBT sits at zero current in the operating
  // point. So bias_en and ready leave inverted, for inverting bridges, and the
  // model starts in the enabled and ready state to match.
  assign outputs = {~bias_en, clamp, ~ready};

  initial begin
    sequencer.sync_first = 1'b1;
    sequencer.bias_en = 1'b1;
    sequencer.count = 3'd7;
    sequencer.released = 1'b1;
    sequencer.ready = 1'b1;
  end

endmodule

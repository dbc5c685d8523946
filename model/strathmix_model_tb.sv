// Model bench driver: wakes the model, then holds the RF tone at the
// acceptance level and at each level of a power sweep for one segment each,
// recording if_p and if_n in ngspice's wrdata layout. benches/model.py reads
// the record and the segment list and measures the IF tone in each segment.

`timescale 1ps / 1fs

module strathmix_model_tb;
  import strathmix_pkg::*;

  localparam real ClockPs = 10000.0;
  localparam real SegmentPs = 3000.0;
  localparam real RecordStepPs = 10.0;
  localparam int WakeCycles = 100;

  real rf_amplitude_v;
  real rf_frequency_hz;
  real lo_amplitude_v;
  real lo_frequency_hz;
  real if_p;
  real if_n;
  logic en;
  logic clk;
  logic rst_n;
  logic ready;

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

  function automatic real required_real(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "plusarg +%s= is missing", name);
    return value;
  endfunction

  function automatic string required_string(string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value)) $fatal(1, "plusarg +%s= is missing", name);
    return value;
  endfunction

  initial begin
    clk = 1'b0;
    forever #(ClockPs / 2.0) clk = ~clk;
  end

  // Recorder
  int record_file;
  bit recording = 1'b0;

  initial begin
    record_file = $fopen(required_string("record"), "w");
    if (record_file == 0) $fatal(1, "cannot write the record");
    wait (recording);
    #(RecordStepPs / 2.0);
    while (recording) begin
      $fdisplay(record_file, "%.12e %.12e %.12e %.12e", $realtime * 1e-12, if_p,
                $realtime * 1e-12, if_n);
      #(RecordStepPs);
    end
    $fclose(record_file);
  end

  // Stimulus
  initial begin
    real rf_hz, lo_hz, lo_dbm, accept_dbm, start_dbm, step_dbm, level_dbm, start_s;
    int count, segment_file, cycles;

    rf_hz = required_real("rf_hz");
    lo_hz = required_real("lo_hz");
    lo_dbm = required_real("lo_dbm");
    accept_dbm = required_real("accept_dbm");
    start_dbm = required_real("sweep_start_dbm");
    step_dbm = required_real("sweep_step_dbm");
    if (!$value$plusargs("sweep_count=%d", count) || count < 2 || count > 1000)
      $fatal(1, "plusarg +sweep_count= must be 2 to 1000");
    segment_file = $fopen(required_string("segments"), "w");
    if (segment_file == 0) $fatal(1, "cannot write the segment list");

    rf_amplitude_v = 0.0;
    rf_frequency_hz = rf_hz;
    lo_amplitude_v = dbm_to_amplitude(lo_dbm);
    lo_frequency_hz = lo_hz;
    en = 1'b0;
    rst_n = 1'b0;
    #(2.0 * ClockPs) rst_n = 1'b1;
    #(ClockPs) en = 1'b1;

    cycles = 0;
    while (!ready && cycles < WakeCycles) begin
      @(posedge clk);
      cycles++;
    end
    if (!ready) $fatal(1, "ready did not rise within %0d cycles", WakeCycles);
    $display("wake_cycles = %0d", cycles);

    // the acceptance level, then the sweep
    recording = 1'b1;
    for (int segment = 0; segment <= count; segment++) begin
      level_dbm = segment == 0 ? accept_dbm : start_dbm + (segment - 1) * step_dbm;
      rf_amplitude_v = dbm_to_amplitude(level_dbm);
      start_s = $realtime * 1e-12;
      #(SegmentPs);
      if (!ready) $fatal(1, "ready fell during the sweep");
      $fdisplay(segment_file, "%.12e %.12e %.6f", start_s, $realtime * 1e-12, level_dbm);
    end
    recording = 1'b0;
    $fclose(segment_file);
    #(2.0 * RecordStepPs);
    $display("model run done");
    $finish;
  end

endmodule

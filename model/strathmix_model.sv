// Real-number model of the strathmix macro for chip-level simulation. The RF
// and LO inputs are tones (amplitude and frequency), and the IF output is a
// waveform at f_RF - 2 f_LO, computed every sample_ps from the conversion gain
// at the RF frequency, a Rapp compression law and the one-pole IF response.
// The wake-up sequencer is the product RTL, so en, clk, rst_n and ready behave
// exactly as on silicon. Every parameter carries its datasheet name, and the
// model bench fits them at each corner from block simulations.

`timescale 1ps / 1fs

module strathmix_model
  import strathmix_pkg::*;
#(
    // conversion gain at 57, 60 and 64 GHz with the LO at (f_RF - 1 GHz) / 2
    parameter real conversion_gain_57_db = 9.4,
    parameter real conversion_gain_60_db = 9.7,
    parameter real conversion_gain_64_db = 9.8,
    parameter real if_pole_hz = 13e9,
    parameter real input_p1db_dbm = -18.0,
    parameter real rapp_smoothness = 1.0,
    parameter real lo2_leakage_dbm = -50.0,
    parameter real lo2_leakage_slope_db_per_db = 2.0,
    parameter real supply_current_enabled_ma = 15.9,
    parameter real supply_current_power_down_ua = 0.5,
    parameter real output_common_mode_v = 1.4,
    parameter real sample_ps = 10.0
) (
    input  tone_t rf_in,
    input  tone_t lo_in,
    output real   if_p,
    output real   if_n,
    input  real   iref,
    input  logic  en,
    input  logic  clk,
    input  logic  rst_n,
    output logic  ready,
    input  real   avdd,
    input  real   dvdd,
    input  real   gnd
);

  localparam real Pi = 3.14159265358979;
  localparam real NominalIfHz = 1e9;

  logic bias_en;
  logic clamp;

  // figures that the model reports
  real avdd_current_a;
  real rf_in_2lo_dbm;
  real if_amplitude_v;

  wake_seq sequencer (
      .en     (en),
      .clk    (clk),
      .rst_n  (rst_n),
      .bias_en(bias_en),
      .clamp  (clamp),
      .ready  (ready)
  );

  // Gain against RF frequency
  // Straight lines in dB between the three fitted points, held flat outside
  // the band.
  function automatic real gain_at_rf_db(real f_rf);
    if (f_rf <= 57e9) return conversion_gain_57_db;
    if (f_rf <= 60e9)
      return conversion_gain_57_db + (conversion_gain_60_db - conversion_gain_57_db) * (f_rf - 57e9) / 3e9;
    if (f_rf <= 64e9)
      return conversion_gain_60_db + (conversion_gain_64_db - conversion_gain_60_db) * (f_rf - 60e9) / 4e9;
    return conversion_gain_64_db;
  endfunction

  // IF response relative to the 1 GHz IF at which the gain is given
  function automatic real if_response_db(real f_if);
    return 10.0 * $log10((1.0 + (NominalIfHz / if_pole_hz) ** 2) / (1.0 + (f_if / if_pole_hz) ** 2));
  endfunction

  // Rapp law: output amplitude against input amplitude, both at the input
  // plane. a_sat is set so that the gain is 1 dB down at input_p1db_dbm.
  function automatic real compressed_amplitude(real a_in);
    real a_p1db, a_sat, p;
    p = rapp_smoothness;
    a_p1db = dbm_to_amplitude(input_p1db_dbm);
    a_sat = a_p1db / ((10.0 ** (2.0 * p / 20.0) - 1.0) ** (1.0 / (2.0 * p)));
    return a_in / ((1.0 + (a_in / a_sat) ** (2.0 * p)) ** (1.0 / (2.0 * p)));
  endfunction

  // IF amplitude
  // The gain is a power ratio into the 50 ohm differential load, so the
  // differential peak voltage follows from the available RF power.
  function automatic real if_peak_v(tone_t rf, tone_t lo);
    real f_if, gain_db, p_in_w, p_if_w;
    if (rf.amplitude_v <= 0.0 || lo.amplitude_v <= 0.0) return 0.0;
    f_if = rf.frequency_hz - 2.0 * lo.frequency_hz;
    if (f_if < 0.0) f_if = -f_if;
    gain_db = gain_at_rf_db(rf.frequency_hz) + if_response_db(f_if);
    p_in_w = compressed_amplitude(rf.amplitude_v) ** 2 / (2.0 * PortOhms);
    p_if_w = p_in_w * 10.0 ** (gain_db / 10.0);
    return $sqrt(2.0 * PortOhms * p_if_w);
  endfunction

  // Supply current and 2LO leakage
  always_comb begin
    avdd_current_a = bias_en ? supply_current_enabled_ma * 1e-3 : supply_current_power_down_ua * 1e-6;
    if (bias_en && lo_in.amplitude_v > 0.0)
      rf_in_2lo_dbm = lo2_leakage_dbm + lo2_leakage_slope_db_per_db * tone_dbm(lo_in);
    else rf_in_2lo_dbm = -300.0;
  end

  // IF waveform
  // While clamped the outputs are shorted, and in power-down the followers
  // are off and the outputs sit at ground.
  real phase_time_s;

  initial begin
    if_p = 0.0;
    if_n = 0.0;
    phase_time_s = 0.0;
    forever begin
      #(sample_ps);
      phase_time_s = $realtime * 1e-12;
      if_amplitude_v = bias_en && !clamp ? if_peak_v(rf_in, lo_in) : 0.0;
      if (!bias_en) begin
        if_p = 0.0;
        if_n = 0.0;
      end else begin
        if_p = output_common_mode_v + 0.5 * if_amplitude_v
            * $cos(2.0 * Pi * (rf_in.frequency_hz - 2.0 * lo_in.frequency_hz) * phase_time_s);
        if_n = 2.0 * output_common_mode_v - if_p;
      end
    end
  end

endmodule

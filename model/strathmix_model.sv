// Real-number model of the strathmix macro for chip-level simulation. The RF
// and LO inputs are tones, each an amplitude and a frequency on real ports,
// and the IF output is a waveform at f_RF - 2 f_LO, computed every sample_ps
// from the conversion gain at the RF frequency and LO power, a Rapp
// compression law and the one-pole IF response. The wake-up sequencer is the
// product RTL, so en, clk, rst_n and ready behave as on silicon once its
// flops have been cleared. In a four-state simulation they clear only on a
// falling edge of en & rst_n, which a declaration initialiser does not make:
// declare en and rst_n without initialisers and, before the first wake,
// drive en or rst_n low by an assignment. Otherwise clamp and ready stay
// unknown through the wake.

`timescale 1ps / 1fs

module strathmix_model
  import strathmix_pkg::*;
#(
    // conversion gain at 57, 60 and 64 GHz with a 0 dBm LO at (f_RF - 1 GHz) / 2
    parameter real conversion_gain_57_db = 9.4,
    parameter real conversion_gain_60_db = 9.7,
    parameter real conversion_gain_64_db = 9.8,
    // gain change with the LO at P dBm, a P + b P^2, the same over the band
    parameter real lo_gain_slope_db_per_db = 0.62,
    parameter real lo_gain_curvature_db_per_db2 = -0.056,
    parameter real if_pole_hz = 13e9,
    parameter real input_p1db_dbm = -18.0,
    parameter real rapp_smoothness = 1.0,
    // 2LO at rf_in and supply current, both with the LO at 0 dBm
    parameter real lo2_leakage_dbm = -50.0,
    parameter real lo2_leakage_slope_db_per_db = 2.0,
    parameter real supply_current_enabled_ma = 15.9,
    parameter real supply_current_lo_off_ma = 12.4,
    parameter real supply_current_power_down_ua = 0.5,
    parameter real output_common_mode_v = 1.4,
    parameter real sample_ps = 10.0
) (
    input  real  rf_amplitude_v,
    input  real  rf_frequency_hz,
    input  real  lo_amplitude_v,
    input  real  lo_frequency_hz,
    output real  if_p,
    output real  if_n,
    input  real  iref,
    input  logic en,
    input  logic clk,
    input  logic rst_n,
    output logic ready,
    input  real  avdd,
    input  real  dvdd,
    input  real  gnd
);

  localparam real Pi = 3.14159265358979;
  localparam real NominalIfHz = 1e9;
  localparam real LoReferenceDbm = 0.0;

  logic bias_en;
  logic clamp;

  // Figures that the model reports
  // The supply current counts avdd, dvdd and the iref pin together.
  real supply_current_a;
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

  // Datasheet values in force
  // Each starts at its parameter, and a plusarg of the same name replaces it
  // at run time (+conversion_gain_60_db=7.6), so that one build of a chip
  // testbench can be run at every corner.
  real sheet_conversion_gain_57_db;
  real sheet_conversion_gain_60_db;
  real sheet_conversion_gain_64_db;
  real sheet_lo_gain_slope_db_per_db;
  real sheet_lo_gain_curvature_db_per_db2;
  real sheet_if_pole_hz;
  real sheet_input_p1db_dbm;
  real sheet_rapp_smoothness;
  real sheet_lo2_leakage_dbm;
  real sheet_lo2_leakage_slope_db_per_db;
  real sheet_supply_current_enabled_ma;
  real sheet_supply_current_lo_off_ma;
  real sheet_supply_current_power_down_ua;
  real sheet_output_common_mode_v;

  function automatic real plusarg_or(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    sheet_conversion_gain_57_db = plusarg_or("conversion_gain_57_db", conversion_gain_57_db);
    sheet_conversion_gain_60_db = plusarg_or("conversion_gain_60_db", conversion_gain_60_db);
    sheet_conversion_gain_64_db = plusarg_or("conversion_gain_64_db", conversion_gain_64_db);
    sheet_lo_gain_slope_db_per_db = plusarg_or("lo_gain_slope_db_per_db", lo_gain_slope_db_per_db);
    sheet_lo_gain_curvature_db_per_db2 =
        plusarg_or("lo_gain_curvature_db_per_db2", lo_gain_curvature_db_per_db2);
    sheet_if_pole_hz = plusarg_or("if_pole_hz", if_pole_hz);
    sheet_input_p1db_dbm = plusarg_or("input_p1db_dbm", input_p1db_dbm);
    sheet_rapp_smoothness = plusarg_or("rapp_smoothness", rapp_smoothness);
    sheet_lo2_leakage_dbm = plusarg_or("lo2_leakage_dbm", lo2_leakage_dbm);
    sheet_lo2_leakage_slope_db_per_db =
        plusarg_or("lo2_leakage_slope_db_per_db", lo2_leakage_slope_db_per_db);
    sheet_supply_current_enabled_ma = plusarg_or("supply_current_enabled_ma", supply_current_enabled_ma);
    sheet_supply_current_lo_off_ma = plusarg_or("supply_current_lo_off_ma", supply_current_lo_off_ma);
    sheet_supply_current_power_down_ua =
        plusarg_or("supply_current_power_down_ua", supply_current_power_down_ua);
    sheet_output_common_mode_v = plusarg_or("output_common_mode_v", output_common_mode_v);
    if (sheet_if_pole_hz <= 0.0 || sheet_rapp_smoothness <= 0.0)
      $fatal(1, "strathmix_model: if_pole_hz and rapp_smoothness must be positive");
  end

  // Gain against RF frequency
  // Straight lines in dB between the three fitted points, held flat outside
  // the band.
  function automatic real gain_at_rf_db(real f_rf);
    if (f_rf <= 57e9) return sheet_conversion_gain_57_db;
    if (f_rf <= 60e9)
      return sheet_conversion_gain_57_db
          + (sheet_conversion_gain_60_db - sheet_conversion_gain_57_db) * (f_rf - 57e9) / 3e9;
    if (f_rf <= 64e9)
      return sheet_conversion_gain_60_db
          + (sheet_conversion_gain_64_db - sheet_conversion_gain_60_db) * (f_rf - 60e9) / 4e9;
    return sheet_conversion_gain_64_db;
  endfunction

  // Gain against LO power
  // A parabola in the LO power P (dBm, against 0 dBm), fitted through the
  // gain at -2, 0 and +2 dBm, and held at its turning point beyond it so
  // that the gain never turns back.
  //   D(P) = a P + b P^2,  a = lo_gain_slope_db_per_db,  b = lo_gain_curvature_db_per_db2
  function automatic real lo_gain_change_db(real lo_dbm);
    real p, turn;
    p = lo_dbm - LoReferenceDbm;
    if (sheet_lo_gain_curvature_db_per_db2 != 0.0) begin
      turn = -sheet_lo_gain_slope_db_per_db / (2.0 * sheet_lo_gain_curvature_db_per_db2);
      if ((turn > 0.0 && p > turn) || (turn < 0.0 && p < turn)) p = turn;
    end
    return sheet_lo_gain_slope_db_per_db * p + sheet_lo_gain_curvature_db_per_db2 * p * p;
  endfunction

  // IF response relative to the 1 GHz IF at which the gain is given
  //   H(f) = (1 + (1 GHz / f_pole)^2) / (1 + (f / f_pole)^2), as power
  function automatic real if_response_db(real f_if);
    return 10.0 * $log10((1.0 + (NominalIfHz / sheet_if_pole_hz) ** 2)
                         / (1.0 + (f_if / sheet_if_pole_hz) ** 2));
  endfunction

  // Rapp law: output amplitude against input amplitude, both at the input
  // plane. a_sat is set so that the gain is 1 dB down at input_p1db_dbm.
  //   a_out = a_in / (1 + (a_in / a_sat)^(2p))^(1/(2p))
  function automatic real compressed_amplitude(real a_in);
    real a_p1db, a_sat, p;
    p = sheet_rapp_smoothness;
    a_p1db = dbm_to_amplitude(sheet_input_p1db_dbm);
    a_sat = a_p1db / ((10.0 ** (2.0 * p / 20.0) - 1.0) ** (1.0 / (2.0 * p)));
    return a_in / ((1.0 + (a_in / a_sat) ** (2.0 * p)) ** (1.0 / (2.0 * p)));
  endfunction

  // IF amplitude
  // The gain is a power ratio into the 50 ohm differential load, so the
  // differential peak voltage follows from the available RF power.
  function automatic real if_peak_v(real rf_v, real rf_hz, real lo_v, real lo_hz);
    real f_if, gain_db, p_in_w, p_if_w;
    if (rf_v <= 0.0 || lo_v <= 0.0) return 0.0;
    f_if = rf_hz - 2.0 * lo_hz;
    if (f_if < 0.0) f_if = -f_if;
    gain_db = gain_at_rf_db(rf_hz) + lo_gain_change_db(amplitude_dbm(lo_v))
        + if_response_db(f_if);
    p_in_w = compressed_amplitude(rf_v) ** 2 / (2.0 * PortOhms);
    p_if_w = p_in_w * 10.0 ** (gain_db / 10.0);
    return $sqrt(2.0 * PortOhms * p_if_w);
  endfunction

  // Supply current and 2LO leakage
  // The push-push pair's pulse current follows the LO swing nearly
  // linearly, so the enabled current runs in a straight line from its LO-off
  // value through its value at 0 dBm.
  //   I = I_lo_off + (I_enabled - I_lo_off) * a_lo / a_lo(0 dBm)
  //   P_2lo = lo2_leakage_dbm + slope * (P_lo - 0 dBm)
  always @* begin
    if (!bias_en) supply_current_a = sheet_supply_current_power_down_ua * 1e-6;
    else
      supply_current_a = 1e-3 * (sheet_supply_current_lo_off_ma
          + (sheet_supply_current_enabled_ma - sheet_supply_current_lo_off_ma)
          * lo_amplitude_v / dbm_to_amplitude(LoReferenceDbm));
    if (bias_en && lo_amplitude_v > 0.0)
      rf_in_2lo_dbm = sheet_lo2_leakage_dbm
          + sheet_lo2_leakage_slope_db_per_db * (amplitude_dbm(lo_amplitude_v) - LoReferenceDbm);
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
      if_amplitude_v = bias_en && !clamp
          ? if_peak_v(rf_amplitude_v, rf_frequency_hz, lo_amplitude_v, lo_frequency_hz) : 0.0;
      if (!bias_en) begin
        if_p = 0.0;
        if_n = 0.0;
      end else begin
        if_p = sheet_output_common_mode_v + 0.5 * if_amplitude_v
            * $cos(2.0 * Pi * (rf_frequency_hz - 2.0 * lo_frequency_hz) * phase_time_s);
        if_n = 2.0 * sheet_output_common_mode_v - if_p;
      end
    end
  end

endmodule

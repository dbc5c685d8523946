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
    // 2LO at rf_in and supply current, both with the LO at 0 dBm
    parameter real lo2_leakage_dbm = -50.0,
    parameter real lo2_leakage_slope_db_per_db = 2.0,
    parameter real supply_current_enabled_ma = 15.9,
    parameter real supply_current_lo_off_ma = 12.4,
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
  typedef struct {
    real conversion_gain_57_db;
    real conversion_gain_60_db;
    real conversion_gain_64_db;
    real if_pole_hz;
    real input_p1db_dbm;
    real rapp_smoothness;
    real lo2_leakage_dbm;
    real lo2_leakage_slope_db_per_db;
    real supply_current_enabled_ma;
    real supply_current_lo_off_ma;
    real supply_current_power_down_ua;
    real output_common_mode_v;
  } sheet_t;

  sheet_t sheet;

  function automatic real plusarg_or(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    sheet.conversion_gain_57_db = plusarg_or("conversion_gain_57_db", conversion_gain_57_db);
    sheet.conversion_gain_60_db = plusarg_or("conversion_gain_60_db", conversion_gain_60_db);
    sheet.conversion_gain_64_db = plusarg_or("conversion_gain_64_db", conversion_gain_64_db);
    sheet.if_pole_hz = plusarg_or("if_pole_hz", if_pole_hz);
    sheet.input_p1db_dbm = plusarg_or("input_p1db_dbm", input_p1db_dbm);
    sheet.rapp_smoothness = plusarg_or("rapp_smoothness", rapp_smoothness);
    sheet.lo2_leakage_dbm = plusarg_or("lo2_leakage_dbm", lo2_leakage_dbm);
    sheet.lo2_leakage_slope_db_per_db =
        plusarg_or("lo2_leakage_slope_db_per_db", lo2_leakage_slope_db_per_db);
    sheet.supply_current_enabled_ma = plusarg_or("supply_current_enabled_ma", supply_current_enabled_ma);
    sheet.supply_current_lo_off_ma = plusarg_or("supply_current_lo_off_ma", supply_current_lo_off_ma);
    sheet.supply_current_power_down_ua =
        plusarg_or("supply_current_power_down_ua", supply_current_power_down_ua);
    sheet.output_common_mode_v = plusarg_or("output_common_mode_v", output_common_mode_v);
    if (sheet.if_pole_hz <= 0.0 || sheet.rapp_smoothness <= 0.0)
      $fatal(1, "strathmix_model: if_pole_hz and rapp_smoothness must be positive");
  end

  // Gain against RF frequency
  // Straight lines in dB between the three fitted points, held flat outside
  // the band.
  function automatic real gain_at_rf_db(real f_rf);
    if (f_rf <= 57e9) return sheet.conversion_gain_57_db;
    if (f_rf <= 60e9)
      return sheet.conversion_gain_57_db
          + (sheet.conversion_gain_60_db - sheet.conversion_gain_57_db) * (f_rf - 57e9) / 3e9;
    if (f_rf <= 64e9)
      return sheet.conversion_gain_60_db
          + (sheet.conversion_gain_64_db - sheet.conversion_gain_60_db) * (f_rf - 60e9) / 4e9;
    return sheet.conversion_gain_64_db;
  endfunction

  // IF response relative to the 1 GHz IF at which the gain is given
  //   H(f) = (1 + (1 GHz / f_pole)^2) / (1 + (f / f_pole)^2), as power
  function automatic real if_response_db(real f_if);
    return 10.0 * $log10((1.0 + (NominalIfHz / sheet.if_pole_hz) ** 2)
                         / (1.0 + (f_if / sheet.if_pole_hz) ** 2));
  endfunction

  // Rapp law: output amplitude against input amplitude, both at the input
  // plane. a_sat is set so that the gain is 1 dB down at input_p1db_dbm.
  //   a_out = a_in / (1 + (a_in / a_sat)^(2p))^(1/(2p))
  function automatic real compressed_amplitude(real a_in);
    real a_p1db, a_sat, p;
    p = sheet.rapp_smoothness;
    a_p1db = dbm_to_amplitude(sheet.input_p1db_dbm);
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
  // The push-push pair's pulse current follows the LO swing nearly
  // linearly, so the enabled current runs in a straight line from its LO-off
  // value through its value at 0 dBm.
  //   I = I_lo_off + (I_enabled - I_lo_off) * a_lo / a_lo(0 dBm)
  //   P_2lo = lo2_leakage_dbm + slope * (P_lo - 0 dBm)
  always_comb begin
    if (!bias_en) supply_current_a = sheet.supply_current_power_down_ua * 1e-6;
    else
      supply_current_a = 1e-3 * (sheet.supply_current_lo_off_ma
          + (sheet.supply_current_enabled_ma - sheet.supply_current_lo_off_ma)
          * lo_in.amplitude_v / dbm_to_amplitude(LoReferenceDbm));
    if (bias_en && lo_in.amplitude_v > 0.0)
      rf_in_2lo_dbm = sheet.lo2_leakage_dbm
          + sheet.lo2_leakage_slope_db_per_db * (tone_dbm(lo_in) - LoReferenceDbm);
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
        if_p = sheet.output_common_mode_v + 0.5 * if_amplitude_v
            * $cos(2.0 * Pi * (rf_in.frequency_hz - 2.0 * lo_in.frequency_hz) * phase_time_s);
        if_n = 2.0 * sheet.output_common_mode_v - if_p;
      end
    end
  end

endmodule

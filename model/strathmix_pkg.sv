// Types shared by the strathmix model and its testbenches

package strathmix_pkg;

  // A tone at an RF or LO port. The amplitude is the peak voltage that the
  // source would put across a matched 50 ohm load, so -30 dBm is 10 mV.
  typedef struct {
    real amplitude_v;
    real frequency_hz;
  } tone_t;

  localparam real PortOhms = 50.0;

  function automatic real tone_dbm(tone_t tone);
    if (tone.amplitude_v <= 0.0) return -300.0;
    return 10.0 * $log10(tone.amplitude_v ** 2 / (2.0 * PortOhms) / 1e-3);
  endfunction

  function automatic real dbm_to_amplitude(real dbm);
    return $sqrt(2.0 * PortOhms * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

endpackage

// Port level and conversions shared by the strathmix model and its testbenches

package strathmix_pkg;

  // A tone's amplitude is the peak voltage that its source would put across
  // a matched 50 ohm load, so -30 dBm is 10 mV.
  localparam real PortOhms = 50.0;

  function automatic real amplitude_dbm(real amplitude_v);
    if (amplitude_v <= 0.0) return -300.0;
    return 10.0 * $log10(amplitude_v ** 2 / (2.0 * PortOhms) / 1e-3);
  endfunction

  function automatic real dbm_to_amplitude(real dbm);
    return $sqrt(2.0 * PortOhms * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

endpackage

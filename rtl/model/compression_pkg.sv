// AM-AM law of one branch, in delivered output power against available input power.
// The branch clips its waveform within each RF cycle along a Rapp curve,
// y = x / (1 + |x|^(2s))^(1/(2s)) with the clip level at 1, and the law is the fundamental of
// the clipped tone. Its output approaches psat, 4/pi above the clip level, only slowly,
// because the clipped tone keeps squaring up as the drive rises.
package compression_pkg;

  localparam real Pi = 3.14159265358979;
  localparam int QuarterPoints = 32;

  function automatic real dbm_to_mw(real dbm);
    return 10.0 ** (dbm / 10.0);
  endfunction

  function automatic real mw_to_dbm(real mw);
    return 10.0 * $log10(mw);
  endfunction

  function automatic real clip(real x, real smoothness);
    real size;
    size = (x < 0.0) ? -x : x;
    return x / (1.0 + size ** (2.0 * smoothness)) ** (0.5 / smoothness);
  endfunction

  // Fundamental of the clipped tone of amplitude a, by the midpoint rule over a quarter cycle
  function automatic real fundamental(real amplitude, real smoothness);
    real phase, sum;
    sum = 0.0;
    for (int k = 0; k < QuarterPoints; k++) begin
      phase = 0.5 * Pi * (k + 0.5) / QuarterPoints;
      sum += clip(amplitude * $sin(phase), smoothness) * $sin(phase);
    end
    return 2.0 * sum / QuarterPoints;
  endfunction

  // Output power for the linear output g pin, both in mW
  function automatic real branch_out(real linear_mw, real psat_mw, real smoothness);
    real amplitude;
    amplitude = (4.0 / Pi) * $sqrt(linear_mw / psat_mw);
    return psat_mw * (0.25 * Pi * fundamental(amplitude, smoothness)) ** 2;
  endfunction

  // Output power at which the gain has dropped by drop_db below its value at the reference
  // input. The branch bench reads its small-signal gain at its first step, where a soft law
  // has already lost a little gain, so the model reads its own gain at the same drive.
  function automatic real compressed_out(real gain, real psat_mw, real smoothness, real reference_mw,
                                         real drop_db);
    real target, low, high, middle;
    target = branch_out(gain * reference_mw, psat_mw, smoothness) / reference_mw * 10.0 ** (-drop_db / 10.0);
    low = $ln(reference_mw);
    high = low + $ln(1.0e8);
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (branch_out(gain * $exp(middle), psat_mw, smoothness) / $exp(middle) > target) low = middle;
      else high = middle;
    end
    return branch_out(gain * $exp(0.5 * (low + high)), psat_mw, smoothness);
  endfunction

  // Smoothness that puts the 3-dB point at p3db. That point rises towards psat as the
  // smoothness grows, so a bisection on its logarithm is enough. Returns 0 when no
  // smoothness in range fits.
  function automatic real clip_smoothness(real gain, real psat_mw, real p3db_mw, real reference_mw);
    real low, high, middle;
    low = $ln(0.2);
    high = $ln(20.0);
    if (!(p3db_mw > 0.0 && p3db_mw < psat_mw)) return 0.0;
    if (compressed_out(gain, psat_mw, $exp(low), reference_mw, 3.0) > p3db_mw ||
        compressed_out(gain, psat_mw, $exp(high), reference_mw, 3.0) < p3db_mw)
      return 0.0;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (compressed_out(gain, psat_mw, $exp(middle), reference_mw, 3.0) < p3db_mw) low = middle;
      else high = middle;
    end
    return $exp(0.5 * (low + high));
  endfunction

endpackage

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

  // Output power, over psat, at which the gain has dropped by drop_db
  function automatic real compressed_fraction(real smoothness, real drop_db);
    real target, low, high, middle;
    target = 10.0 ** (-drop_db / 20.0);
    low = $ln(1.0e-3);
    high = $ln(1.0e4);
    repeat (80) begin
      middle = 0.5 * (low + high);
      if (fundamental($exp(middle), smoothness) / $exp(middle) > target) low = middle;
      else high = middle;
    end
    return (0.25 * Pi * fundamental($exp(0.5 * (low + high)), smoothness)) ** 2;
  endfunction

  // Smoothness that puts the 3-dB point at p3db. The fraction rises with the smoothness, so
  // a bisection on its logarithm is enough. Returns 0 when no smoothness in range fits.
  function automatic real clip_smoothness(real psat_mw, real p3db_mw);
    real target, low, high, middle;
    target = p3db_mw / psat_mw;
    low = $ln(0.2);
    high = $ln(20.0);
    if (!(target > 0.0 && target < 1.0)) return 0.0;
    if (compressed_fraction($exp(low), 3.0) > target || compressed_fraction($exp(high), 3.0) < target)
      return 0.0;
    repeat (50) begin
      middle = 0.5 * (low + high);
      if (compressed_fraction($exp(middle), 3.0) < target) low = middle;
      else high = middle;
    end
    return $exp(0.5 * (low + high));
  endfunction

endpackage

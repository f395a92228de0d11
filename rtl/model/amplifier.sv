// Output power of the whole amplifier against its input power, in the high and low range.
// The input is split four ways less the splitter loss, each branch follows the clipping law
// set by its small-signal gain, psat and 3-dB point, and the four outputs add in phase less
// the combiner loss. The model prints the whole amplifier's 1-dB points, its psat and its own
// prediction of the branch 1-dB point, and writes the curves when +curve= names a file.
module amplifier;
  import compression_pkg::*;

  localparam int Branches = 4;
  localparam real SweepSpanDb = 80.0;
  localparam real SweepStepDb = 0.05;

  real gain_high_db, psat_high_dbm, p3db_high_dbm;
  real gain_low_db, psat_low_dbm, p3db_low_dbm;
  real splitter_loss_db, combiner_loss_db, reference_dbm;
  real smoothness_high, smoothness_low;
  real sweep_start_dbm;
  string curve_file;
  int missing = 0;

  task automatic read_parameter(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("model: no +%s", name);
      missing++;
    end
  endtask

  // whole amplifier
  function automatic real amplifier_out(real pin_dbm, real gain_db, real psat_dbm, real smoothness);
    real branch_in, branch_mw;
    branch_in = dbm_to_mw(pin_dbm - splitter_loss_db) / Branches;
    branch_mw = branch_out(dbm_to_mw(gain_db) * branch_in, dbm_to_mw(psat_dbm), smoothness);
    return mw_to_dbm(Branches * branch_mw) - combiner_loss_db;
  endfunction

  function automatic real branch_op1db(real gain_db, real psat_dbm, real smoothness);
    return mw_to_dbm(compressed_out(dbm_to_mw(gain_db), dbm_to_mw(psat_dbm), smoothness,
                                    dbm_to_mw(reference_dbm), 1.0));
  endfunction

  // 1-dB point and largest output of one range, from a sweep of the input power that starts
  // where each branch sees the reference input
  task automatic sweep(input real gain_db, input real psat_dbm, input real smoothness,
                       output real op1db_dbm, output real peak_dbm, output real small_gain_db);
    real pin, pout, gain, previous_pin, previous_gain, fraction;
    bit found;
    found = 0;
    small_gain_db = amplifier_out(sweep_start_dbm, gain_db, psat_dbm, smoothness) - sweep_start_dbm;
    peak_dbm = small_gain_db + sweep_start_dbm;
    previous_pin = sweep_start_dbm;
    previous_gain = small_gain_db;
    for (int k = 1; k * SweepStepDb <= SweepSpanDb; k++) begin
      pin = sweep_start_dbm + k * SweepStepDb;
      pout = amplifier_out(pin, gain_db, psat_dbm, smoothness);
      gain = pout - pin;
      if (pout > peak_dbm) peak_dbm = pout;
      if (!found && gain <= small_gain_db - 1.0) begin
        fraction = (previous_gain - (small_gain_db - 1.0)) / (previous_gain - gain);
        op1db_dbm = previous_pin + fraction * SweepStepDb + small_gain_db - 1.0;
        found = 1;
      end
      previous_pin = pin;
      previous_gain = gain;
    end
    if (!found) begin
      $display("model: the gain never falls by 1 dB");
      op1db_dbm = -1.0e9;
      missing++;
    end
  endtask

  task automatic write_curves();
    int file;
    real pin;
    file = $fopen(curve_file, "w");
    if (file == 0) begin
      $display("model: cannot write %s", curve_file);
      missing++;
      return;
    end
    $fdisplay(file, "pin_dbm pout_high_dbm pout_low_dbm");
    for (int k = 0; k * 0.5 <= SweepSpanDb; k++) begin
      pin = sweep_start_dbm + k * 0.5;
      $fdisplay(file, "%.2f %.4f %.4f", pin,
                amplifier_out(pin, gain_high_db, psat_high_dbm, smoothness_high),
                amplifier_out(pin, gain_low_db, psat_low_dbm, smoothness_low));
    end
    $fclose(file);
  endtask

  initial begin
    real op1db_high, op1db_low, psat_high, psat_low, gain_high, gain_low;

    read_parameter("gain_high_db", gain_high_db);
    read_parameter("psat_high_dbm", psat_high_dbm);
    read_parameter("p3db_high_dbm", p3db_high_dbm);
    read_parameter("gain_low_db", gain_low_db);
    read_parameter("psat_low_dbm", psat_low_dbm);
    read_parameter("p3db_low_dbm", p3db_low_dbm);
    read_parameter("splitter_loss_db", splitter_loss_db);
    read_parameter("combiner_loss_db", combiner_loss_db);
    read_parameter("reference_dbm", reference_dbm);
    if (missing != 0) $fatal(1, "model: %0d parameters missing", missing);
    sweep_start_dbm = reference_dbm + mw_to_dbm(Branches) + splitter_loss_db;

    // branch laws
    smoothness_high = clip_smoothness(dbm_to_mw(gain_high_db), dbm_to_mw(psat_high_dbm),
                                      dbm_to_mw(p3db_high_dbm), dbm_to_mw(reference_dbm));
    smoothness_low = clip_smoothness(dbm_to_mw(gain_low_db), dbm_to_mw(psat_low_dbm),
                                     dbm_to_mw(p3db_low_dbm), dbm_to_mw(reference_dbm));
    if (smoothness_high <= 0.0 || smoothness_low <= 0.0)
      $fatal(1, "model: no clipping law passes through p3db below psat");

    sweep(gain_high_db, psat_high_dbm, smoothness_high, op1db_high, psat_high, gain_high);
    sweep(gain_low_db, psat_low_dbm, smoothness_low, op1db_low, psat_low, gain_low);
    if ($value$plusargs("curve=%s", curve_file)) write_curves();
    if (missing != 0) $fatal(1, "model: a figure could not be taken");

    $display("smoothness_high = %.4f", smoothness_high);
    $display("smoothness_low = %.4f", smoothness_low);
    $display("branch_op1db_model_high_dbm = %.4f", branch_op1db(gain_high_db, psat_high_dbm, smoothness_high));
    $display("branch_op1db_model_low_dbm = %.4f", branch_op1db(gain_low_db, psat_low_dbm, smoothness_low));
    $display("gain_high_db = %.4f", gain_high);
    $display("gain_low_db = %.4f", gain_low);
    $display("op1db_high_dbm = %.4f", op1db_high);
    $display("op1db_low_dbm = %.4f", op1db_low);
    $display("psat_dbm = %.4f", psat_high);
    $display("psat_low_dbm = %.4f", psat_low);
    $finish;
  end

endmodule

Design review
=============

The plan was read before any design work by reviewers who had no part in it
and who worked concrete cases through it by hand. Each row below is one fault
they could show, with the case that fails, how bad it is, what we changed and
the run that must show the change works. Rows marked with a pending key are
covered by a bench or part that is not built yet; the key is on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Mismatch outside the trim loop. With single-device mirrors and a
       1/32 replica, each cell's tail moves 2.8 to 4% at one sigma (the kit
       draws a 10% area sigma per npn13G2 instance, shared by all copies
       made with m), so most of 80 cell values over 20 samples miss 6%.
     - serious
     - Every ratio outside the loop is built from separate unit instances,
       the mirrors carry 0.2 to 0.3 V of degeneration, the iref mirror is
       degenerated and the replica is built from the PA unit device. The
       budget is computed from the kit's sigma.
     - row tail_trim_mismatch (20 samples)
   * - The DAC window misses the core's spread. A VBE/rppd core spreads
       -18% to +16% over the corners, and a (24 + code)/32 DAC needs code
       14.9 of 15 at ss_85c.
     - serious
     - rppd core, DAC factor (26 + code)/32 with code 6 nominal, about two
       LSB to spare at each end.
     - row tail_trim at every corner, final code printed by the system
       bench
   * - Combiner loss at k = 0.7. Two resonated transformers at Q = 12 lose
       2.06 dB, and the compensation sections take the path to 2.5 to
       2.9 dB against 3 dB.
     - serious
     - Stacked top-metal loops with k of 0.78 to 0.8, compensation sections
       of 30 degrees or less, 2.8 dB budget for splitter and combiner.
     - row combiner_loss at every corner, row s21
   * - S21 at the ss_85c band edge near 11 dB, because rsil in the RF
       emitter path costs about 3 dB a stage at wcs and 85 C.
     - serious
     - The degeneration sits in the common emitter node, a virtual ground
       for the differential signal. The typical target is 21 dB.
     - row s21 at every corner
   * - CE saturation at ss_0c. With per-side degeneration the drop doubles
       at the bottom of the swing and leaves the CE transistor about 0.2 V.
     - serious
     - Tail-node degeneration and a cascode base at 0.78 of vcc, which
       leave about 0.7 V across the CE and 0.8 V across the CB device.
     - rows branch_op1db and vce_peak at ss_0c
   * - The driver clips within 1 dB of the PA at ss_85c, so the model's
       fixed smoothness misplaces the 1-dB point by over 1 dB.
     - serious
     - The driver core sees 200 ohm differential, stepped down to the
       100 ohm port. The model takes gain, saturation and the 3-dB point of
       each corner's branch run.
     - row model_agreement (pending key model), branch bench figures
       gain_db, p3db_dbm and psat_dbm
   * - mu from the two-port cannot see a cascode common-mode oscillation or
       an anti-phase mode between two branches on one transformer. An
       undamped 1 pF base bypass with 25 pH resonates near 32 GHz.
     - serious
     - Damped cascode base bypass (cap_cmim with series rppd) and a kick
       bench with common-mode and anti-phase pulses at ff_0c and ff_85c.
     - pending key kick_bench
   * - No power-on reset. With trim_start high before vcc is up, the search
       runs before the bias exists and may end at code 15, 41% high at
       ff_0c.
     - serious
     - A ready flag from the bias core, synchronised. The controller holds
       code 6 until ready has been high for 16 clocks, starts on the level
       of trim_start and returns to code 6 when a search is cut short.
     - system bench power-up, pending keys logic_bench and logic_reset
   * - Avalanche at ff_85c reverses the cascode base current (about 22 uA
       against 7 uA of base current).
     - minor
     - The cascode base divider sinks the reversed current.
     - rows vce_peak and vcb_peak at ff_85c, cascode base voltage printed
       by the branch bench
   * - An Nx=1 replica beside Nx=8 PA devices runs 1.3 to 1.6 K cooler, a
       fixed 1% error.
     - minor
     - The replica is built from the PA unit device at the same density.
     - row tail_trim
   * - A fixed half-LSB offset does not follow the LSB, which is 3.6% of
       target at ff_0c.
     - minor
     - The comparator offset is half an LSB of the DAC itself, from a
       half-unit leg.
     - row tail_trim at ff_0c
   * - Picosecond steps over microseconds of power-up and trim cost hours
       over five corners and 20 samples.
     - minor
     - The system deck resolves the tone only in its own window at the end
       of the run. Each bench's CPU time is recorded in the README.
     - CI run time

A second reading of the plan, again by hand and without simulation, added the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - On a 1 ms vcc ramp with trim_start already high, the bias core runs
       near 1.5 V, the search ends with the replica starved of headroom,
       and the code lands at 15 (28% high at full supply).
     - serious
     - ready now also requires vcc above about 2.1 V, with hysteresis, and
       the controller holds code 6 whenever the synchronised ready is low,
       so its fall restarts the search.
     - startup bench (ready_us on the 100 us ramp); a trim run on a slow
       ramp is pending key slow_ramp_trim
   * - trim_start tied high and vcc up first: ready is already high when
       vdig rises, the registers start at random, and one random state is
       done with code 15.
     - serious
     - Not fixed yet. The controller resets on a low ready or trim_start,
       but ready rises together with vdig. A vdig power-on delay on ready
       is needed.
     - pending key vdig_power_on_reset
   * - The PA mirrors' input current was missing from the DC power budget.
     - serious
     - Each PA mirror input is now tail/16, the driver's likewise, and
       every current is counted in the system bench's pdc_mw, taken at the
       supply pins. The replica was cut to a quarter of a PA cell to bring
       the total under 450 mW (see the results table).
     - row pdc
   * - The trim error budget counted eight replica devices where the plan
       gives two, and ignored the low range's halved degeneration drop. The
       sum came to 6.8% against 6%.
     - serious
     - The replica was enlarged and every range is budgeted at its own
       drop. The budget still does not close, because a unit npn13G2 near
       1.6 mA mismatches three times more than the rule assumes (see the
       note on replica mirror mismatch).
     - rows tail_trim and tail_trim_mismatch
   * - Compression is measured into an ideal 100 ohm load while the
       combiner may present another impedance at a corner, so the model
       could report a passing whole-amplifier figure that the circuit
       misses.
     - serious
     - The branch bench now loads the PA with the combiner itself. Inputs 2
       to 4 copy the branch output, so input 1 presents the port impedance
       of the corner (85 ohm with wcs passives, 137 ohm with bcs) at the tone
       and its harmonics. branch_op1db falls to 5.35 dBm at ss_85c (CI run
       of c080e54).
     - row branch_op1db; combiner bench zport_re_ohm and zport_im_ohm

Design review
=============

The plan was read before any design work by reviewers who had no part in it
and who worked concrete cases through it by hand. Each row below is one fault
they could show, with the case that fails, how bad it is, what we changed and
the run that must show the change works. A row marked with a pending key is
not yet shown by its run; the key is on the pending list with its figures.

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
     - row model_agreement at every corner (model bench), branch bench
       figures gain_db, p3db_dbm and psat_dbm
   * - mu from the two-port cannot see a cascode common-mode oscillation or
       an anti-phase mode between two branches on one transformer. An
       undamped 1 pF base bypass with 25 pH resonates near 32 GHz.
     - serious
     - Damped cascode base bypass (cap_cmim with series rppd) and a kick
       bench with common-mode and anti-phase pulses at ff_0c and ff_85c.
     - kick bench at every corner in both ranges, own rows kick_cm,
       kick_t4, kick_halves and kick_bias
   * - No power-on reset. With trim_start high before vcc is up, the search
       runs before the bias exists and may end at code 15, 41% high at
       ff_0c.
     - serious
     - A ready flag from the bias core, synchronised, and a power-on reset
       on vdig. The controller holds code 6 until ready has been high for
       a short hold (4 clocks since the enable switch), starts on the level
       of trim_start and returns to code 6 when a search is cut short.
     - system bench power-up, rows logic_bench and logic_reset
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
     - startup bench (ready_us on the 100 us ramp); make slow-ramp
       (doc/recorded_runs.md)
   * - trim_start tied high and vcc up first: ready is already high when
       vdig rises, the registers start at random, and one random state is
       done with code 15.
     - serious
     - A power-on reset cell on vdig (cells/por.sp) holds por_n low until
       vdig has been above about 0.9 V for about 0.4 us, and again after a
       dip, and resets the controller asynchronously.
     - make power-up (doc/recorded_runs.md); rows logic_reset and
       logic_bench (power-up cases with random registers)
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

The first whole circuit was then read against its own netlists, notes and
waveforms, and the plan was revised. A reader who had no part in the plan
worked the revised plan by hand and with a few operating points, and added the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each PA cell and the replica mirror through one npn13G2 at the
       pair's density, about 1.6 mA, near the unit's knee. A 10% area
       draw there moves VBE by 7.7 mV, and the worst of 160 tail values
       over 20 samples was 10.8%.
     - serious
     - Every PA mirror is eight unit devices at 1/8 of the pair's density,
       each with its own rsil emitter resistor, and the replica is half a
       cell built the same way. The low range takes a fixed share of the
       high-range ibias and a PTAT share (see the low range's offset below).
     - row tail_trim_mismatch; the DC mismatch run at tt, ss_85c and
       ff_85c in both ranges (make trim-mismatch, doc/trim_mismatch.md)
   * - The search uses the DAC from end to end: code 15 at ss_85c and 1 at
       ff_0c. Any replica mismatch at ss_85c leaves the tails short with
       trim_done high.
     - serious
     - The bias core's spread is narrowed until every locked corner ends
       between codes 1 and 14.
     - own row trim_window on the system bench's trim_code; make
       trim-crossed (doc/trim_mismatch.md)
   * - A half-size replica costs 14 mW, and the first circuit had 4.7 mW
       to spare. Smaller drivers would cost compression at ss_85c.
     - serious
     - The replica's ibias and the comparator's bias flow only while the
       controller's enable is high (trim_start high, trim_done low).
     - row pdc at tt, 0 and 85 C; the system bench's pdc_search_mw and
       pdc_idle_mw
   * - With a two-stage synchroniser on cmp and three clocks a bit, each
       bit is judged on the code before it, and the search ends at code 8
       at tt.
     - serious
     - cmp is sampled two clocks after the trial bit is set and the bit is
       decided two clocks later, four clocks a bit.
     - the system bench's trim_code against the DC search; row logic_bench
       (switch point swept with cmp lagging 1.5 clocks)
   * - With N = 8 and a low-range ratio exact at tt, the low-range tail
       keeps a systematic offset of about +3% at ss_85c and -3% at ff_85c,
       which adds to the mismatch at those corners.
     - serious
     - N = 8. The low range takes 8 of the 18 units of the trimmed
       high-range ibias and two units of a PTAT current over rsil, which
       falls with wcs rsil and rises with bcs. Its offset is under 0.6%
       at the five corners without mismatch.
     - the DC mismatch run (doc/trim_mismatch.md), row tail_trim at every
       corner. The low-range offset is now -0.45 to +0.56% without
       mismatch. The record at commit 3846259 holds 6% at four corners and
       misses at ff_85c by 0.04 points on one of 160 values (pending key
       trim_mismatch_corners)
   * - The system bench makes 27 of the CI runs, and 80% of its time points
       sit at clock edges. Fewer clocks alone leave CI near 30 minutes and
       near the limit on a 2-core machine.
     - serious
     - A shorter hold, the search started at ready, the bench clock stopped
       after trim_done, shorter quiet windows, and the peak-voltage rows
       run with the branch once a corner.
     - CPU time of each bench and of the whole CI run, recorded in the
       README
   * - One cascode divider shared by the four cells would be a virtual
       ground for modes in which the cells' common modes oppose each other.
     - serious if chosen
     - Every cell keeps its own divider. A kick on one cell's cascode base
       alone, and anti-phase kicks between branches, show the damping.
     - kick bench at every corner in both ranges, own rows
   * - Switching back to the high range pulls each PA tail down to about
       7 mA for about 150 ns while the parked PMOS halves reconnect.
     - minor
     - At first none, because the range is changed between bursts. Since
       the review of the signed-off amplifier the ten high-range units of
       each output keep their gates on the DAC line and have their drain
       current steered to a dump in the low range, so the return settles
       in a few ns. The settling time is stated in the datasheet.
     - the system bench's range_settle_ns at every corner; the datasheet
   * - At saturation the PA cascode sees 2.2 V collector to emitter at tt,
       above BVCEO, and nothing in the specification limits the drive.
     - minor
     - The datasheet states the peak against input power at ff_0c, the
       cascode base impedance that makes it tolerable, and the largest
       input power for a stated peak.
     - stretch row vce_peak; the datasheet (peak against input power at
       ff_0c from the branch bench)

Review of the signed-off amplifier
----------------------------------

The signed-off amplifier and the plan beyond the specification (mismatch at
every corner, a third range, the drawn combiner) had the same kind of review.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A host raises range 100 ns before a bit is sampled. The parked half
       of every PMOS output reconnects to the gate line shared with the
       replica, the replica drops to a quarter for about 150 ns, cmp reads
       low, the bit is kept, and the search ends at code 8 with every tail
       about 7% high.
     - serious
     - The controller holds range in a latch that is transparent while
       enable is low, so a change reaches the bias only outside a search,
       even with the clock stopped. The parked gate lines sit at the DAC's
       gate level, which shortens the dip itself.
     - row logic_bench (range edges at every clock of a search, after
       trim_done and with the clock stopped), planted fault
       logic_no_range_hold, and the system bench, which drops range for
       0.6 us inside its search at every corner
   * - A third range at a quarter of the tail puts the mirror's 8 units at
       66 uA over 0.12 V, where a tail moves 1% per mV of offset, and with
       the PTAT share doubled about a quarter of 20-sample sets miss 6%.
     - serious
     - The third range runs at the lowest tail at which its budget closes,
       computed first, with the drivers halved only where S11, mu and the
       compression order allow.
     - not built yet; the third range's own rows when it is
   * - A combiner winding drawn as plain metal is one net to Magic, which
       shorts rfout to gnd and each T4 input to vcc and drops every
       resonator as a shorted device.
     - serious
     - Each winding and route is a cell of its own that extracts as a
       subcircuit, as the kit's inductor cells do, with the same
       subcircuits and formula models in the schematic.
     - not built yet; the drawn combiner's own configuration when it is
   * - The third range adds 23 to 32 CPU-minutes to a CI run of 135 to 159,
       which a 2-core machine cannot finish within a landing's time.
     - serious
     - The savings are measured before the range lands; if they fall
       short, its kick and model rows move to a recorded target.
     - the CI run's wall and CPU time in the README, and the ci_time row
       while it is over
   * - One LSB is a thirtieth of the core current, so it is 4.4% of the
       tail at ff_0c against 3.7% at tt, and the quantisation's share of
       the budget was taken too small at the fast corners.
     - minor
     - The budget takes the LSB per corner, measured by the DC trim deck at
       its final code (2.89% at ss_85c to 4.38% at ff_0c). The DAC keeps
       its 4 bits.
     - make trim-mismatch at all five corners (description of the trim
       with mismatch)
   * - The corner mismatch runs missed 6% with the four cells' mean shifted
       up by 1.3 to 1.9%, and no run had measured where that came from.
     - serious
     - The DC trim deck prints every factor of the loop, and the shift was
       traced to the quantisation (the run without mismatch sits at one
       point of the LSB, the samples spread over it) and to a gain shift of
       the cells that the half-size replica did not share. The replica is
       now a full PA cell and the PTAT share has two diode units.
     - the error-term tables and make trim-mismatch at all five corners
       (description of the trim with mismatch, note on the mean under
       mismatch). Worst of 160 values 3.9 to 4.9% at four corners and 6.04%
       at ff_85c after three recorded constructions (pending key
       trim_mismatch_corners)
   * - S21 peaks at 78 GHz at tt and 73 GHz at ss_85c, below the band, and
       at ss_85c the 3-dB bandwidth ends at 85.0 GHz.
     - minor
     - None for the rows, which hold with 5 dB of margin. The interstage
       resonators are re-centred when the drawn combiner moves them.
     - the sparam bench's S21 across 81 to 86 GHz at every corner, in the
       datasheet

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
     - cmp is sampled three clocks after the trial bit is set and the bit
       is decided a clock later, four clocks a bit.
     - the system bench's trim_code against the DC search; row logic_bench
       (switch point swept with cmp lagging 2.5 clocks)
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
       0.5 us inside its search at every corner, its rise 100 ns before a
       sample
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

Review of the trim at the edges of the supply and under mismatch
-----------------------------------------------------------------

The signed-off amplifier was run again from a clean clone, its system bench at
tt was read as waveforms, and its trim records, comparator and bias outputs
were read. A reviewer with no part in the plan then worked the revised plan
and the circuits by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator's tail, first-stage outputs and level-shift node
       carry no current and have no defined level while enable is low. A
       comparator sized for 0.5 mV of offset (pair 160 um, load 80 um by
       2 um) then gave a singular matrix in the kick bench at ff_85c, and
       today's smaller one leaves 1.35 mV of offset.
     - serious
     - Every comparator node gets a defined level with enable low and no
       current flowing, and only then are the pair and load sized for
       0.5 mV counting both.
     - later work on the trim's yield: the kick bench at every corner and
       make trim-mismatch at five corners in both ranges. Holding the nodes
       alone (tail and first-stage outputs at vcc through PMOS on en) did
       not bring the kick deck's operating point on KLU back at every run
       (note on the kick deck's operating point)
   * - On a 1 ms vcc ramp with trim_start tied high, ready trips at 2.06 to
       2.12 V at tt and the search ends one code high, so every tail ends
       2.9 to 3.9% high at 2.5 V. The DC search at 2.05 V ends 1 to 4 codes
       high at the five corners.
     - serious
     - The trim path gets its headroom and a flat supply slope, and ready
       trips from a temperature-flat level inside the specified supply.
     - make trim-supply (codes across vcc at five corners), rows
       ready_rise and ready_fall at every corner, make slow-ramp at tt,
       ss_0c, ss_85c and ff_85c, each ending at the system bench's code
       at full supply since the controller samples cmp three clocks after
       each trial bit (the row on the ramp at ff_85c, below)
   * - The power-up and slow-ramp records name circuits that were changed
       since (bias split, full replica, steered units, enable path, range
       latch).
     - minor
     - Both targets run again on the circuit as it stands, each record
       with its commit.
     - the recorded runs
   * - kick_bias at ss_85c in the low range rose from 0.053 to 0.076
       against 0.1 with the full replica, the two-diode PTAT share and the
       steered units, and no run names the cause.
     - minor
     - The kick bench is run with each change taken back in turn, and the
       cause is fixed or stated.
     - later work on the trim's yield: kick_bias at every corner in CI
   * - The worst of 160 values moves by two points when a change draws new
       samples. One set of 20 that the project never ran misses 6% at three
       corners, while the measured one-sigma terms predict a miss in about
       1% of sets.
     - serious
     - The trim is designed to a yield: each term's sigma from 60 samples
       at the worst corner, a Monte Carlo of the budget checked against
       every recorded set, and the circuit changed until the 95th
       percentile of the worst is under 5% at every corner.
     - first cut of the budget (meas/trim_budget.py, its tests, and the
       yield budget in the description of the trim with mismatch), from
       the terms of 20 samples at ff_85c carried to the other corners:
       95th percentile 4.7 to 6.0%, and the ten independent records sit
       higher than it predicts. Later work on the trim's yield: the terms
       from 60 samples at ff_85c, the circuit, and make trim-mismatch on
       the final circuit
   * - With the comparator's tail held at gnd while enable is low, irep at
       vcc and itgt at vcc - 0.5 V turn the pair hard on (about 20 mA), and
       holding its outputs at vcc would cost about 49 mW, over the power
       limit.
     - serious
     - The tail is held at vcc by a PMOS on en, the first-stage outputs at
       vcc and o2 at gnd, so no current flows and cmp rests low.
     - later work on the trim's yield: pdc at tt at 0 and 85 C, the kick
       bench with enable low, and the comparator's idle current in the DC
       trim deck
   * - The ready trip is about 2.9 VBE, so it falls 4.4 mV/K (2.25 V at
       0 C, 1.92 V at 85 C at tt), and the DAC reference's feed loses its
       headroom at 2.12 to 2.35 V because a beta helper's VBE is stacked on
       it. No trip fits both ss_0c and ss_85c.
     - serious
     - The DAC reference is a plain diode, the distribution PMOS run at
       0.25 V of overdrive, rep_switch drops under 20 mV, and a supply
       feed-forward into the core cancels the PA cells' own rise with vcc.
       Ready then trips from a bandgap level near 2.3 V.
     - make trim-supply before and after (description of the trim across
       the supply), rows ready_rise and ready_fall, the trip over 20
       mismatch samples at tt
   * - With 12 mA drivers, every PMOS unit still conducting into a cell or
       the dump and an 8.7 mA tail, the third range draws about 256 mW
       against its 250 mW.
     - serious
     - The tail is capped at 8.1 mA with 12 mA drivers, or the drivers are
       halved, or the idle units stop conducting into the dump in that
       range, with the settling that costs stated.
     - later work on the third range: its own power row at tt at 0 and
       85 C
   * - At ss_85c_pbcs_hv the low range sits 2.46 points above the high
       range, because its PTAT share follows rsil while the mirror's VBE
       offset follows the HBT. The third range would reach about 6.6% there
       before any mismatch.
     - serious
     - The third range's compensating current is a VBE difference of
       npn13G2 units at the pair's and the mirror's densities over rsil, so
       it follows both.
     - later work on the third range: make trim-crossed in all three
       ranges
   * - The kit's inductor cells extract as devices, so a formula model of
       L, k and R drops the winding's own 25 fF between windings and 15 fF
       to the substrate, and its Q of about 40 adds 1 to 2 dB that the part
       does not have.
     - serious
     - Each winding's model carries its plate, fringe and substrate
       capacitance from the kit's Magic tables and an R for a Q of 12.
     - later work on the drawn combiner: its own configuration and the
       combiner bench on the drawn netlist
   * - Every bench trims and measures at one supply, while at a fixed code
       the tails moved +1.1% (ss_0c) and +1.5% (ff_0c) from 2.375 to
       2.625 V.
     - minor
     - The DC trim deck prints the tails' move over the supply at the
       trimmed code, which the feed-forward brings to about zero, and the
       datasheet states it.
     - make trim-supply (tail_supply_move_pct at five corners), the
       datasheet
   * - A vdig dip after trim_done with the clock stopped resets the code to
       6 with trim_done low, and nothing searches again until the clock
       runs.
     - minor
     - The datasheet states it, with trim_done as the flag a host reads.
     - make power-up, whose second dip comes after the clock stops
   * - The slow ramp's search at ff_85c ended at code 4 against 5 at full
       supply. Code 5 sat 1.7 mV of sense under the threshold at 2.245 V,
       and the comparator took 200 ns to decide it after 16 mV the other
       way, against the 200 ns between a code step and the sample.
     - serious
     - The controller samples cmp three clocks (300 ns) after each trial
       bit instead of two, on one sampling stage that the code register
       reads a clock later, still four clocks a bit. A faster comparator
       (tail 0.33 mA) also mended the ramp but lost the kick deck's
       operating point on KLU, as every change of that netlist tried did
       at two of ten runs, held nodes or not.
     - make slow-ramp at tt, ss_0c, ss_85c and ff_85c (doc/recorded_runs.md);
       row logic_bench with cmp lagging 2.5 clocks, and planted fault
       logic_early_cmp
   * - A code found at one end of 0 to 85 C and held at the other moved
       every tail 9 to 12%.
     - serious
     - Half of each DAC unit's degeneration is PTAT.
     - rows tail_hold, tail_hold_typical and pdc_hold

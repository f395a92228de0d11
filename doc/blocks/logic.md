# Trim logic

The trim controller (trim_sar, SystemVerilog) runs a 4-bit successive-approximation search on the comparator's cmp and drives the DAC code of the bias block. It runs on vdig, is reset asynchronously by por_n from its own power-on reset cell, and switches the replica and the comparator on through enable only while a search can run. It also passes the range pin to the bias block as range_hold, which holds still while enable is high. In ngspice the controller runs through d_cosim as a Verilator build, between transistor-level sg13g2 buffers, in the trim_logic subcircuit.

## Controller

After reset the code is 6, done is low and enable is low. trim_start and ready each pass a two-stage synchroniser, and cmp a single stage. Once the synchronised trim_start is high, enable rises, and once ready is high as well the controller holds code 6 for four clocks (HoldClocks), so that the replica and the comparator can settle after enable has switched them on. The search then sets the MSB and takes four clocks a bit. cmp's stage samples it three clocks after the trial bit was set, and one clock later the bit is cleared if cmp was high, on the same edge that sets the next trial bit. That stage is the only register between the comparator and the code, and the code register reads it a whole clock after it sampled, which is the settling time that a second stage would give a metastable sample. A second stage would instead take a clock from the comparator's 300 ns or add a clock to every bit. After the LSB, done rises, enable falls and the code holds. The clock may stop from then on.

The four clocks a bit leave three for the bias, the replica and the comparator, and one for the sample to settle. A schedule of three clocks a bit would read cmp two clocks after the code changed, which the comparator does not meet for a code within a few mV of its threshold at the lowest search supply (below).

With ready already high, the clock edges after trim_start rises are:

| edge | event |
|---|---|
| 2 | trim_start through its synchroniser, enable rises, hold starts |
| 6 | end of hold, code 8 (trial bit 3) |
| 9 | cmp sampled for bit 3 |
| 10 | bit 3 decided, trial bit 2 set |
| 14, 18 | bits 2 and 1 decided, next trial bit set |
| 22 | bit 0 decided, done rises, enable falls |

A search therefore takes 22 clock periods (2.2 us at 10 MHz), and the bias, the replica and the comparator have three clock periods (300 ns) from each code change to the sample of cmp. With two (200 ns) the slow ramp's search at ff_85c ended one code low: code 5 sat 1.7 mV of sense under the threshold at 2.245 V, and cmp fell 199.9 ns after the step to it, 2 ns after the sample (doc/notes/trim-comparator-decision-time.md). The comparator bench of commit cd003a0 (benches/comparator.sp there, the replica as an ideal current stepped in 20 ns), run on the committed comparator in a copy of the tree at 2.24 V, decided 1 mV after 13 or 22 mV the other way in 157 to 278 ns over the five corners, the slowest at ss_85c, so a code within about 1 mV of the threshold can still be decided wrongly at ss_85c near the lowest rising trip, which ends the search one code (2.9% of the tail there) from the code at full supply.

If the synchronised trim_start or ready falls at any time, the controller returns to code 6 with done low, so a search cut short leaves the nominal code. enable follows trim_start alone. It stays high while trim_start is high and done is low, even while ready is low, and a fall of ready after the search therefore switches the replica and the comparator on again for the next search. trim_start may be tied to vdig. The controller then runs one search after every power-on reset, and again whenever ready falls and rises.

### Range hold

Every PMOS output of the bias block shares the DAC's gate line with the replica. In the first bias, when the range returned to high, the parked half of each output reconnected to that line and pulled it for about 150 ns, and the replica fell to about a quarter of its current. If that happens just before cmp is sampled, cmp reads low, the bit is kept, and the search ends on a wrong code with every tail high (design review R20 and R22). The bias now steers those units' drains and its dip lasts a few ns, but any range switch still moves the currents on the shared line, so we do not let the bias see a range change while a search runs.

range_hold comes from a latch that is transparent while enable is low and holds while enable is high. A range change during a search reaches the bias on the edge on which done rises and enable falls, or two clocks after trim_start falls. The search itself runs at whichever range the pin had when enable rose, which does not matter to the trim because the replica never changes range. A pin that moves right at the edge on which enable rises is latched at one level or the other, and the four clocks of hold and the settling of the replica follow before the first sample.

The hold is a latch and not a register because the clock may stop once done is high. A register would then keep the old range for good, while the latch stays open and range_hold follows the pin through the buffers of trim_logic alone (within 3 ns in the scratch run below).

enable is the latch's gate, so it comes straight from a register. The register is loaded with the value that start_sync[1] && !done takes on the same edge, so enable rises and falls on exactly the clocks it did as a gate. A gate on start_sync[1] and done could pulse high when both change on one edge, for example when ready has fallen after done and trim_start falls on the edge that clears done. Such a pulse would only close the latch for a moment, but with a register the question does not arise.

| port | direction | function |
|---|---|---|
| clk | in | trim clock, 10 MHz |
| por_n | in | asynchronous reset, low active |
| trim_start | in | high runs one search once ready is high |
| ready | in | bias core running and vcc above its threshold |
| cmp | in | high when the replica is above the threshold |
| range | in | range pin, 1 for the high range |
| code[3:0] | out | DAC code, 6 while idle |
| done | out | high once the search has finished, to the trim_done pin |
| enable | out | replica and comparator on, and the range latch closed |
| range_hold | out | range to the bias block, held while enable is high |

| register | bits | reset value | function |
|---|---|---|---|
| start_sync | 2 | 0 | trim_start synchroniser |
| ready_sync | 2 | 0 | ready synchroniser |
| cmp_sync | 1 | 0 | cmp's sampling stage |
| state | 2 | Hold | Hold, Search or Finished |
| count | 4 | 0 | clocks of the hold, then bit (count[3:2]) and clock in the bit (count[1:0]) |
| code | 4 | 6 | DAC code |
| done | 1 | 0 | search finished |
| enable | 1 | 0 | replica and comparator on, range latch closed |
| range_held (latch) | 1 | none | range latch, transparent while enable is low |

por_n sets every register to its reset value, and state, count, code and done also return to their reset values on any clock edge while the synchronised trim_start or ready is low. The range latch has no reset. enable is low under por_n, so the latch is open and range_hold follows range.

## Power-on reset

The por cell holds por_n low until vdig has been above its trip level for a delay, and pulls it low again after any dip below that level. An npn13G2 has its base on a vdig divider of 0.8 and 2 Mohm (rhigh) and works against a 1 Mohm pull-up, so the trip is one VBE over the divider ratio, near 0.9 V. It follows the bipolar process and not the MOS corners (see the note on the por trip level). A long-channel inverter, whose input moves slowly near the trip, and a second inverter turn the detector into a logic level. Above the trip a long PMOS charges a 0.2 pF cmim with about 0.5 uA, which sets the delay. Below it an NMOS empties the cap in under a nanosecond, so every dip restarts the delay. Two more inverters, the first again long-channel, square the slow ramp up into por_n.

By the values of its divider and pull-up the cell draws about 1.5 uA at 1.2 V. No run has measured it yet.

## Cosimulation

The Verilator wrapper of ngspice reorders the ports of a module, so the controller is seen through a top (cosim_top) with one input vector and one output vector. `make` builds it into build/cosim/cosim_top.so with `ngspice -- vlnggen --x-initial-edge`. vlnggen names its output after the first .v file it is given, so the top is a .v file and comes first.

| vector | bits, from the MSB |
|---|---|
| din[5:0] | por_n, ready, cmp, trim_start, clk, range |
| dout[6:0] | enable, done, code[3:0], range_hold |

A second range pin (lowcur) will go on top of each vector, so the bits of today's pins keep their places.

Verilator starts every signal at zero, so por_n is low from time zero without ever falling, and the asynchronous reset would not fire before the first clock. With `--x-initial-edge` a signal that starts at its initial value counts as an edge at time zero, and the registers come up at their reset values (see the note on the controller's initial reset).

In trim_logic, clk, trim_start, ready, cmp and range pass through sg13g2_buf_1 and then an adc_bridge with thresholds at 0.35 and 0.65 of vdig. por_n goes from the por cell straight into the bridge. A dac_bridge with 50 ps edges, like a standard cell's, feeds seven sg13g2_buf_2 on vdig, which drive the bias block's code switches, its range input (range_hold), the enable level shifter in the comparator and the trim_done pin. range_hold, and not the range pin, must drive the bias block.

Note that the bridges take their levels from the vdig of the corner, not from the vdig node. While vdig dips, the buffers therefore see nominal levels from the bridges, and their outputs are not exact.

Verilator finds no latch in the always_latch block once range_hold is merged into a bit of dout, and the cosim build stops on its NOLATCH warning. The latch therefore drives an internal signal (range_held), which is assigned to range_hold (see the note on the range latch in the cosim build).

A scratch deck at commit b8a3fe5 and tt (trim_logic alone with the por cell and the kit's stdcell netlists, cmp high above code 9, 25 clock periods from 1 us and then the clock stopped) showed the latch at work:

| time | range pin | range_hold | state |
|---|---|---|---|
| 0.95 us | fell at 0.90 us | 0 V | enable low, latch open |
| 1.6, 2.1, 2.6 us | rose at 1.5, fell at 2.0, rose at 2.5 us | 0 V | search running, enable high from 1.203 us |
| 3.203 us | high | rises with enable's fall | done high, code 9 |
| 3.80 and 4.30 us | fell, then rose | fell at 3.803, rose at 4.303 us | clock stopped since 3.45 us |

## Logic bench

The logic bench runs the controller's RTL against a real-number model of the trim loop in Verilator, and a reset test runs the RTL alone in Icarus. One script (benches/logic.sh) builds and runs both, and it is the command of the bench `logic` in the configuration. It runs once, with no corner, because nothing in the RTL or the model depends on process, supply or temperature. It prints `failures`, the number of failed cases (row logic_bench), and `unknown_outputs` (row logic_reset). It exits non-zero if a build or a run fails, if either figure is missing, if the C++ build was given -march, or if every power-up seed started from the same register state. `make logic` runs the same script into build/logic.

### Trim loop model

The model (rtl/model/trim_loop.sv) writes the loop in units of each current's target:

| quantity | model |
|---|---|
| DAC | (24 + code)/30 of its value at code 6 |
| PA tail | 26 mA × (1 + spread) × DAC, times 0.5 in the low range |
| replica | (1 + spread) × (1 + replica offset) × DAC |
| threshold | (1 + comparator offset) + (1 + spread)/60, only the second term without iref |
| cmp | high when the replica is more than 1e-6 above the threshold, 250 ns (2.5 clocks) after the code changes |
| settling | for 300 ns after enable rises cmp shows the wrong decision, and it is low while enable is low |
| range dip | for 150 ns after the range input rises, replica and tails at a quarter, and cmp low at once unless a quarter of the replica is above the threshold |
| ready | rises 100 ns after vcc is good, falls at once |

The spread is the untrimmed tail error at code 6. It is an input, so the bench can sweep it, while the offsets, the delays and the range ratio are parameters. The half-unit leg hangs on the DAC's base line, so its half LSB follows the spread. The model's range input is range_hold, as the bias sees it. The replica never changes range, so range moves the PA tail and not cmp, except for the dip of a return to the high range. The dip reaches cmp without the 250 ns lag of a code step, as in the failing case of design review R22, where a rise 100 ns before a sample turns that sample low. Since the bench moves its inputs 10 ns after an edge, a rise one clock before a sample clock is the one that corrupts a bit.

With no offsets, cmp is high at every code above the switch point s = 30/(1 + spread) − 23.5. The search keeps the largest code whose cmp is low, so it must end at s rounded down, at 0 when s is below 0, and at 15 when s is 15 or more. A switch point exactly on a code is a tie, which the model reads as low, so the search ends on that code. For example, a spread of −17.6% gives s = 12.91 and code 12, and +17% gives s = 2.14 and code 2. Inside the range the trimmed tail is then within half an LSB of its target.

The clocks of a search are the rising edges from the event that starts it (the last of por_n, trim_start and ready to rise) up to the edge on which trim_done rises, 22 by the edge table above. The bench changes every input 10 ns after a rising edge and reads the outputs there.

### Cases

Each case checks the code, trim_done and enable at the points given, and every miss is printed with the case's name. A case counts once in `failures` however many of its checks miss.

| case | stimulus | what must happen |
|---|---|---|
| start_tied_high | trim_start high from time zero, por_n released after 3 clocks, ready 4 clocks later, s = 9.25 | code 6 with trim_done and enable low under por_n, enable high with code 6 while ready is low, code 9 with trim_done high and enable low 22 clocks after ready, held for 200 clocks with one trim_done rise |
| switch_point_-1.00 to switch_point_16.00 (69 cases) | s in quarter-LSB steps, cmp 2.5 clocks behind the code | the code of the rule above after 22 clocks, enable high from clock 2 until trim_done, tail within half an LSB for s from 0 to 15, code held for 4 clocks |
| start_dropped | trim_start low at clock 12, high again 7 clocks later, s = 9.25 | enable low 2 clocks after the fall, code 6 with trim_done low 3 clocks after it, then code 9 after 22 clocks |
| range_toggled | range low at clock 7, high at 13, low at 17, s = 9.25 | code 9 after 22 clocks, low-range tail within half an LSB of 13 mA |
| clock_stopped | clock held low for 5 us after clock 11, s = 3.5 | nothing moves while the clock is stopped, code 3 after 22 clocks |
| ready_dropped | ready low at clock 14, back 8 clocks later, s = 12.5 | code 6 with trim_done low and enable still high 3 clocks after the fall, code 12 22 clocks after ready returns |
| ready_dropped_after_done | ready low 4 clocks after trim_done, s = 1.75 | code 6 with trim_done low and enable high 3 clocks after the fall, code 1 again 22 clocks after ready returns |
| iref_missing | no iref, no spread | the threshold is the half-unit leg alone, so cmp is high at every code and the search ends at code 0 with trim_done high after 22 clocks |
| replica_and_comparator_offset | replica +5%, threshold −1%, no spread | s = (29.7 + 0.5)/1.05 − 24 = 4.76, so code 4 after 22 clocks |
| range_rise_before_ready, range_fall_before_ready | s = 0.5, ready low, trim_start high, the pin moved once enable is high | range_hold unchanged a clock later, code 0 22 clocks after ready, range_hold at the pin one clock after trim_done |
| range_rise_at_clock_1 to range_rise_at_clock_22, range_fall_at_clock_1 to range_fall_at_clock_22 (44 cases) | s = 0.5, the pin at the other level when trim_start rises, moved 10 ns after clock N of the search | range_hold at the pin before the search, code 0 after 22 clocks, range_hold at the pin one clock after trim_done |
| range_after_done, range_after_done_clock_stopped | s = 0.5, the pin toggled four times, 60 ns apart, after trim_done, with the clock running and with it stopped | range_hold at the pin 30 ns after each change, code 0 and trim_done held, and no clock edge while stopped |
| powerup_vdig_first, seeds 1 to 4 | random registers, trim_start high, por_n released at 0.46 us, ready at 1.56 us, spread −17.6% | code 6 with trim_done and enable low before the first clock edge and under por_n, enable high while ready is low, code 12 22 clocks after ready, one trim_done rise |
| powerup_vcc_first, seeds 1 to 4 | random registers, trim_start high, ready at 0.1 us, por_n released at 0.96 us, spread +17% | as above, with code 2 22 clocks after por_n |

In every range case, range_hold must not move while enable is high. The range cases use s = 0.5, so every bit of the search is cleared, and a cmp pulled low at any sample keeps its bit and moves the code. The clocks 1 to 22 cover every phase of the search by the edge table: the synchroniser (1), the rise of enable (2), the hold (3 to 5), the set clocks of bits 3 to 0 (6, 10, 14, 18), their sample clocks (8, 12, 16, 20) and their decide clocks (10, 14, 18, 22). At clock 22 the pin moves just after trim_done has risen and enable has fallen.

The main run holds the first twelve rows (125 cases) in one simulation. Each power-up case is a run of its own, because the registers are random only at time zero. The build uses `--x-initial unique`, and the runs pass `+verilator+rand+reset+2` and `+verilator+seed+N`. It also uses `--x-initial-edge`, as the cosimulation build does, so a por_n that is low from time zero resets the registers before the first clock. Each run prints the register state it started from, and the four seeds gave four different states.

### Reset test

The reset test (tb/reset_test.sv) compiles trim_sar with `iverilog -g2012`, so every register starts at x. por_n falls from x at 20 ns and is released after three clocks, and 40 clocks follow with trim_start and ready high and cmp high above code 9. The range pin is held high. The outputs are sampled right after por_n falls, at each clock under por_n, after the release before any clock, and at each of the 40 clocks, which cover a whole search. Every output bit (code, done, enable, range_hold) that reads x or z at any sample counts once, so `unknown_outputs` runs from 0 to 7.

We left each register out of the por_n reset in turn, on a scratch copy of trim_sar at commit 64f9ebc:

| register left out | unknown_outputs |
|---|---|
| start_sync | 1 (enable) |
| code | 4 |
| done | 1 |
| ready_sync, cmp_sync, state or count | 0 |

The last four are cleared on the first clock edges after por_n, because the synchronised trim_start is still low then, and no output reads them before. The test lists every register still unknown under por_n in its log, but those four cannot move the figure. Once enable had become a register of its own, leaving it out (on a scratch copy at commit b8a3fe5) gave 2, enable and range_hold, because the latch's gate is then unknown.

### Runs

At commit b8a3fe5, `signoff sim signoff/eband_pa.toml logic --corner tt --samples 0` gave failures = 0 (125 cases in the main run and the 8 power-up runs) and unknown_outputs = 0, and `make logic` gave the same. The run took 21 s, of which 19.1 s user and 2.1 s system CPU, mostly Verilator's C++ build, which the script runs at -O0. Verilator's default C++ flags on this machine hold no -march.

Two planted faults were run with `bash benches/logic.sh` on copies of the tree with the patch applied:

| fault | change | failures |
|---|---|---|
| logic_early_cmp (commit b8a3fe5) | a bit in three clocks, so cmp is read one clock early | 133, every case |
| logic_no_range_hold (commit 6ed1148) | range_hold wired to the pin, with no latch | 42 |

With the early read every search ended after 18 clocks, and 56 of the 69 switch points ended at a wrong code (code 3 for s = 6.5, code 12 for s = 9.25). Without the latch, range_hold moved while enable was high in the 40 cases with an edge at clocks 2 to 21 and in both cases before ready. The rises at clocks 7, 11, 15 and 19, one clock before each sample, also ended at codes 8, 4, 2 and 1 instead of 0, which is the failure of R22. Edges at clocks 1 and 22 fall while enable is low and pass with the fault as well.

With the comparator's delay raised in a scratch copy of the model at commit aab3cb5 (`bash benches/logic.sh`), 190 ns still gave failures = 0, and 210 ns gave failures = 71, with wrong codes across the sweep. The schedule therefore holds for a cmp that follows the code within two clock periods, as the edge table says.

## Results

The recorded power-up run (`make power-up` at commit f950399, with the first circuit's analog cells, in which enable did not yet switch the replica and the comparator) brings vcc up first and vdig from 1.0 to 1.2 us, with trim_start tied to vdig and the clock running throughout. por_n was released 0.44 us after vdig passed 0.9 V, and the search ended at code 6 about 2.1 us later. A dip of vdig to 0.5 V from 5.0 to 5.3 us pulled por_n low and returned the code to 6 with done low, and the second search after the dip again ended at code 6. enable rose exactly twice. The description of the recorded power-up runs gives the whole timeline, and also the slow-ramp run, in which the search ran once.

## Synthesis and layout

We take the controller through Yosys and the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, sg13g2_stdcell) to show that it closes timing and routes clean as standard cells. flow/run.sh does the whole job and is what both `make flow` and the flow bench run. It reads rtl/trim_sar.sv through the read_slang frontend built into Yosys, runs the flow from synthesis to the finished layout, checks the GDS with the kit's KLayout DRC deck (sg13g2_minimal) and times the routed design at both corners. Everything it writes goes under build/flow.

The flow repairs setup and hold at the slow and the fast corner in one session. These settings in flow/config.mk differ from the platform's defaults:

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through read_slang |
| CORNERS | slow fast | sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, so that hold is repaired at the fast corner |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.6 | |
| PLACE_PINS_ARGS | top and bottom edges only | a Metal3 pin beside the ring's via stacks cost minutes of routing (see the note on the pin beside the ring) |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree's leaves too |
| CTS_BUF_DISTANCE | 100 um | the same limit at the root |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decaps, placed before detailed routing (PRE_DETAIL_ROUTE_TCL) |
| NUM_CORES | 1 | |

### Constraints

The trim clock runs at 10 MHz, but flow/trim_sar.sdc constrains it at 50 MHz (20 ns), so the datasheet can give a clock range up to 50 MHz. It adds 0.2 ns of setup and 0.05 ns of hold uncertainty and a 5% derate, early and late, on every cell and net. The flow repairs with the same SDC.

trim_start, ready and cmp are asynchronous and each lands on the first stage of its synchroniser (cmp's only stage), range lands on the range latch, and por_n is the asynchronous reset. These five pins get a bound of 10 ns to their registers and the latch (set_max_delay -ignore_clock_latency) and no hold or removal check. The release of por_n is not synchronised inside the controller. This is safe because run stays low for two clocks after the release, and while run is low every register is loaded with its reset value, so a register that leaves reset one edge after another changes nothing.

The range latch (an sg13g2_dllrq_1, transparent while its GATE_N is low) needs a clock at its gate, or check_setup reports an unclocked latch pin and an unconstrained endpoint at its D and at range_hold. Its gate is the enable register, which only moves on rising edges of clk, so the SDC puts a generated clock (range_gate) on the latch's GATE_N pin with edges 1, 3 and 5 of clk. The latch then closes on one rising edge of clk and opens on a later one, and the clock's latency includes the enable register's clock-to-output delay, which the timer traces from clk (see the note on the range latch in the flow). The latch's D is bounded by the 10 ns of the asynchronous inputs, and range_hold is timed from the opening edge against the output budget below. The clock tree builder finds range_gate on the enable net and leaves it alone, because the enable port's buffer already drives that net.

code, done, enable and range_hold each drive one sg13g2_buf_2 (2.6 fF) and its wire, modelled as a 10 fF load. They get an output delay of half a period, which leaves 10 ns for the path from the clock pin. The bias and the comparator have three clocks after each code change in any case. The inputs are driven by sg13g2_buf_1, as in the trim_logic wrapper.

### Timing and violations

The bench reads the finished design (6_final.odb with the flow's extracted parasitics, 6_final.spef) into OpenROAD with one Liberty corner loaded at a time and times it against the project's SDC. It fails if check_setup finds an unconstrained endpoint or an input without a delay, or if a slew, capacitance or fanout limit is broken. It prints the worst setup and hold slack of the two corners, and as violations the sum of the detailed router's DRC violations (5_route_drc.rpt), the errors of the KLayout DRC of the final GDS and the net violations of check_antennas. A step that stops, or a figure that cannot be read, makes the bench fail.

The KLayout DRC leaves out the density rules (densityRules=false). They are judged on the whole chip after its fill, and a block of logic alone fails every one of them. Note that the deck with density rules gave 15 errors on the final GDS of the flow at commit 0d35db0, exactly one for each density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), and no other error.

Figures of `make flow` at commit b8a3fe5, which runs the same script as the flow bench:

| figure | slow | fast | bench figure |
|---|---|---|---|
| worst setup slack | 8.587 ns | 9.297 ns | setup_slack_ns = 8.587 |
| worst hold slack | 0.340 ns | 0.115 ns | hold_slack_ns = 0.115 |
| routing DRC, final DRC, antenna violations | 0, 0, 0 | | violations = 0 |

At both corners the worst setup path runs from the range latch's opening edge to the range_hold output against its 10 ns output budget, and the worst hold path from start_sync[0] to the enable register. Three hold buffers were inserted after the clock tree. The run took 145 s of wall time and 149 s of CPU time (127 s user, 23 s system). Global routing took 23 s and detailed routing 35 s of it.

| cells | count | area (um2) |
|---|---|---|
| registers (sg13g2_dfrbpq_1) | 18 | 881.8 |
| range latch (sg13g2_dllrq_1) and the tie cell of its reset | 2 | 36.3 |
| logic gates | 47 | 466.3 |
| inverters | 7 | 38.1 |
| timing repair and port buffers (15 buffers, 3 delay cells) | 18 | 157.9 |
| clock tree (5 buffers, 2 inverters) | 7 | 56.3 |
| total | 99 | 1636.6 |

The core is 3861 um2 (42% used, with 631 fill cells) and the die 99.48 um square, most of its margin taken by the platform's power ring (CORE_MARGIN of 17.5 um).

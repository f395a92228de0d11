# E-band power amplifier on IHP SG13G2

This is a differential, transformer-combined power amplifier for the transmit path of an 81 to 86 GHz backhaul radio, built at transistor level on IHP SG13G2. A 50 ohm single-ended input is split four ways by transformers, amplified in four identical branches of a cascode driver and a cascode PA cell on npn13G2, and combined again into a 50 ohm single-ended output. The PA tail currents are trimmed at power-up by a 4-bit successive-approximation search that compares a replica, itself a drawn PA cell, with a reference current. A range pin halves the PA tails for a low output range, and the trim controller holds it while a search runs. The search starts only once the bias block's ready flag has seen vcc pass a temperature-flat trip near 2.28 V, inside the specified supply, and the bias current is held flat against vcc and temperature, so the code that a search finds does not depend on the supply it ran at, and holds the tails wherever in 0 to 85 C the die sits afterwards. The PA cell is drawn (layout/pa_core.py), and every bench that holds one simulates its extracted netlist. A real-number SystemVerilog model (rtl/model/) predicts the whole amplifier's compression from short transistor runs of one branch and the passives' losses, and also holds the trim loop around which the controller's self-checking bench runs. The controller is taken through Yosys and the kit's OpenROAD flow. doc/datasheet.md gives every figure with its limit, margin and source.

```
             splitter                  four branches                   combiner
rfin --[T1 balun]--+--[T2]--+-- drv_match, drv_core, pa_match, pa_core --+--[T4]--+
 50 ohm            |        +-- drv_match, drv_core, pa_match, pa_core --+        |
                   |                                                              +--[T6 balun]-- rfout
                   +--[T3]--+-- drv_match, drv_core, pa_match, pa_core --+--[T5]--+                50 ohm
                            +-- drv_match, drv_core, pa_match, pa_core --+

iref --> bias (core, 4-bit DAC, PTAT share, outputs, target mirror) --> ipa1..4, idrv1..4
              |                                   |
              +--> irep --> replica --> comparator --> cmp --> trim controller --> code[3:0], trim_done
              +--> ready ---------------------------------------^  ^    ^ clk, trim_start     |
vdig --> power-on reset --> por_n ---------------------------------+    enable (replica and comparator on)
```

The splitter and the combiner are each three single-loop transformer 2-way combiners, resonated with cap_cmim, with L-C and C-L-C sections that absorb the routing inductance. Each block family has a short description under doc/blocks, and each design failure met on the way has a note under doc/notes with its cause and fix.

## Results

The table below was written by doc/results_table.py from build/signoff/eband_pa/spec/values.csv of the CI run (`bash .ci/run` on a clean clone, empty HOME) of commit 52dcb68, on 2026-12-22. The verdict of that run was SIGNOFF PASS for the whole amplifier (every row met at every corner, the four planted faults caught) and SIGNOFF PASS for the drawn PA cell alone (signoff/pa_core.toml: DRC clean, LVS match, its tail row met, its planted layout fault caught). Every bench that holds a PA cell simulates the cell's extracted netlist (Magic, capacitance only) and the schematic of every other block, which signoff reports as "schematic". The replica is a fifth extracted PA cell. "tt" is the worst value at the typical corner, including its mismatch samples and its 0 and 85 C runs where a row asks for them, and "worst" is over all five corners. Rows marked "own" are the project's own rows in signoff/eband_pa.toml. doc/datasheet.md, written by doc/datasheet.py from the CI run of d18441a, whose values.csv is the same line for line, gives the margins, the curves and the figures beside the rows.

| row | limit | unit | tt | worst (where) | status | from |
|---|---|---|---|---|---|---|
| system_typical | at least 10 | dB | 24.77 | 24.77 (tt) | met | schematic, PA cell extracted |
| system_corners | at least 10 | dB | 24.77 | 15.8 (ss_85c) | met | schematic, PA cell extracted |
| s21 | at least 10 | dB | 24.28 | 15.24 (ss_85c hirange=1) | met | schematic, PA cell extracted |
| s11 | at most -7 | dB | -16.97 | -11.96 (ff_85c hirange=1) | met | schematic, PA cell extracted |
| mu | at least 1.05 |  | 1.092 | 1.092 (tt hirange=0) | met | schematic, PA cell extracted |
| branch_op1db | at least 5 | dBm | 7.828 | 5.963 (ss_85c hirange=1) | met | schematic, PA cell extracted |
| vce_peak | at most 1.6 | V | 1.696 | 1.82 (ff_0c hirange=1) | missed (stretch) | schematic, PA cell extracted |
| vcb_peak | at most 4.8 | V | 0.9306 | 1.019 (ff_0c hirange=1) | met (stretch) | schematic, PA cell extracted |
| combiner_loss | at most 3 | dB | 2.362 | 2.59 (ss_85c) | met | schematic |
| op1db_high | at least 8 | dBm | 11.37 | 10.13 (ss_85c) | met | model, from runs with the PA cell extracted |
| op1db_low | at least 2 | dBm | 3.105 | 2.059 (ss_85c) | met | model, from runs with the PA cell extracted |
| model_agreement | at most 1 | dB | 0.2556 | 0.9475 (ff_85c) | met | model, from runs with the PA cell extracted |
| psat | at least 12.5 | dBm | 15.78 | 15.78 (tt) | met (stretch) | model, from runs with the PA cell extracted |
| tail_trim | at most 6 | % | 0.478 | 2.155 (ff_85c) | met | schematic, PA cell extracted |
| tail_trim_mismatch | at most 6 | % | 3.991 | 3.991 (tt sample 6) | met | schematic, PA cell extracted |
| untrimmed | reported | % | 0.583 | 14.37 (ff_85c) | reported (stretch) | schematic, PA cell extracted |
| pdc | at most 450 | mW | 421.6 | 421.6 (tt temp=85) | met | schematic, PA cell extracted |
| startup | at most 5 | us | 0 | 0 (tt) | met | schematic |
| logic_bench | at most 0 |  | 0 | 0 (tt) | met | RTL |
| logic_reset | at most 0 |  | 0 | 0 (tt) | met | RTL |
| flow_setup | at least 0 | ns | 8.587 | 8.587 (tt) | met | routed netlist |
| flow_hold | at least 0 | ns | 0.1286 | 0.1286 (tt) | met | routed netlist |
| flow_route | at most 0 |  | 0 | 0 (tt) | met | routed netlist |
| kick_cm (own) | at most 0.3 |  | 0.02966 | 0.03754 (ss_85c hirange=0) | met | schematic, PA cell extracted |
| kick_t4 (own) | at most 0.3 |  | 0.1 | 0.1 (tt hirange=0) | met | schematic, PA cell extracted |
| kick_halves (own) | at most 0.3 |  | 0.07718 | 0.08298 (ff_0c hirange=1) | met | schematic, PA cell extracted |
| kick_bias (own) | at most 0.1 |  | 0.02423 | 0.04302 (ss_85c hirange=0) | met | schematic, PA cell extracted |
| trim_window (own) | at least 1 and at most 14 |  | 6 | 3 (ff_0c) | met | schematic, PA cell extracted |
| ready_rise (own) | at least 2.24 and at most 2.34 | V | 2.271 | 2.254 (ff_85c) | met | schematic |
| ready_fall (own) | at least 2.1 and at most 2.235 | V | 2.199 | 2.192 (ff_0c) | met | schematic |
| tail_hold (own) | at most 6 | % |  | 2.153 (ff_0c) | met | schematic, PA cell extracted |
| tail_hold_typical (own) | at most 6 | % | 0.9242 | 0.9242 (tt temp=0) | met | schematic, PA cell extracted |
| pdc_hold (own) | at most 450 | mW | 422 | 422 (tt temp=0) | met | schematic, PA cell extracted |

The search ends at code 6 at tt, 10 at ss_0c and ss_85c, and 3 at ff_0c and ff_85c, in the system bench through the controller and in the S-parameter bench's DC search alike. The system bench drops the range pin inside its search at every corner, and the controller holds it off. Over the 20 mismatch samples at tt the worst of the tail values is 3.99%. The DC power after trim is 420.9 mW at tt at 27 C, 416.9 mW at 0 C and 421.6 mW at 85 C, 28.4 mW under the limit, and 493.5 mW during the search, when the full-size replica and the comparator are switched on. The specification holds DC power only after trim at tt. A return from the low to the high range settles within 2% in 7 ns at tt and 9 ns at worst. The peak collector-emitter voltage of the PA cascode at the 1-dB step is 1.70 V at tt and 1.82 V at ff_0c, above the 1.6 V of the stretch row.

The trim runs once, and the die may then sit anywhere in 0 to 85 C. Half of each DAC unit's degeneration is PTAT, which cancels the core's fall with temperature and the PA mirror's, so the search ends at the same code at both ends of that range at every process corner. The hold bench searches at one end and holds the code at the other (rows tail_hold, tail_hold_typical and pdc_hold): every tail stays within 0.92% of its target at tt and 2.15% at worst (ff_0c, low range), and DC power at tt is 422.0 mW held at 85 C and 416.8 mW held at 0 C. With a quarter of the degeneration PTAT the same bench gave 9 to 12% and 461.8 mW (see the note on the code held across temperature).

Ready rises once vcc at the die passes 2.254 to 2.295 V over the corners and falls below 2.192 to 2.218 V (rows ready_rise and ready_fall), so the trim never searches below the specified supply. The DC trim search without mismatch moves the tails by -0.14 to +0.54% at the trimmed code over 2.375 to 2.625 V (tail_supply_move_pct of the runs without mismatch of make trim-mismatch at d956c2b). doc/trim_supply.md and the slow-ramp and power-up records (doc/recorded_runs.md) were made before the DAC change and stand on the pending list. kick_bias is 0.043 at ss_85c against 0.1. The kick bench runs on ngspice's default solver, because on KLU its operating point was found or lost with any change of the netlist (see the note on the kick deck's operating point).

Two model rows have little margin. op1db_low is 2.06 dBm at ss_85c against 2 dBm, and the model's branch 1-dB point is 0.95 dB below the transistor branch's at ff_85c against the 1 dB of model_agreement, which compares the high range. The low-range figure is pessimistic: the model's low-range branch 1-dB point lies 0.9 to 1.3 dB below the transistor branch's at every corner (printed as branch_error_low_db, which gates nothing), because the branch compresses early in that range and then keeps gaining output (see the model's description). The flow's DRC count (flow_route) leaves out the kit's density rules. They are judged on the whole chip after its fill, and a block of logic alone fails each of them once (doc/blocks/logic.md). make trim-mismatch at d956c2b, 20 mismatch samples at each of the five corners in both ranges, keeps all 800 tail values inside 6%, worst 5.10% at ff_0c and 4.29% at tt (doc/trim_mismatch.md).

Time of one run of each bench, read from the file times of each run folder in the CI run of d18441a (the same circuit, benches and figures as 52dcb68, its values.csv the same line for line), with every core busy and nothing else running (for the model bench, the CPU time that it prints):

| bench | time a run | runs in `signoff run` |
|---|---|---|
| system | 111 to 136 s | 27 (5 corners, 20 mismatch samples, tt at 0 and 85 C) |
| sparam | 139 to 317 s | 10 |
| kick | 254 to 423 s | 10 |
| hold | 166 to 389 s | 6 (4 corners, tt at 0 and 85 C) |
| branch | 54 to 71 s | 5 |
| model | from its own run folders, not read for this table | 5, and 5 more for the planted combiner fault |
| startup | 17 to 21 s | 5 |
| logic | not read for this table | 1, and 2 more for the planted logic faults |
| flow | not read for this table | 1 |
| combiner | under 1 s | 5, and 5 more for the planted fault |
| pa_core (its own configuration) | not read for this table | 3, and the planted layout fault |

The whole `.ci/run` of d18441a took 27.1 minutes on 8 cores and 188.5 minutes of CPU (user plus system, /usr/bin/time) with nothing else running, over the 25 minutes and 150 CPU-minutes that CI aims at, which stands on the pending list (ci_time). That of 52dcb68 took 49.9 minutes and 215.3 CPU-minutes with the runs of make trim-mismatch beside it, and that of d6ecd8e, before the hold bench and the kick bench's solver, 38.9 minutes and 272.9 CPU-minutes, so the host's speed moves these figures a good deal from run to run. The kick bench's ten runs add up to 52 minutes by their file times on the default solver. The S-parameter bench's operating points run plain Newton before gmin stepping, because the ready detector's hysteresis loop folds the solution along the stepping at ss_85c (see the note on that operating point, which also gives three detectors that gmin stepping can follow and why none is on main yet). The bench clock of the system bench is a tanh of a sine, whose smooth edges cut the run's time points by 15% at tt (see the note on where CI's time goes, which also measures the savings that were tried and taken back).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin | in | 50 ohm single-ended | RF input, 81 to 86 GHz, 0 V DC through the input balun |
| rfout | out | 50 ohm single-ended | RF output, 0 V DC through the output balun |
| vcc | supply | 2.5 V (2.375 to 2.625 V) | every analog block |
| vdig | supply | 1.2 V (1.08 to 1.32 V) | trim logic, its buffers and the logic side of the bias and comparator |
| gnd | supply | 0 V | common ground |
| iref | in | 50 uA into the pin | trim target; the pin sits near 1.8 V at tt because of the beta helper of the target mirror |
| clk | in | vdig logic, 10 MHz | trim clock |
| trim_start | in | vdig logic | low holds code 6; high runs one search once ready has been high for 4 clocks; may be tied to vdig |
| range | in | vdig logic | 1 selects the high range, 0 halves the PA tails; a change during a search takes effect when the search ends |
| trim_done | out | vdig logic | high once the search has finished |

## Use

```
make sim BENCH=system CORNER=tt    # the whole amplifier at the typical corner: power-up, trim, tails, gain
make check                         # unit tests, then signoff run on every configuration, then the pending list
```

`make` builds the trim controller for ngspice (Verilator through `ngspice vlnggen`) into build/cosim and draws the PA cell into build/gds/pa_core.gds. `make sim` runs one bench at one corner with `signoff sim`. For the system bench it makes one run (no mismatch samples, 27 C at tt) in a few minutes and ends by printing the final code, the tails in both ranges, the DC power and the gain. For other benches it also runs the mismatch samples and temperatures that the bench's rows ask for at that corner. The test command used by CI is `make check`, through `.ci/run`.

These targets run outside CI and their results are recorded:

| target | what it runs | record |
|---|---|---|
| `make trim-mismatch` | the DC trim deck with 20 mismatch samples at all five corners, both ranges, and the loop's error terms | doc/trim_mismatch.md |
| `make trim-crossed` | the DC trim deck without mismatch at the twelve crossed corners | doc/trim_mismatch.md |
| `make trim-supply` | the DC trim deck without mismatch across vcc (2.0 to 2.625 V) at all five corners, and the tails' move over the specified supply at the trimmed code | doc/trim_supply.md |
| `make ready-mismatch` | the startup bench's ready trips over 20 mismatch samples at tt | the note on the ready trip |
| `make power-up` | the system with vcc first, vdig later, trim_start tied to vdig, a vdig dip, and a second dip after the clock has stopped | doc/recorded_runs.md |
| `make slow-ramp` | the system on a 1 ms vcc ramp with trim_start high, at tt, ss_0c, ss_85c and ff_85c | doc/recorded_runs.md |
| `make crossed` | every bench once at twelve corners that cross the supply and the passives against the transistors (corners/crossed.toml) | doc/corners.md |
| `make layout-png` | the picture of the drawn PA cell, doc/pa_core_layout.png | |
| `make logic` | the logic bench alone, into build/logic | |
| `make flow` | the trim controller through Yosys and the OpenROAD flow, into build/flow | |
| `make datasheet` | doc/datasheet.md and its plots from the last `make check` (`make check` itself writes them to build/datasheet) | |

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the trim controller inside ngspice |
| IHP SG13G2 PDK under $PDK_ROOT | device models, sg13g2_stdcell SPICE netlists, the npn13G2 cell and the PCells of the drawn PA cell |
| KLayout with its Python module | draws the PA cell (layout/pa_core.py) |
| Magic and netgen | extraction and LVS of the PA cell, run by signoff |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to its limit |
| Icarus Verilog | the amplifier model and the reset test of the trim controller |
| Yosys (read_slang) and OpenROAD-flow-scripts under $FLOW_HOME | synthesis and layout of the trim controller on sg13g2_stdcell |
| python3 with numpy | the measurements in meas/ and their tests |
| matplotlib | the datasheet's plots; .ci/run installs it from the package registry when python3 lacks it |
| make | the build |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which `make check` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| cells/levels/ | the branch, the bias, the replica, the whole amplifier and the trim logic wrapper, included by the benches |
| benches/ | ngspice decks, one for each bench of the configuration |
| meas/ | measurements run after a deck: compression, S-parameters, tail currents, kick ring-down |
| rtl/ | the trim controller in SystemVerilog and its cosimulation wrapper |
| rtl/model/ | the real-number model of the amplifier's compression and of the trim loop |
| tb/ | the controller's self-checking Verilator bench and its Icarus reset test |
| flow/ | the ORFS configuration, constraints and script of the trim controller |
| layout/ | the klayout.db script that draws the PA cell |
| signoff/ | the configurations (the whole amplifier, and the drawn PA cell alone), the locked limits and the pending list |
| corners/ | the crossed corners and the DC trim mismatch configuration, run outside CI |
| tests/ | unit tests of meas/, the model bench and the datasheet script (`python3 tests/run.py`), their cases, and the planted faults |
| doc/ | the datasheet and its script, block descriptions, the crossed corners, the design review table and the notes on design failures |

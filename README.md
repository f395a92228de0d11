# E-band power amplifier on IHP SG13G2

This is a differential, transformer-combined power amplifier for the transmit path of an 81 to 86 GHz backhaul radio, built at transistor level on IHP SG13G2. A 50 ohm single-ended input is split four ways by transformers, amplified in four identical branches of a cascode driver and a cascode PA cell on npn13G2, and combined again into a 50 ohm single-ended output. The PA tail currents are trimmed at power-up by a 4-bit successive-approximation search that compares a half-size replica of the PA cell with a reference current. A range pin halves the PA tails for a low output range. The PA cell is drawn (layout/pa_core.py), and every bench that holds one simulates its extracted netlist.

```
             splitter                  four branches                   combiner
rfin --[T1 balun]--+--[T2]--+-- drv_match, drv_core, pa_match, pa_core --+--[T4]--+
 50 ohm            |        +-- drv_match, drv_core, pa_match, pa_core --+        |
                   |                                                              +--[T6 balun]-- rfout
                   +--[T3]--+-- drv_match, drv_core, pa_match, pa_core --+--[T5]--+                50 ohm
                            +-- drv_match, drv_core, pa_match, pa_core --+

iref --> bias (core, 4-bit DAC, range ratio, distribution, target mirror) --> ipa1..4, idrv1..4
              |                                   |
              +--> irep --> replica --> comparator --> cmp --> trim controller --> code[3:0], trim_done
              +--> ready ---------------------------------------^  ^    ^ clk, trim_start     |
vdig --> power-on reset --> por_n ---------------------------------+    enable (replica and comparator on)
```

The splitter and the combiner are each three single-loop transformer 2-way combiners, resonated with cap_cmim, with L-C and C-L-C sections that absorb the routing inductance. Each block family has a short description under doc/blocks, and each design failure met on the way has a note under doc/notes with its cause and fix.

## Results

The table below was written by doc/results_table.py from build/signoff/eband_pa/spec/values.csv of the CI run (`bash .ci/run` on a clean clone, empty HOME) of commit c080e54, on 2026-12-20. Every figure is from the schematic; nothing is drawn or extracted yet and the model is not built. The verdict of that run was SIGNOFF OPEN: every failed item is on the pending list. "tt" is the worst value at the typical corner, including its mismatch samples and its 0 and 85 C runs where a row asks for them, and "worst" is over all five corners.

| row | limit | unit | tt | worst (where) | status | from |
|---|---|---|---|---|---|---|
| system_typical | at least 10 | dB | 23.93 | 23.93 (tt) | met | schematic |
| system_corners | at least 10 | dB | 23.93 | 15.09 (ss_85c) | met | schematic |
| s21 | at least 10 | dB | 23.57 | 14.74 (ss_85c hirange=1) | met | schematic |
| s11 | at most -7 | dB | -17.83 | -12.04 (ff_85c hirange=0) | met | schematic |
| mu | at least 1.05 |  | 1.092 | 1.092 (tt hirange=0) | met | schematic |
| branch_op1db | at least 5 | dBm | 7.525 | 5.347 (ss_85c hirange=1) | met | schematic |
| vce_peak | at most 1.6 | V | 1.633 | 1.866 (ff_0c) | missed (stretch) | schematic |
| vcb_peak | at most 4.8 | V | 0.8023 | 1.031 (ff_0c) | met (stretch) | schematic |
| combiner_loss | at most 3 | dB | 2.362 | 2.59 (ss_85c) | met | schematic |
| op1db_high | at least 8 | dBm | | | not measured | |
| op1db_low | at least 2 | dBm | | | not measured | |
| model_agreement | at most 1 | dB | | | not measured | |
| psat | at least 12.5 | dBm | | | not measured (stretch) | |
| tail_trim | at most 6 | % | 1.967 | 3.062 (ff_85c) | met | schematic |
| tail_trim_mismatch | at most 6 | % | 10.82 | 10.82 (tt sample 7) | missed | schematic |
| untrimmed | reported | % | -0.008 | -22.03 (ss_85c) | reported (stretch) | schematic |
| pdc | at most 450 | mW | 445.3 | 445.3 (tt temp=0) | met | schematic |
| startup | at most 5 | us | 0 | 0.03143 (ss_0c) | met | schematic |
| logic_bench | at most 0 |  | | | not measured | |
| logic_reset | at most 0 |  | | | not measured | |
| flow_setup | at least 0 | ns | | | not measured | |
| flow_hold | at least 0 | ns | | | not measured | |
| flow_route | at most 0 |  | | | not measured | |

The trimmed tail error meets 6% at every corner without mismatch (3.1% at worst), but 27 of the 160 values of the 20 mismatch samples miss it. The single mirror device of each PA cell and of the replica is the cause (see the notes on mirror density and replica mismatch). The DC power, taken at the supply pins, meets 450 mW by 4.7 mW at 0 C, after the replica was cut to a quarter of a PA cell. The branch bench loads the PA with the combiner itself, so branch_op1db and the peak junction voltages are taken into the port impedance of each corner (85 ohm with wcs passives, 137 ohm with bcs). The higher port impedance at the fast corners drives the PA cascode to 1.87 V at ff_0c, against the 1.6 V of the stretch row vce_peak. mu is 1.09 at every corner, at the low end of the sweep, where the amplifier has no gain and mu reduces to 1/|S22|.

Time of one run of each bench on one ngspice thread, read from the file times of each run in that CI run, with every core busy:

| bench | time a run | runs in `signoff run` |
|---|---|---|
| system | 409 to 638 s | 27 (5 corners, 20 mismatch samples, tt at 0 and 85 C) |
| branch | 114 to 176 s | 10 |
| sparam | 40 to 91 s | 10 |
| startup | 21 to 27 s | 5 |
| combiner | about 1 s | 5, and 5 more for the planted fault |

The whole `.ci/run` took 34 minutes on 8 cores in that CI run, 1,994 s of it in the specification checks, over the 30 minutes that CI aims at. The host's speed varies between runs: the CI run of commit 078d5b8, with a longer system timeline, took 24 minutes, and the same sparam deck took 28 to 53 s a run there against 40 to 91 s here. The overrun stands on the pending list (ci_time).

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
| range | in | vdig logic | 1 selects the high range, 0 halves the PA tails |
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
| `make trim-mismatch` | the DC trim deck with 20 mismatch samples at tt, ss_85c and ff_85c, both ranges | doc/trim_mismatch.md |
| `make power-up` | the system with vcc first, vdig later, trim_start tied to vdig, and a vdig dip | doc/recorded_runs.md |
| `make slow-ramp` | the system on a 1 ms vcc ramp with trim_start high | doc/recorded_runs.md |
| `make crossed` | every bench once at twelve corners that cross the supply and the passives against the transistors (corners/crossed.toml) | doc/corners.md |
| `make layout-png` | the picture of the drawn PA cell, doc/pa_core_layout.png | |

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the trim controller inside ngspice |
| IHP SG13G2 PDK under $PDK_ROOT | device models, sg13g2_stdcell SPICE netlists, the npn13G2 cell and the PCells of the drawn PA cell |
| KLayout with its Python module | draws the PA cell (layout/pa_core.py) |
| Magic and netgen | extraction and LVS of the PA cell, run by signoff |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to its limit |
| python3 with numpy | the measurements in meas/ and their tests |
| make | the build |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which `make check` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| cells/levels/ | the branch, the whole amplifier and the trim logic wrapper, included by the benches |
| benches/ | ngspice decks, one for each bench of the configuration |
| meas/ | measurements run after a deck: compression, S-parameters, tail currents, kick ring-down |
| rtl/ | the trim controller in SystemVerilog and its cosimulation wrapper |
| layout/ | the klayout.db script that draws the PA cell |
| signoff/ | the configurations (the whole amplifier, and the drawn PA cell alone), the locked limits and the pending list |
| corners/ | the crossed corners and the DC trim mismatch configuration, run outside CI |
| tests/ | unit tests of meas/ (`python3 tests/run.py`), their cases, and the planted faults |
| doc/ | block descriptions, the crossed corners, the design review table and the notes on design failures |

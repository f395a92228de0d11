# E-band power amplifier, SG13G2: datasheet

<!-- Written by doc/datasheet.py from the signoff run named below; edit the script, not this file. -->

A differential, transformer-combined power amplifier for 81 to 86 GHz on IHP SG13G2. A single-ended 50 ohm input is split four ways, amplified by four branches of a cascode driver and a cascode PA cell on npn13G2, and combined into a single-ended 50 ohm output. The PA tails are trimmed at power-up by a 4-bit successive-approximation search against a reference current, and a range pin halves them for a low output range. The replica that the search compares is itself a PA cell.

Every figure below comes from the CI run of commit d18441a (bash .ci/run on a clean clone, empty HOME, 2026-12-22). "schematic, extracted PA cell" means the netlist of every block is its hand-written schematic except pa_core, whose drawn layout is extracted (Magic, capacitance only). "model" means the real-number SystemVerilog model, whose parameters the model bench takes from short transistor runs at the same corner.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin | in | 50 ohm single-ended | RF input, 81 to 86 GHz, DC grounded through the input balun |
| rfout | out | 50 ohm single-ended | RF output, DC grounded through the output balun |
| vcc | supply | 2.5 V (2.375 to 2.625 V) | every analog block |
| vdig | supply | 1.2 V | trim logic, its buffers, the logic side of the bias and comparator |
| gnd | supply | 0 V | common ground |
| iref | in | 50 uA into the pin | trim target |
| clk | in | vdig logic | trim clock |
| trim_start | in | vdig logic | low holds code 6, high runs one search once ready has been high for 4 clocks, may be tied to vdig |
| range | in | vdig logic | 1 selects the high range, 0 halves the PA tails; held while a search runs |
| trim_done | out | vdig logic | high once the search has finished |

## Operating conditions

| parameter | value |
|---|---|
| frequency | 81 to 86 GHz, figures at 83.5 GHz |
| vcc | 2.375 to 2.625 V |
| vdig | 1.2 V |
| temperature | 0 to 85 C |
| iref | 50 uA |
| trim clock | up to 10 MHz, no lower limit |

The trim logic is static, so the clock has no lower limit. Its upper limit is set by the bias loop and not by the logic. The comparator must answer a new code within three clocks (the controller samples cmp three clocks after each trial bit), and the bias core settles to 10% of a disturbance within 150 ns (row kick_bias), which 10 MHz allows. The routed controller meets timing at 50 MHz (rows flow_setup and flow_hold).

The corners of every figure are tt (2.5 V, 27 C), ss_0c and ss_85c (2.375 V, wcs passives), and ff_0c and ff_85c (2.625 V, bcs passives).

## Figures

"tt" is the worst value at the typical corner, including its mismatch samples and its 0 and 85 C runs where a row asks for them, "worst" is over all five corners, and the margin is the distance of the worst value from its limit, in the row's unit. Rows marked "own" are rows of the project beside the specification's. Rows not measured in this run: none.

| row | limit | unit | tt | worst | where | margin | status | from |
|---|---|---|---|---|---|---|---|---|
| system_typical | ≥ 10 | dB | 24.77 | 24.77 | tt | 14.77 | met | schematic, extracted PA cell |
| system_corners | ≥ 10 | dB | 24.77 | 15.8 | ss_85c | 5.801 | met | schematic, extracted PA cell |
| s21 | ≥ 10 | dB | 24.28 | 15.24 | ss_85c hirange=1 | 5.236 | met | schematic, extracted PA cell |
| s11 | ≤ -7 | dB | -16.97 | -11.96 | ff_85c hirange=1 | 4.959 | met | schematic, extracted PA cell |
| mu | ≥ 1.05 |  | 1.092 | 1.092 | tt hirange=0 | 0.0419 | met | schematic, extracted PA cell |
| branch_op1db | ≥ 5 | dBm | 7.828 | 5.963 | ss_85c hirange=1 | 0.9629 | met | schematic, extracted PA cell |
| vce_peak | ≤ 1.6 | V | 1.696 | 1.82 | ff_0c hirange=1 | -0.2196 | missed (stretch) | schematic, extracted PA cell |
| vcb_peak | ≤ 4.8 | V | 0.9306 | 1.019 | ff_0c hirange=1 | 3.781 | met (stretch) | schematic, extracted PA cell |
| combiner_loss | ≤ 3 | dB | 2.362 | 2.59 | ss_85c | 0.4102 | met | schematic |
| op1db_high | ≥ 8 | dBm | 11.37 | 10.13 | ss_85c | 2.134 | met | model, from schematic runs with the extracted PA cell |
| op1db_low | ≥ 2 | dBm | 3.105 | 2.059 | ss_85c | 0.059 | met | model, from schematic runs with the extracted PA cell |
| model_agreement (high range) | ≤ 1 | dB | 0.2556 | 0.9475 | ff_85c | 0.0525 | met | model, from schematic runs with the extracted PA cell |
| psat | ≥ 12.5 | dBm | 15.78 | 15.78 | tt | 3.28 | met (stretch) | model, from schematic runs with the extracted PA cell |
| tail_trim | ≤ 6 | % | 0.478 | 2.155 | ff_85c | 3.845 | met | schematic, extracted PA cell |
| tail_trim_mismatch | ≤ 6 | % | 3.991 | 3.991 | tt sample 6 | 2.009 | met | schematic, extracted PA cell |
| untrimmed | reported | % | 0.583 | 14.37 | ff_85c |  | reported (stretch) | schematic, extracted PA cell |
| pdc | ≤ 450 | mW | 421.6 | 421.6 | tt temp=85 | 28.39 | met | schematic, extracted PA cell |
| startup | ≤ 5 | us | 0 | 0 | tt | 5 | met | schematic |
| logic_bench | ≤ 0 |  | 0 | 0 | tt | 0 | met | RTL |
| logic_reset | ≤ 0 |  | 0 | 0 | tt | 0 | met | RTL |
| flow_setup | ≥ 0 | ns | 8.587 | 8.587 | tt | 8.587 | met | routed netlist |
| flow_hold | ≥ 0 | ns | 0.1286 | 0.1286 | tt | 0.1286 | met | routed netlist |
| flow_route | ≤ 0 |  | 0 | 0 | tt | 0 | met | routed netlist |
| kick_cm (own) | ≤ 0.3 |  | 0.02966 | 0.03754 | ss_85c hirange=0 | 0.2625 | met | schematic, extracted PA cell |
| kick_t4 (own) | ≤ 0.3 |  | 0.1 | 0.1 | tt hirange=0 | 0.2 | met | schematic, extracted PA cell |
| kick_halves (own) | ≤ 0.3 |  | 0.07718 | 0.08298 | ff_0c hirange=1 | 0.217 | met | schematic, extracted PA cell |
| kick_bias (own) | ≤ 0.1 |  | 0.02423 | 0.04302 | ss_85c hirange=0 | 0.05698 | met | schematic, extracted PA cell |
| trim_window (own) | ≥ 1 and ≤ 14 |  | 6 | 3 | ff_0c | 2 | met | schematic, extracted PA cell |
| ready_rise (own) | ≥ 2.24 and ≤ 2.34 | V | 2.271 | 2.254 | ff_85c | 0.01438 | met | schematic |
| ready_fall (own) | ≥ 2.1 and ≤ 2.235 | V | 2.199 | 2.218 | ss_85c | 0.01679 | met | schematic |
| tail_hold (own) | ≤ 6 | % |  | 2.153 | ff_0c | 3.847 | met | schematic, extracted PA cell |
| tail_hold_typical (own) | ≤ 6 | % | 0.9242 | 0.9242 | tt temp=0 | 5.076 | met | schematic, extracted PA cell |
| pdc_hold (own) | ≤ 450 | mW | 422 | 422 | tt temp=0 | 28.04 | met | schematic, extracted PA cell |

In the low range the model's branch 1-dB point lies 0.9 to 1.3 dB below the transistor branch's (branch_error_low_db, printed only), so op1db_low is pessimistic by about that much.

The DRC count of flow_route leaves out the kit's density rules, which are judged on the whole chip after its fill. A block of logic alone fails every one of them, and the routed controller's GDS gives exactly one error for each density rule and no other (see the trim logic's description).

The drawn PA cell alone (its own configuration, the extracted layout):

| row | limit | unit | tt | worst | where | margin | status | from |
|---|---|---|---|---|---|---|---|---|
| tail (own) | ≥ 23 and ≤ 29 | mA | 26 | 24.56 | ss_85c | 1.557 | met | extracted layout |

## Curves

Output power and gain against available input power at 83.5 GHz, high range: each branch (driver and extracted PA cell into the combiner's port impedance) from the branch bench, and the whole amplifier from the model (also the low range at tt). The branch's input is its own 100 ohm differential port, the amplifier's is rfin.

![power and gain](datasheet/power_gain.png)

S-parameters of the whole amplifier at its trimmed code, high range, 1 to 200 GHz (the band is shaded).

![S-parameters](datasheet/sparam.png)

Error of each PA tail after trim against its target (26 mA high, 13 mA low) at every corner, from the system bench.

![tails after trim](datasheet/tails.png)

The drawn PA cell (layout/pa_core.py):

![PA cell layout](pa_core_layout.png)

## Bias trim and DC power

The search runs once trim_start and ready have been high for the controller's hold. It takes four clocks a bit after a hold of four clocks, 2.00 us at 10 MHz in the system bench at tt, from enable to trim_done. The clock may stop once trim_done is high. The replica and the comparator draw current only while enable is high, which is from trim_start (synchronised) until trim_done.

| corner | conditions | untrimmed error (%) | final code | DC power after trim (mW) | during the search (mW) | trim_start low (mW) |
|---|---|---|---|---|---|---|
| tt | tt, 2.5 V, 27 C | +0.6 | 6 | 420.9 | 493.5 | 420.9 |
| ss_0c | ss, 2.375 V, 0 C, wcs passives | -12.4 | 10 | 398.6 | 453.8 | 350.4 |
| ss_85c | ss, 2.375 V, 85 C, wcs passives | -12.3 | 10 | 398.4 | 454.4 | 351.6 |
| ff_0c | ff, 2.625 V, 0 C, bcs passives | +13.0 | 3 | 440.5 | 548.1 | 494.0 |
| ff_85c | ff, 2.625 V, 85 C, bcs passives | +14.4 | 3 | 445.9 | 554.9 | 500.1 |

The untrimmed error is the mean of the four tails at code 6 against 26 mA. DC power is taken at the supply pins. The specification holds DC power after trim at the typical corner only, where it is also run at 0 and 85 C (see the pdc row).

A return from the low to the high range leaves the tails more than 2% off their trimmed value for 7 ns at tt and at most 9 ns (at ss_85c), read from the system bench's time points, which are up to 20 ns apart there. A change of the range pin during a search reaches the bias only at trim_done, because the controller holds it.

The trim runs once, and the die may then sit anywhere in 0 to 85 C. The hold bench searches in DC at one end of that range and holds the code at the other, with the whole amplifier (rows tail_hold, tail_hold_typical and pdc_hold). Each line gives the worst of the four cells, signed, held and, beside it, after the system bench's own search at the searched temperature. The typical corner's lines are its runs at 0 and 85 C.

| corner | searched at (C) | code | held at (C) | high range, held (%) | low range, held (%) | high range, trimmed (%) | low range, trimmed (%) | DC power, held (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 6 | 85 | +0.77 | +0.92 | -0.48 | -0.73 | 422.0 |
| tt | 85 | 6 | 0 | -0.40 | -0.73 | +0.60 | +0.93 | 416.8 |
| ss_0c | 0 | 10 | 85 | +0.14 | +0.46 | +0.07 | -0.21 | 399.6 |
| ss_85c | 85 | 10 | 0 | +0.27 | -0.21 | -0.21 | +0.47 | 399.0 |
| ff_0c | 0 | 3 | 85 | +1.59 | +2.15 | +0.21 | +0.43 | 446.5 |
| ff_85c | 85 | 3 | 0 | +0.28 | +0.43 | +1.46 | +2.15 | 440.7 |

Mismatch: with fixed-seed mismatch samples at tt, the system bench's tail error after trim is at most 3.99% over the 160 values of 20 samples (row tail_trim_mismatch). The DC trim deck with 20 samples at each of the five corners (make trim-mismatch, outside CI) recorded:

```
# Written by make trim-mismatch (build/trim_mismatch/summary.txt) at commit d956c2b, extracted PA cell, one copy of the tree a corner (TRIM_CORNERS=CORNER, TRIM_JOBS=2), the five summaries in corner order; copied here for doc/datasheet.py
row trim_dc_mismatch, met on the schematic: 4.28787 % (at most 6) at tt sample 2; 160 values from 0.0060405 to 4.2879
tt without mismatch: code 6, high +0.60%, low +0.40%, low-range offset -0.20%
row trim_dc_mismatch, met on the schematic: 3.48673 % (at most 6) at ss_0c sample 5; 160 values from 0.0042338 to 3.4867
ss_0c without mismatch: code 10, high +0.28%, low -0.19%, low-range offset -0.47%
row trim_dc_mismatch, met on the schematic: 3.69886 % (at most 6) at ss_85c sample 6; 160 values from 0.0026715 to 3.6989
ss_85c without mismatch: code 10, high +0.13%, low +0.47%, low-range offset +0.34%
row trim_dc_mismatch, met on the schematic: 5.10302 % (at most 6) at ff_0c sample 2; 160 values from 0.01944 to 5.103
ff_0c without mismatch: code 3, high +0.31%, low +0.47%, low-range offset +0.16%
row trim_dc_mismatch, met on the schematic: 3.66298 % (at most 6) at ff_85c sample 19; 160 values from 0.001822 to 3.663
ff_85c without mismatch: code 3, high +1.60%, low +2.19%, low-range offset +0.59%
```

## Supply during the search

ready rises once vcc passes 2.254 to 2.296 V over the corners and falls again below 2.192 to 2.218 V (rows ready_rise and ready_fall, startup bench, vcc at the die), so a search starts only inside the specified supply, even on a slow ramp with trim_start tied high. The DC trim search without mismatch across vcc (make trim-supply, outside CI) keeps each corner's code down to the vcc given below, under the trip, and the tails at the trimmed code move over the specified supply as its column gives:

```
# Written by make trim-supply at commit c9edcac (meas/trim_supply.py on its runs). ss_85c at 2.05 V found no operating point, so its row is the script's output without that supply, with the runs at 2.0 and 2.025 V read from their logs. Copied here for doc/datasheet.py.
| corner | code at 2.375 V | lowest vcc holding it | tails 2.375 to 2.625 V at that code | 2.0 | 2.025 | 2.05 | 2.075 | 2.1 | 2.125 | 2.15 | 2.175 | 2.2 | 2.225 | 2.25 | 2.275 | 2.3 | 2.325 | 2.35 | 2.375 | 2.5 | 2.625 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 2.0 V | +0.02% | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| ss_0c | 9 | 2.0 V | +0.05% | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 |
| ff_0c | 2 | 2.0 V | +0.26% | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| ff_85c | 5 | 2.0 V | -0.38% | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| ss_85c | 12 | 2.075 V (12 also at 2.0 and 2.025 V) | -0.40% | 12 | 12 | no value | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 13 |
```

A dip of vdig below the power-on reset's level (about 0.9 V) resets the controller. The code returns to 6 and trim_done falls, and the controller searches again only while the clock runs, so a host that stops the clock after trim_done must watch trim_done and run the clock again when it falls (make power-up, the second dip, in the recorded runs).

## Peak voltages

At the 1-dB step at ff_0c the PA cascode devices see 1.82 V peak collector to emitter (row vce_peak), above the 1.6 V BVCEO of npn13G2. The cascode bases are held by a low impedance (about 180 ohm of feed from a divider of about 220 ohm, with 1 mA standing in it), so the breakdown that matters is the one with the base held, above BVCEO, and the divider sinks the reversed base current. Peak collector-emitter voltage against input power at ff_0c:

![peak VCE at ff_0c](datasheet/vce_ff_0c.png)

| stated peak | largest available input power, ff_0c |
|---|---|
| 1.6 V | -32 dBm |
| 2 V | -16 dBm |
| 2.5 V | -4 dBm |

## Open items

The pending list of the project when this datasheet was written:

```
# Open items. Each row stays run and printed; it is removed once nothing fails under it.
# Rows with a colon are signoff's own items; rows without one are the project's own.

# Stretch rows not met yet (printed, gating nothing)
vce_peak          1.82 V at ff_0c, 1.70 V at tt and 1.63 V at ss_85c on the PA cascode devices at the 1-dB step, with the extracted PA cell and the re-tuned pa_match, against 1.6 V (CI run of c0ec23e); the binding compression row, 5.96 dBm at ss_85c, was not traded for it

# Records run on a circuit that has changed since
records_before_dac    make trim-supply (doc/trim_supply.md, c9edcac), make slow-ramp and make power-up (doc/recorded_runs.md, e951951), make trim-crossed and make crossed (doc/corners.md) and make ready-mismatch (the note on the ready trip, d74b1a8) ran before the DAC's PTAT share (d956c2b) and have not been run on it; the DAC changed the codes at ss and ff (10 and 3 at both temperatures) and the DAC reference's node, so each of them must run again

# Parts of the specification's later work not built yet
third_range           not built: the third, low-current range (a second range pin, its PMOS count and PTAT share, its own rows)
combiner_layout       not built: the drawn output combiner (T4 to T6, their resonators and routes, with its own configuration)

# CI run time
ci_time               the CI run of d18441a on a clean clone took 188.5 minutes of CPU and 27.1 minutes on 8 cores with nothing else running (52dcb68, the same circuit: 215.3 and 49.9 with make trim-mismatch beside it; d6ecd8e, before the hold bench and the kick bench's default solver: 272.9 and 38.9), against the 150 CPU-minutes and 25 minutes that CI aims at before the third range. By the file times of the run folders of d18441a the system bench's 27 runs add up to 55 minutes, the kick bench's ten to 52 (254 to 423 s a run on the default solver, against 77 to 162 s on KLU in the run of d6ecd8e; KLU lost two of its ten operating points with the DAC of d956c2b), the S-parameter bench's ten to 37 and the hold bench's six to 30. The S-parameter deck's operating points run plain Newton first since the bandgap ready detector's hysteresis folds the solution along gmin stepping at ss_85c. Savings measured (doc/notes/ci-time-profile.md): the smooth bench clock, kept (system 279.2 to 266.7 s at tt); KLU with a gmin factor of 100 in the S-parameter deck (82 to 24 s) and 30 in the kick deck (128 to 90 s), both taken back because they lost operating points on the new bias; three ready detectors that gmin stepping can follow (doc/notes/sparam-ready-detector-op.md), the first two of which gave the S-parameter deck noopiter at 45 to 146 s a run (the third was not run on it), but each lost another bench's run (the kick deck's operating point at ss_85c, or the startup bench's runs on the kit's npn thermal NaN), so none is on main; one DC sweep over all 16 codes in place of the search's four operating points, no faster at ss_0c (1,218 against 1,189 s for both ranges side by side) and not kept; the 20 mismatch samples stopped before the tone would save 16.3% a run (about 14.6 CPU-minutes), which needs the lock keeper, since the row is locked
```

# E-band power amplifier, SG13G2: datasheet

<!-- Written by doc/datasheet.py from the signoff run named below; edit the script, not this file. -->

A differential, transformer-combined power amplifier for 81 to 86 GHz on IHP SG13G2. A single-ended 50 ohm input is split four ways, amplified by four branches of a cascode driver and a cascode PA cell on npn13G2, and combined into a single-ended 50 ohm output. The PA tails are trimmed at power-up by a 4-bit successive-approximation search against a reference current, and a range pin halves them for a low output range.

Every figure below comes from the CI run of commit 6f6e6fe (bash .ci/run on a clean clone with an empty HOME, 2026-12-20; SIGNOFF PASS for both configurations; the same results table as the CI runs of c0ec23e and 2b1815b). "schematic, extracted PA cell" means the netlist of every block is its hand-written schematic except pa_core, whose drawn layout is extracted (Magic, capacitance only). "model" means the real-number SystemVerilog model, whose parameters the model bench takes from short transistor runs at the same corner.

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
| range | in | vdig logic | 1 selects the high range, 0 halves the PA tails |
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

The trim logic is static, so the clock has no lower limit. Its upper limit is set by the bias loop and not by the logic. The comparator must answer a new code within two clocks (the controller samples cmp two clocks after each trial bit), and the bias core settles to 10% of a disturbance within 150 ns (row kick_bias), which 10 MHz allows. The routed controller meets timing at 50 MHz (rows flow_setup and flow_hold).

The corners of every figure are tt (2.5 V, 27 C), ss_0c and ss_85c (2.375 V, wcs passives), and ff_0c and ff_85c (2.625 V, bcs passives).

## Figures

"tt" is the worst value at the typical corner, including its mismatch samples and its 0 and 85 C runs where a row asks for them, "worst" is over all five corners, and the margin is the distance of the worst value from its limit, in the row's unit. Rows marked "own" are rows of the project beside the specification's. Rows not measured in this run: none.

| row | limit | unit | tt | worst | where | margin | status | from |
|---|---|---|---|---|---|---|---|---|
| system_typical | ≥ 10 | dB | 24.76 | 24.76 | tt | 14.76 | met | schematic, extracted PA cell |
| system_corners | ≥ 10 | dB | 24.76 | 15.8 | ss_85c | 5.801 | met | schematic, extracted PA cell |
| s21 | ≥ 10 | dB | 24.27 | 15.23 | ss_85c hirange=1 | 5.234 | met | schematic, extracted PA cell |
| s11 | ≤ -7 | dB | -16.97 | -11.96 | ff_85c hirange=1 | 4.962 | met | schematic, extracted PA cell |
| mu | ≥ 1.05 |  | 1.092 | 1.092 | tt hirange=0 | 0.0419 | met | schematic, extracted PA cell |
| branch_op1db | ≥ 5 | dBm | 7.828 | 5.963 | ss_85c hirange=1 | 0.9629 | met | schematic, extracted PA cell |
| vce_peak | ≤ 1.6 | V | 1.696 | 1.82 | ff_0c hirange=1 | -0.2196 | missed (stretch) | schematic, extracted PA cell |
| vcb_peak | ≤ 4.8 | V | 0.9306 | 1.019 | ff_0c hirange=1 | 3.781 | met (stretch) | schematic, extracted PA cell |
| combiner_loss | ≤ 3 | dB | 2.362 | 2.59 | ss_85c | 0.4102 | met | schematic |
| op1db_high | ≥ 8 | dBm | 11.37 | 10.13 | ss_85c | 2.134 | met | model, from schematic runs with the extracted PA cell |
| op1db_low | ≥ 2 | dBm | 3.105 | 2.059 | ss_85c | 0.059 | met | model, from schematic runs with the extracted PA cell |
| model_agreement | ≤ 1 | dB | 0.2556 | 0.9475 | ff_85c | 0.0525 | met | model, from schematic runs with the extracted PA cell |
| psat | ≥ 12.5 | dBm | 15.78 | 15.78 | tt | 3.28 | met (stretch) | model, from schematic runs with the extracted PA cell |
| tail_trim | ≤ 6 | % | 0.195 | 1.72 | ff_85c | 4.28 | met | schematic, extracted PA cell |
| tail_trim_mismatch | ≤ 6 | % | 3.498 | 3.498 | tt sample 17 | 2.502 | met | schematic, extracted PA cell |
| untrimmed | reported | % | 0.228 | -17.57 | ss_85c |  | reported (stretch) | schematic, extracted PA cell |
| pdc | ≤ 450 | mW | 425.3 | 425.3 | tt temp=85 | 24.75 | met | schematic, extracted PA cell |
| startup | ≤ 5 | us | 0 | 0.02456 | ss_0c | 4.975 | met | schematic |
| logic_bench | ≤ 0 |  | 0 | 0 | tt | 0 | met | RTL |
| logic_reset | ≤ 0 |  | 0 | 0 | tt | 0 | met | RTL |
| flow_setup | ≥ 0 | ns | 8.794 | 8.794 | tt | 8.794 | met | routed netlist |
| flow_hold | ≥ 0 | ns | 0.146 | 0.146 | tt | 0.146 | met | routed netlist |
| flow_route | ≤ 0 |  | 0 | 0 | tt | 0 | met | routed netlist |
| kick_cm (own) | ≤ 0.3 |  | 0.02966 | 0.03761 | ss_85c hirange=0 | 0.2624 | met | schematic, extracted PA cell |
| kick_t4 (own) | ≤ 0.3 |  | 0.1 | 0.1 | tt hirange=0 | 0.2 | met | schematic, extracted PA cell |
| kick_halves (own) | ≤ 0.3 |  | 0.0776 | 0.0837 | ff_0c hirange=0 | 0.2163 | met | schematic, extracted PA cell |
| kick_bias (own) | ≤ 0.1 |  | 0.03033 | 0.05342 | ss_85c hirange=1 | 0.04658 | met | schematic, extracted PA cell |
| trim_window (own) | ≥ 1 and ≤ 14 |  | 6 | 2 | ff_0c | 1 | met | schematic, extracted PA cell |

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
| tt | tt, 2.5 V, 27 C | +0.2 | 6 | 417.2 | 456.5 | 417.3 |
| ss_0c | ss, 2.375 V, 0 C, wcs passives | -10.8 | 9 | 391.6 | 424.6 | 354.7 |
| ss_85c | ss, 2.375 V, 85 C, wcs passives | -17.6 | 12 | 397.4 | 412.4 | 329.3 |
| ff_0c | ff, 2.625 V, 0 C, bcs passives | +17.1 | 2 | 435.2 | 526.3 | 508.6 |
| ff_85c | ff, 2.625 V, 85 C, bcs passives | +9.4 | 4 | 442.1 | 515.1 | 476.7 |

The untrimmed error is the mean of the four tails at code 6 against 26 mA. DC power is taken at the supply pins. The specification holds DC power after trim at the typical corner only, where it is also run at 0 and 85 C (see the pdc row).

A return from the low to the high range leaves the tails more than 2% off their trimmed value for 148 ns at tt and at most 166 ns (at ss_85c), read from the system bench's time points, which are up to 20 ns apart there. The range should therefore change between bursts.

Mismatch: with fixed-seed mismatch samples at tt, the system bench's tail error after trim is at most 3.50% over the 159 values of 20 samples (row tail_trim_mismatch). The DC trim deck with 20 samples at each of three corners (make trim-mismatch, outside CI) recorded:

```
# Written by make trim-mismatch (build/trim_mismatch/summary.txt) at commit 301e43b, extracted PA cell, 3 jobs; copied here for doc/datasheet.py
row trim_dc_mismatch, met on the schematic: 5.68822 % (at most 6) at tt sample 7; 160 values from 0.0091524 to 5.6882
tt without mismatch: code 6, high +0.29%, low +0.15%, low-range offset -0.15%
row trim_dc_mismatch, missed on the schematic: 6.65735 % (at most 6) at ss_85c sample 15; 160 values from 0.0060911 to 6.6574, 2 outside
ss_85c without mismatch: code 12, high +0.15%, low +0.51%, low-range offset +0.36%
row trim_dc_mismatch, missed on the schematic: 7.85065 % (at most 6) at ff_85c sample 7; 160 values from 0.011087 to 7.8506, 6 outside
ff_85c without mismatch: code 4, high +1.30%, low +1.80%, low-range offset +0.50%
```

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

# Limits met at tt in CI but missed in the recorded corner runs
trim_mismatch_corners  out of reach after three recorded constructions: the DC trim runs with 20 mismatch samples (make trim-mismatch at 301e43b, extracted PA cell) give 5.69% at tt, 6.66% at ss_85c (2 of 160 values over 6%) and 7.85% at ff_85c (6 over), all worst in the low range; the 10 of 18 share gave 7.50% at ss_85c and 6.05% at ff_85c (f29deea), and 7.80% at ss_85c (d5f09db). The systematic low-range offset is now under 0.5%, and what remains is a random error common to the four cells of a sample (one sigma 1.3 to 2.1%, mean shifted up by 1.3 to 1.9%) between the replica and the PA cells' bias path; doc/trim_mismatch.md

# CI run time
ci_time               three CI runs of the same benches on a clean clone took 135.0 (c0ec23e), 143.1 (2b1815b) and 158.9 (6f6e6fe) minutes of CPU on 8 cores, against the 150 that CI aims at, so the target holds only when the host runs fast; the system bench's 27 runs took 5,155 s and 6,193 s of run time in the first and the last of them. The steps taken (noopiter in the S-parameter operating points, two idle operating points dropped, a ten-cycle tone settle) are in doc/notes/system-cpu-time.md
```

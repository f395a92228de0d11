# Trim with mismatch, DC runs

The trim loop is checked with a short DC testbench (benches/trim_dc.sp) before any run of the system bench. It holds the bias block, the half-cell replica, the comparator and four pa_core at their operating points, with each PA collector fed from vcc through the 5.7 ohm of its pa_match coil and the driver outputs loaded by resistors. The successive-approximation search runs in the control block, one operating point a bit, as the sparam bench does it. The code, range and enable pins are driven through sg13g2_buf_2 from sources, so the DAC and the switches see real logic levels.

Each run prints the final code, the replica's current against half a cell's 26 mA, the supply power with enable high and low, and the tail error of each of the four cells in both ranges (`tail_error_pct`, eight values a run). Mismatch comes only from signoff. corners/trim_mismatch.toml includes the project's configuration and adds the bench with one row, trim_dc_mismatch, which asks for 20 fixed-seed samples at tt, ss_85c and ff_85c and holds every value to the 6% of the specification.

## Running it

```
make trim-mismatch                                                    # the three corners, 20 samples each
signoff sim corners/trim_mismatch.toml trimdc --corner ss_85c --samples 0   # one run without mismatch
```

`make trim-mismatch` runs each corner with its samples (`TRIM_JOBS`, default 2, sets the ngspice runs at a time) and once without mismatch, and writes build/trim_mismatch/summary.txt. The low-range offset in that summary is the mean low-range error of the four cells less the mean high-range error, from the run without mismatch. The target fails when a corner gives no value or misses its row. With the schematic PA cell a run took about 40 s at tt and 60 s at 85 C on one thread, and the whole target about 30 minutes with two jobs. With the extracted cell the runs without mismatch at commit e518f5c took 4 to 8 minutes each, with other jobs on the machine. Since commit 301e43b the deck's operating points go straight to gmin stepping (noopiter), and the 63 runs of the target took under 31 minutes on three jobs, about a minute and a half a run.

## Results

The low range takes 8 of the 18 PMOS units of the high-range ibias and two units of a PTAT current over rsil (see the note on the low range from a PTAT current). The runs without mismatch on the circuit of commit e518f5c end at the codes below. The offset is the low-range mean error less the high-range mean error. The PTAT share has to hold it near zero, because the trim only sees the high range.

| corner | code | untrimmed at code 6 | high range after trim | low range after trim | low-range offset |
|---|---|---|---|---|---|
| tt | 6 | +0.86% | +0.86% | +0.76% | -0.10% |
| ss_0c | 9 | -10.23% | -0.54% | -0.78% | -0.25% |
| ss_85c | 12 | -17.10% | +0.67% | +1.09% | +0.42% |
| ff_0c | 2 | +17.89% | +0.29% | +0.52% | +0.23% |
| ff_85c | 4 | +10.16% | +1.89% | +2.44% | +0.55% |

The codes are those of the 10/18 share at commit d5f09db, because the high range did not change. The untrimmed and high-range figures moved by up to 1.4 points against that commit. The deck has simulated the drawn and extracted PA cell since then, the only change in its circuit apart from the low range. With the 10/18 share the offsets were +2.99% at ss_85c and -3.02% at ff_85c (schematic PA cell).

### With the PTAT share

`make trim-mismatch TRIM_JOBS=3` at commit 301e43b (the circuit of e518f5c, extracted PA cell) ran its 63 runs in under 31 minutes (started at 13:50, summary written before 14:21), with other jobs on the machine. Its summary is kept in doc/records/trim_mismatch.txt.

| corner | worst of 160 | where | high range worst | low range worst | over 6% | codes |
|---|---|---|---|---|---|---|
| tt | 5.69% | sample 7, low range | 5.36% | 5.69% | 0 | 5 to 8 |
| ss_85c | 6.66% | sample 15, low range | 5.17% | 6.66% | 2 | 11 to 14 |
| ff_85c | 7.85% | sample 7, low range | 6.80% | 7.85% | 6 | 3 to 6 |

The PTAT share did its job on the systematic part. Without mismatch the low-range offsets are -0.15%, +0.36% and +0.50%, against +2.99% and -3.02% at the hot corners with the fixed share. What is left is random, and it is common to the four cells of a sample. In the worst run at ff_85c the search ends at code 6 (code 4 without mismatch), the replica sits 2.1% above its target and every cell is 5.6 to 6.8% high in the high range and 5.9 to 7.9% high in the low range. Over the 20 samples the mean high-range error of the four cells has a spread (one sigma) of 1.6% at tt, 1.3% at ss_85c and 2.1% at ff_85c, and it is also shifted up, to +1.3%, +1.9% and +1.6% on average, against +0.3%, +0.2% and +1.3% without mismatch. The replica's own error stays centred (-0.1%, +0.6% and +0.1% on average). So the loop trims the replica well, and the error that remains is the mismatch between the replica and the PA cells' common bias path, with the low range adding its own share on top. Part of each spread is the search's own quantisation. One LSB is 1/30 of the target, so a search that is centred by its half-LSB threshold leaves an error spread evenly over ±1.67%, which is 0.96% at one sigma. The replica's spread of 0.8 to 1.4% is mostly that, and it is inside the cells' 1.3 to 2.1% too.

This is the third construction recorded here (the 10 of 18 share at f29deea and d5f09db, and the PTAT share), and none holds 6% at ss_85c and ff_85c over 20 samples. The next steps are a fifth DAC bit, which halves the quantisation, a larger replica with its ibias units placed beside the PA cells' (the replica's spread scales as one over the square root of its units), and a recentring of the threshold by the mean shift. Neither was tried, so the row stays on the pending list (trim_mismatch_corners) with these figures. The locked row, tail_trim_mismatch, holds at tt in CI.

### Before the PTAT share

From `make trim-mismatch` at commit f29deea (schematic), with the low range at 10 of the 18 units. Each corner gives 160 values (4 cells, 2 ranges, 20 samples). Commit d5f09db took a 1 Mohm leak off the deck's iref pin and the compensation that had been built for it into the target mirror (see the note on the iref leak). At d5f09db the tt corner gave 4.00% at worst (sample 8, low range) and ss_85c 7.80% (sample 5, low range, 7 of 160 over 6%).

| corner | worst of 160 | where | high range worst | low range worst | over 6% | codes | low-range offset without mismatch |
|---|---|---|---|---|---|---|---|
| tt | 4.48% | sample 20, low range | 3.43% | 4.48% | 0 | 5 to 7 | -0.32% |
| ss_85c | 7.50% | sample 13, low range | 3.68% | 7.50% | 8 | 11 to 13 | +2.99% |
| ff_85c | 6.05% | sample 20, low range | 4.00% | 6.05% | 1 | 3 to 5 | -3.02% |

The high range held 6% at all three corners. The low range missed at the two hot corners because of its systematic offset (design review R17). At ss_85c the wcs rsil raises the tail drop against the mirror's fixed VBE offset and the low tail ended 3% high, and at ff_85c the bcs rsil left it 3% low. Those 3 points sat on top of a random part of about 1.5% at one sigma, so 20 samples reached 6%.

## Codes at the crossed corners

`make trim-crossed` runs the same deck without mismatch at the twelve crossed corners of corners/crossed.toml (ss and ff transistors against both supplies and both passive corners). The runs below were made on the circuit of the CI run of commit 0513662 (no circuit file has changed since). The errors are the mean of the four cells in each range after trim, and the untrimmed error is at code 6.

| corner | code | untrimmed | high range | low range |
|---|---|---|---|---|
| ss_0c_hv | 9 | -9.8% | -0.03% | -0.12% |
| ss_85c_hv | no result | | | |
| ss_0c_pbcs | 6 | +1.6% | +1.60% | +3.15% |
| ss_85c_pbcs | 8 | -5.4% | +1.41% | +3.57% |
| ss_0c_pbcs_hv | 5 | +2.9% | -0.83% | +1.02% |
| ss_85c_pbcs_hv | 8 | -4.5% | +2.34% | +4.80% |
| ff_0c_lv | 2 | +15.4% | -1.79% | -1.77% |
| ff_85c_lv | 4 | +8.2% | +0.09% | +0.26% |
| ff_0c_pwcs | 6 | +1.2% | +1.16% | -0.53% |
| ff_85c_pwcs | 8 | -6.0% | +1.09% | -0.22% |
| ff_0c_pwcs_lv | 6 | -0.1% | -0.13% | -1.96% |
| ff_85c_pwcs_lv | 8 | -6.9% | +0.05% | -1.52% |

The run at ss_85c_hv did not finish within signoff's 30 minutes, on a machine busy with other runs, and gave no value. The target did not flag it in this run, because its count took the time-out line for a result. It now counts only lines that carry a code, so such a run fails. Every other corner ends between codes 2 and 9, well inside the window. The low range's offset (low less high) grows where the transistors and the passives part: +1.5 to +2.5% with ss transistors and bcs passives, and -1.3 to -1.8% with ff transistors and wcs passives, because the PTAT share follows rsil while the mirror's VBE offset also follows the transistors. The largest low-range error is +4.80% at ss_85c_pbcs_hv, inside 6% without mismatch but with less room for it than at the locked corners. No mismatch run was made at the crossed corners.

## Power of the replica and comparator

Enable switches the replica's ibias, its cascode divider and the comparator's bias. The table gives the vcc power of the deck's blocks (bias, replica, comparator and the four PA cells, no drivers) at tt after the search, from the runs without mismatch at commit d5f09db (`--at temp=0` and `--at temp=85` for the two ends).

| temperature | enable high | enable low | saved |
|---|---|---|---|
| 0 C | 336.8 mW | 299.9 mW | 36.9 mW |
| 27 C | 330.8 mW | 294.6 mW | 36.1 mW |
| 85 C | 336.6 mW | 299.8 mW | 36.8 mW |

At 0 C the deck trims to code 6 with the tails 1.7% high, and at 85 C to code 8 with the tails 1.8% high.

# Trim with mismatch, DC runs

The trim loop is checked with a short DC testbench (benches/trim_dc.sp) before any run of the system bench. It holds the bias block, the half-cell replica, the comparator and four pa_core at their operating points, with each PA collector fed from vcc through the 5.7 ohm of its pa_match coil and the driver outputs loaded by resistors. The successive-approximation search runs in the control block, one operating point a bit, as the sparam bench does it. The code, range and enable pins are driven through sg13g2_buf_2 from sources, so the DAC and the switches see real logic levels.

Each run prints the final code, the replica's current against half a cell's 26 mA, the supply power with enable high and low, and the tail error of each of the four cells in both ranges (`tail_error_pct`, eight values a run). Mismatch comes only from signoff. corners/trim_mismatch.toml includes the project's configuration and adds the bench with one row, trim_dc_mismatch, which asks for 20 fixed-seed samples at tt, ss_85c and ff_85c and holds every value to the 6% of the specification.

## Running it

```
make trim-mismatch                                                    # the three corners, 20 samples each
signoff sim corners/trim_mismatch.toml trimdc --corner ss_85c --samples 0   # one run without mismatch
```

`make trim-mismatch` runs each corner with its samples (`TRIM_JOBS`, default 2, sets the ngspice runs at a time) and once without mismatch, and writes build/trim_mismatch/summary.txt. The low-range offset in that summary is the mean low-range error of the four cells less the mean high-range error, from the run without mismatch. The target fails when a corner gives no value or misses its row. A run takes about 40 s at tt and 60 s at 85 C on one thread, and the whole target about 30 minutes with two jobs.

## Results

From `make trim-mismatch` at commit f29deea (schematic). Each corner gives 160 values (4 cells, 2 ranges, 20 samples). Commit d5f09db then took a 1 Mohm leak off the deck's iref pin and the compensation that had been built for it into the target mirror (see the note on the iref leak). The two changes cancel, and the runs without mismatch give the same codes and residuals at all five corners, but the mismatch draws fall on other instances. At tt, `make trim-mismatch` at d5f09db gave 4.00% at worst (sample 8, low range; 3.16% in the high range), none of 160 over 6%, and codes 5 to 7. At ss_85c it gave 7.80% at worst (sample 5, low range; 4.06% in the high range), 7 of 160 over 6%, and codes 11 to 13. The run of ff_85c at d5f09db was not finished.

| corner | worst of 160 | where | high range worst | low range worst | over 6% | codes | low-range offset without mismatch |
|---|---|---|---|---|---|---|---|
| tt | 4.48% | sample 20, low range | 3.43% | 4.48% | 0 | 5 to 7 | -0.32% |
| ss_85c | 7.50% | sample 13, low range | 3.68% | 7.50% | 8 | 11 to 13 | +2.99% |
| ff_85c | 6.05% | sample 20, low range | 4.00% | 6.05% | 1 | 3 to 5 | -3.02% |

The high range holds 6% at all three corners, and every code stays between 1 and 14 with mismatch. The low range misses at the two hot corners because of its systematic offset (design review R17). The low range takes 10 of the 18 PMOS units of the high-range ibias, which halves the tail exactly at tt only. At ss_85c the wcs rsil raises the tail drop against the mirror's fixed VBE offset and the low tail ends 3% high, and at ff_85c the bcs rsil leaves it 3% low. Those 3 points sit on top of a random part of about 1.5% at one sigma, so 20 samples reach 6%. The fix the architecture names, a PTAT current over rsil for the low range's extra share in place of fixed units, is not built yet.

## Codes at the five corners

The same deck without mismatch (`signoff sim corners/trim_mismatch.toml trimdc --corner CORNER --samples 0`, commits f29deea and d5f09db, which agree to four digits) ends at the codes below. Every corner stays between 1 and 14, one code inside the window at ff_0c and two at ss_85c.

| corner | code | untrimmed at code 6 | high range after trim | low range after trim |
|---|---|---|---|---|
| tt | 6 | -0.12% | -0.12% | -0.44% |
| ss_0c | 9 | -10.99% | -1.36% | +0.72% |
| ss_85c | 12 | -17.77% | -0.12% | +2.87% |
| ff_0c | 2 | +16.51% | -0.90% | -4.01% |
| ff_85c | 4 | +8.88% | +0.70% | -2.32% |

## Power of the replica and comparator

Enable switches the replica's ibias, its cascode divider and the comparator's bias. The table gives the vcc power of the deck's blocks (bias, replica, comparator and the four PA cells, no drivers) at tt after the search, from the runs without mismatch at commit d5f09db (`--at temp=0` and `--at temp=85` for the two ends).

| temperature | enable high | enable low | saved |
|---|---|---|---|
| 0 C | 336.8 mW | 299.9 mW | 36.9 mW |
| 27 C | 330.8 mW | 294.6 mW | 36.1 mW |
| 85 C | 336.6 mW | 299.8 mW | 36.8 mW |

At 0 C the deck trims to code 6 with the tails 1.7% high, and at 85 C to code 8 with the tails 1.8% high.

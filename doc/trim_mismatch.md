# Trim with mismatch, DC runs

The trim loop is checked with a short DC testbench (benches/trim_dc.sp) before any run of the system bench. It holds the bias, the replica, the comparator and four extracted pa_core at their operating points, with each PA collector fed from vcc through the 5.7 ohm of its pa_match coil and the driver outputs loaded by resistors. The successive-approximation search runs in the control block, one operating point a bit, as the sparam bench does it. The code, range and enable pins are driven through sg13g2_buf_2 from sources, so the DAC and the switches see real logic levels.

Each run prints the final code, the replica's error, one LSB at the final code, the supply power with enable high and low, and the tail error of each of the four cells in both ranges (`tail_error_pct`, eight values a run). Mismatch comes only from signoff. corners/trim_mismatch.toml includes the project's configuration and adds the bench with one row, trim_dc_mismatch, which asks for 20 fixed-seed samples at all five corners and holds every value to the 6% of the specification.

## Running it

```
make trim-mismatch                                                    # five corners, 20 samples each
signoff sim corners/trim_mismatch.toml trimdc --corner ss_85c --samples 0   # one run without mismatch
```

`make trim-mismatch` runs each corner with its samples (`TRIM_JOBS`, default 3, sets the ngspice runs at a time) and once without mismatch, and writes build/trim_mismatch/summary.txt and build/trim_mismatch/terms.md. The low-range offset in the summary is the mean low-range error of the four cells less the mean high-range error, from the run without mismatch. The target fails when a corner gives no value or misses its row. A run takes one to two minutes on one thread with the extracted cells.

## Error terms of the loop

After the search, the replica's collector current sits at the comparator's trip point times a residual, and each cell's tail is the replica's tail times the ratio of the two cells' gains (tail over ibias) and of their bias outputs. The deck measures every factor at the final code, with enable high, through zero-volt sources on the PA and replica bias lines, and prints each against its design value:

| figure | factor |
|---|---|
| term_cells_pct | tail over ibias of each PA cell, against 16, mean of the four (each cell's own is printed per cell) |
| term_replica_pct | tail over ibias of the replica, against 16 |
| term_outputs_pct | PA cell ibias over replica ibias, against 1 |
| term_target_pct | target current into the sense node, against 1/128 of 26 mA |
| term_sense_pct | the resistive trip point over 128 times the target current |
| term_residual_pct | replica collector current over the trip point, the search's own residual |
| term_collector_pct | replica tail over its collector current |
| term_low_share_pct | low-range ibias over high-range ibias of each cell, against 0.5 |
| term_low_gain_pct | the cells' gain at the low-range ibias against the high range |

The product of the first seven (the replica's in the denominator) is the high-range tail error, and the low range adds the last two. So each group of devices shows up in one term: the PA cells' pair and mirror in term_cells, the replica's in term_replica, the PMOS output units in term_outputs, the target mirror and the half-unit leg in term_target, the 128 sense units against the one target unit in term_sense, and the PTAT share in term_low_share. The quantisation of the search, the comparator's offset and the DAC units' step errors all land in term_residual, where they cannot be told apart in one run. The quantisation alone is uniform over an LSB without wrap, LSB over the square root of 12 at one sigma, so what the residual's spread has beyond that is the comparator and the DAC.

meas/trim_terms.py takes the runs of one corner and writes the mean, the shift of the mean against the run without mismatch, and the one-sigma spread of every term. Each cell's own part is the spread of each cell's gain and output ratio about the mean of the four in its sample.

## Contributions at the hot corners

The runs below are on the bias as it was when the mean shift was found (commit e8d4379: the circuit of commit 301e43b with the bias split into blocks, which draws new mismatch values because the instances come in another order), 20 samples and one run without mismatch at each corner, `signoff sim corners/trim_mismatch.toml trimdc --corner C -j 3` and `--samples 0`.

| term | ff_85c shift | ff_85c one sigma | ss_85c shift | ss_85c one sigma |
|---|---|---|---|---|
| PA cells, mean of the four | -0.29% | 0.50% | -0.18% | 0.38% |
| each cell against the mean of its four | | 0.59% | | 0.59% |
| replica, half size | -0.03% | 0.66% | +0.03% | 0.73% |
| PMOS outputs, cells against replica | +0.05% | 0.06% | +0.05% | 0.05% |
| target mirror and half-unit leg | +0.04% | 0.24% | +0.03% | 0.20% |
| sense units against the target unit | -0.01% | 0.14% | -0.01% | 0.14% |
| search residual (quantisation, comparator, DAC steps) | -0.60% | 1.29% | +0.98% | 0.83% |
| low-range share (8 units and PTAT) | +0.16% | 0.85% | -0.09% | 0.62% |
| cells' gain at the low-range current | -0.04% | 0.27% | +0.13% | 0.17% |
| high-range tail, mean of the four | -0.78% | 1.84% | +0.87% | 1.22% |
| low-range tail, mean of the four | -0.69% | 1.89% | +0.93% | 1.25% |

Without mismatch the same runs gave the replica 0.61% (ff_85c) and 0.27% (ss_85c) below the cells' gain, which the half-size replica carries into every trimmed tail. With these draws the worst of the 160 values was 5.54% at ff_85c and 4.03% at ss_85c, both inside 6%, against 7.85% and 6.66% for the same circuit with the draws of commit 301e43b. The worst of 160 values moves by two points from one set of 20 samples to the next.

The residual is the largest term. One LSB is 4.11% at ff_85c, so the quantisation alone spreads by 1.19% at one sigma, and 2.89% at ss_85c gives 0.83%. What is left of the residual for the comparator's offset and the DAC's steps is about 0.5% at ff_85c and nothing that shows at ss_85c. The replica comes next, then each cell's own pair and mirror and the PTAT share in the low range. The cells' mean, the target and the sense units are smaller, and the PMOS outputs and the replica's collector ratio are negligible.

The shift of the mean is the residual's (see the note on the mean under mismatch). The run without mismatch ends at one point of the last LSB, -1.32% at ff_85c and -2.15% at ss_85c, while the samples spread over the whole LSB, so the mean moves towards the middle, down at ff_85c and up at ss_85c. The half-LSB leg centres the samples, which is what the row needs. The only other shift is the cells' gain, 0.2 to 0.3% lower under mismatch, which the half-size replica did not share.

One LSB of the DAC at the final code, from the runs without mismatch at commit 12c9949, with the quantisation's one sigma:

| corner | code | one LSB | quantisation, one sigma |
|---|---|---|---|
| tt | 6 | 3.68% | 1.06% |
| ss_0c | 9 | 3.20% | 0.92% |
| ss_85c | 12 | 2.89% | 0.83% |
| ff_0c | 2 | 4.38% | 1.26% |
| ff_85c | 4 | 4.11% | 1.19% |

## The fix

The table asks for three changes. The first two were made at commit 12c9949 (see the bias description):

- The replica is a full PA cell, the drawn pa_core on its own bias_out held in the high range, into 128 sense units. It averages over twice the devices of the half-size replica, so its own spread should fall by about the square root of 2, and its mean follows the cells' under mismatch because it is the same cell. Without mismatch its gain now sits within 0.03% of the cells' at every corner, and its tail within 0.2% of theirs (the rest is the PMOS output ratio, 0.14% at ss_85c).
- The PTAT share comes from two diode units against 32 in place of one against 16, so no single VBE sets it.
- The quantisation stays, because the DAC keeps its 4 bits and its window. It is centred by the half-LSB leg.

The records below found a fourth, the comparator's own offset, which had been taken as small.

The full replica draws 26 mA during the search, 36 mW more than the half-size one, and its divider 2.5 mW after it.

## Records after the fix

`make trim-mismatch` was run on four constructions, each at all five corners with 20 samples and one run without mismatch, both ranges, from a copy of the tree at its commit. The first three took 40 to 45 minutes each with five to seven jobs (`TRIM_JOBS=5` to `7`).

The first is the full-size replica and the PTAT share from two diode units, with the high-range units still switched at their gates (commit 12c9949):

| corner | worst of 160 | where | high range worst | low range worst | over 6% | codes |
|---|---|---|---|---|---|---|
| tt | 4.15% | sample 7, low range | -3.48% | -4.15% | 0 | 5 to 6 |
| ss_0c | 3.61% | sample 20, low range | +3.08% | -3.61% | 0 | 8 to 10 |
| ss_85c | 4.72% | sample 13, low range | +3.52% | +4.72% | 0 | 11 to 13 |
| ff_0c | 4.49% | sample 7, low range | -3.99% | -4.49% | 0 | 1 to 2 |
| ff_85c | 4.03% | sample 15, low range | -3.80% | +4.03% | 0 | 3 to 4 |

The second adds the drain steering of the high-range units (commit 3846259). Its new devices in every bias_out change the order of the mismatch draws, so its samples are new ones:

| corner | worst of 160 | where | high range worst | low range worst | over 6% | codes |
|---|---|---|---|---|---|---|
| tt | 4.55% | sample 10, low range | -3.94% | -4.55% | 0 | 5 to 7 |
| ss_0c | 4.85% | sample 12, low range | -3.58% | -4.85% | 0 | 9 to 11 |
| ss_85c | 4.04% | sample 14, low range | +3.67% | +4.04% | 0 | 11 to 14 |
| ff_0c | 3.93% | sample 12, low range | -3.52% | -3.93% | 0 | 1 to 3 |
| ff_85c | 6.04% | sample 19, low range | +5.03% | +6.04% | 1 | 3 to 5 |

So that circuit missed 6% at ff_85c by 0.04 points, on one of 160 values, and held at the other four corners.

In the failing sample the search ended at code 4, as without mismatch, with the replica 2.9% above its target. The residual was +0.63%, so the replica sat above the comparator's resistive trip point, which only the comparator's own offset can do (about 3 mV on the 0.5 V sense drop). The target term added 0.47 points over its value without mismatch, the cells' gain 0.47 points over the replica's, and the low-range share 0.84 points. Over the 100 samples of the second record, the residual was positive in 8 and reached +0.74%, so the comparator's offset is near 0.3% at one sigma, about twice what its first-stage sizing was chosen for. The kit's figures give 0.9 mV for the input pair and 1.0 mV for its PMOS load, 1.35 mV together or 0.27% of the sense drop, where the sizing counted 0.7 mV.

The error terms of the second record at ff_85c:

| term | without mismatch | mean of 20 samples | shift | one sigma |
|---|---|---|---|---|
| PA cells, mean of the four | +2.03% | +1.94% | -0.09% | 0.38% |
| replica, full size | +2.00% | +2.05% | +0.04% | 0.38% |
| PMOS outputs, cells against replica | +0.05% | +0.06% | +0.01% | 0.03% |
| target mirror and half-unit leg | +1.68% | +1.77% | +0.09% | 0.23% |
| sense units against the target unit | +0.00% | -0.04% | -0.04% | 0.13% |
| search residual | -0.77% | -1.28% | -0.51% | 1.24% |
| low-range share (8 units and PTAT) | +14.23% | +14.35% | +0.12% | 0.61% |
| cells' gain at the low-range current | -11.98% | -11.96% | +0.02% | 0.23% |
| high-range tail, mean of the four | +1.28% | +0.70% | -0.58% | 1.76% |
| low-range tail, mean of the four | +1.84% | +1.38% | -0.45% | 1.88% |
| each cell against the mean of its four | | | | 0.60% |

The full replica removed the offset between the cells and the replica (0.61% at ff_85c before, 0.03% now) and follows their mean under mismatch. Its own spread did not fall as the square root of 2 predicted. It was 0.38% here and 0.69 to 0.79% in the first record, against 0.66 to 0.73% for the half-size replica, so the 20-sample spread of one cell's gain is itself uncertain by about a third. The PTAT share's spread fell from 0.85% to 0.61% at ff_85c.

The third construction sized the comparator's input pair and load for 0.5 mV of offset (commit b701421): the pair W = 160 um and L = 3 um, the load W = 80 um and L = 2 um at the W/L of the second stage's PMOS. The devices were the same instances in the same order, so every sample drew the same normal deviates as in the second record, and only the comparator's offset in each sample shrank, to about 0.4 of its former size. The system bench at tt and ss_85c still ended at codes 6 and 12. Its record:

| corner | worst of 160 | where | high range worst | low range worst | over 6% | codes |
|---|---|---|---|---|---|---|
| tt | 4.55% | sample 10, low range | -3.94% | -4.55% | 0 | 5 to 7 |
| ss_0c | 4.85% | sample 12, low range | -3.58% | -4.85% | 0 | 9 to 11 |
| ss_85c | 4.04% | sample 14, low range | +3.60% | +4.04% | 0 | 11 to 13 |
| ff_0c | 3.93% | sample 12, low range | -3.52% | -3.93% | 0 | 1 to 3 |
| ff_85c | 3.79% | sample 13, low range | -3.22% | +3.79% | 0 | 3 to 5 |

Every value of the 800 was inside 6%. The search ended above the trip point in 2 of the 100 samples, by 0.17% at most, and the failing sample of the second record ended one code lower (3), with its tails between -1.06% and +2.19%. But in the CI run of that circuit (commit c6aa23b) the kick bench found no operating point at ff_85c in the high range: with enable low, the comparator's larger first stage left its internal nodes without a defined level, and gmin stepping, source stepping and the transient operating point all failed (see the note on the comparator's operating point). That construction was taken back, so the circuit as it stands is the second, and the row trim_mismatch_corners stays on the pending list after three recorded constructions. The comparator sized for its offset, with its first-stage nodes held while enable is low, is the next step.

What remains at ff_85c besides the comparator is the quantisation. One LSB is 4.1% there, and the run without mismatch ends 0.77% under the trip point, close to the top of its LSB, so the samples sit high, and the low range adds its own offset of +0.56%, the largest of the five corners (+0.32% at ss_85c and -0.45% at ss_0c). A low-range share whose temperature slope cancels those two, and more PTAT diode units (four against 64 did not converge at ss_85c), would add margin.

### The DAC with half its degeneration PTAT

The fourth construction is the circuit as it stands (commit d956c2b), with the comparator of the second: the trim path's headroom, the supply feed-forward and the bandgap ready trip since the second, and the DAC with half of each unit's degeneration PTAT. It ran as `make trim-mismatch TRIM_CORNERS=CORNER TRIM_JOBS=2`, one copy of the tree a corner, all five side by side, in about two hours. The DAC's resistors and switches have new sizes, so the same seeds give them new values, and the untrimmed current of each sample, and with it where the search ends inside the last LSB, moves:

| corner | worst of 160 | where | high range worst | low range worst | over 6% | codes |
|---|---|---|---|---|---|---|
| tt | 4.29% | sample 2, low range | -3.44% | -4.29% | 0 | 5 to 6 |
| ss_0c | 3.49% | sample 5, low range | -2.89% | -3.49% | 0 | 9 to 10 |
| ss_85c | 3.70% | sample 6, low range | -2.99% | +3.70% | 0 | 9 to 11 |
| ff_0c | 5.10% | sample 2, low range | -4.13% | -5.10% | 0 | 2 to 3 |
| ff_85c | 3.66% | sample 19, high range | -3.66% | +3.50% | 0 | 1 to 3 |

Every value holds 6%, and the worst of the 800 falls from 6.04 to 5.10%. At ff_0c the worst rose from 3.93%, which sits at the 96th percentile of the yield budget below at that corner (its 95th is 5.04%), so that set is a high draw, while tt, ss_0c, ss_85c and ff_85c sit lower than in the second record. The DAC's own mismatch is common to every cell and the replica and is trimmed out, so the change moves no term of the loop. At ff_0c, whose LSB of 4.24% is the largest, the terms were:

| term | without mismatch | mean of 20 samples | shift | one sigma | 95% interval of sigma |
|---|---|---|---|---|---|
| PA cells, mean of the four (pair and mirror) | +2.03% | +1.83% | -0.20% | 0.37% | 0.28 to 0.54% |
| replica (pair and mirror) | +2.01% | +2.13% | +0.13% | 0.40% | 0.30 to 0.58% |
| PMOS outputs, cells against replica | +0.01% | +0.03% | +0.02% | 0.05% | 0.04 to 0.08% |
| target mirror and half-unit leg | +1.63% | +1.62% | -0.01% | 0.13% | 0.10 to 0.19% |
| sense units against the target unit | +0.00% | +0.01% | +0.01% | 0.11% | 0.08 to 0.16% |
| search residual (quantisation, comparator offset) | -1.49% | -2.13% | -0.64% | 1.30% | 0.99 to 1.89% |
| replica tail against its collectors | +0.17% | +0.17% | -0.00% | 0.00% | 0.00 to 0.00% |
| low-range share (8 units and PTAT) | +13.93% | +14.24% | +0.31% | 0.52% | 0.39 to 0.75% |
| cells' gain at the low-range current | -12.08% | -12.07% | +0.01% | 0.25% | 0.19 to 0.36% |
| high-range tail, mean of the four | +0.31% | -0.65% | -0.96% | 1.62% | 1.23 to 2.36% |
| low-range tail, mean of the four | +0.47% | -0.19% | -0.67% | 1.98% | 1.50 to 2.89% |
| each cell against the mean of its four | | | | 0.62% | 0.52 to 0.75% |

The runs without mismatch end at codes 6, 10, 10, 3 and 3, one LSB is 3.68, 3.14, 3.07, 4.24 and 4.27% of the tail, and the tails move -0.14 to +0.54% at the trimmed code from 2.375 to 2.625 V. The summary of this run is kept in doc/records/trim_mismatch.txt.

## Earlier records

Before the error terms were measured, three constructions of the low range were recorded on the half-size replica, each with the mismatch draws of its own commit:

| construction | commit | tt | ss_85c | ff_85c |
|---|---|---|---|---|
| 10 of 18 units, schematic PA cell | f29deea | 4.48% | 7.50% | 6.05% |
| 10 of 18 units, no iref leak | d5f09db | 4.00% | 7.80% | not finished |
| 8 of 18 units and a PTAT share, extracted PA cell | 301e43b | 5.69% | 6.66% | 7.85% |

The first two missed at the hot corners on the low range's systematic offset (+2.99% at ss_85c and -3.02% at ff_85c without mismatch), which the PTAT share brought under 0.6%. The third missed on an error common to the four cells, which the error terms above trace to the quantisation, the replica and, in the low range, the PTAT share. The same circuit as the third, with the bias split into blocks and so with new draws, gave 4.03% at ss_85c and 5.54% at ff_85c, so a single set of 20 samples moves the worst value by about two points.

## Yield budget

A record is one set of 20 samples, and its worst of 160 values moves by a point or two from one set to the next, so a single record says little about how often the row will miss. The budget draws many such sets from the error terms and gives, at each corner, the spread of the worst |tail error| of 160 values. No circuit is simulated. Every figure is typed from the tables of this note into meas/trim_budget.toml, and meas/trim_budget.py does the drawing:

```
python3 meas/trim_budget.py meas/trim_budget.toml --sets 20000 --seed 1
```

It runs in two seconds. With another seed the percentiles move by less than 0.1 point.

### Model

Each sample draws once the terms shared by the four cells: the cells' mean, the replica, the PMOS outputs, the target, the sense units, the replica's collector ratio and the search residual. Each is normal about its measured shift with its measured one sigma, and the replica enters with a minus sign because it sits in the denominator of the tail. The terms are drawn independently of each other.

The residual is split in two. The quantisation is uniform over the corner's LSB, and the rest (comparator offset and DAC steps) is normal with the measured residual sigma less the quantisation in quadrature, floored at zero. At ff_85c that leaves 0.36% for the rest, close to the 0.3% that the 100 samples of the second record gave for the comparator.

Each cell adds its own part, drawn as four normals of 0.60% less their mean in that sample. We take the mean out because the cells' term already holds the mean of the four.

The low range adds the low-range share and the cells' gain at the low current, drawn once a sample and shared by the four cells, because the deck prints each as one figure a run. A part of the low-range share that differs from cell to cell is not measured and is not in the budget.

The errors sit on the tail error of the corner's run without mismatch (mean of the four cells, in each range), and the shifts are added to it. With the shifts alone the mean at ff_85c would be -0.58% where the 20 samples gave +0.70%.

### Inputs at each corner

The error terms are measured only at ff_85c on the circuit of 3846259 (the table of the second record's terms). Those at ss_85c in "Contributions at the hot corners" are of the half-size replica and the one-diode PTAT share before the fix, so they are not used. The other four corners carry the terms of ff_85c, with their own LSB and their own errors without mismatch. A carried residual keeps the 0.36% beyond the quantisation but not the -0.51% shift, because that shift only says where the run without mismatch at ff_85c ended in its last LSB. So at the carried corners the mean is uncertain by up to half an LSB. The replica's collector ratio is not in the table and is held at zero, as "Contributions at the hot corners" found it negligible.

| corner | one LSB | errors without mismatch (high, low) | error terms |
|---|---|---|---|
| tt | 3.68% | +0.27%, +0.06% | carried from ff_85c |
| ss_0c | 3.20% | -1.11%, -1.55% | carried from ff_85c |
| ss_85c | 2.89% | +0.11%, +0.43% | carried from ff_85c |
| ff_0c | 4.38% | -0.32%, -0.16% | carried from ff_85c |
| ff_85c | 4.11% | +1.28%, +1.84% | measured |

One LSB is from the table of one LSB above (the same codes as the second record's runs without mismatch). The errors without mismatch are those of the second record's runs without mismatch, from its summary.

### Result

| corner | 50th percentile | 95th percentile | 99th percentile | sets over 6% |
|---|---|---|---|---|
| tt | 3.69% | 4.74% | 5.29% | 0.06% |
| ss_0c | 4.58% | 5.71% | 6.27% | 2.25% |
| ss_85c | 3.57% | 4.67% | 5.19% | 0.06% |
| ff_0c | 3.99% | 5.04% | 5.54% | 0.24% |
| ff_85c | 4.79% | 6.01% | 6.60% | 5.13% |

So on the circuit of 3846259, a new set of 20 samples at ff_85c misses 6% about one time in twenty, and at ss_0c one time in forty, where the low range's -1.55% without mismatch uses up part of the margin.

### Against the records

Each record's worst of 160 with its percentile in the budget (the share of the budget's sets with a lower worst):

| construction | commit | tt | ss_0c | ss_85c | ff_0c | ff_85c |
|---|---|---|---|---|---|---|
| full replica, units switched at their gates | 12c9949 | 4.15% (78) | 3.61% (4) | 4.72% (96) | 4.49% (81) | 4.03% (11) |
| full replica, drain steering | 3846259 | 4.55% (91) | 4.85% (66) | 4.04% (79) | 3.93% (46) | 6.04% (95) |
| DAC with half its degeneration PTAT (as it stands) | d956c2b | 4.29% (84) | 3.49% (2) | 3.70% (59) | 5.10% (96) | 3.66% (3) |
| comparator sized for 0.5 mV | b701421 | 4.55% (91) | 4.85% (66) | 4.04% (79) | 3.93% (46) | 3.79% (5) |
| half-size replica, bias split into blocks | e8d4379 | | | 4.03% (78) | | 5.54% (85) |
| half-size replica, 8 of 18 units and a PTAT share | 301e43b | 5.69% (99.7) | | 6.66% (100) | | 7.85% (100) |
| half-size replica, 10 of 18 units, no iref leak | d5f09db | 4.00% (71) | | 7.80% (100) | | |
| half-size replica, 10 of 18 units, schematic PA cell | f29deea | 4.48% (90) | | 7.50% (100) | | 6.05% (95) |

The DAC row is a circuit whose LSBs differ from the budget's (3.14 to 4.27% against 2.89 to 4.38%), so its percentiles are a rough guide only. Of the rest, only the first two rows are independent tests of the budget, ten sets in all. The third shares the second's draws and has a smaller comparator offset than the budget holds. The last four are older circuits that the budget does not describe. The two with 10 of 18 units carry the low range's systematic error of about 3% at the hot corners, and the two with 8 units carry the half-size replica's 0.61% offset against the cells at ff_85c and its wider replica and PTAT-share spreads. Their percentiles say nothing about the budget, and the high ones are expected.

The ten sets sit higher than the budget predicts. Two of them are above its 95th percentile (ss_85c in the first record, ff_85c in the second) where one in two is expected, seven of ten are above the 66th, and their mean percentile is 65 against 50. By chance, two or more of ten above the 95th percentile happen 9% of the time, so this is not proof on its own, but the budget must be read as optimistic, not as a bound.

The likeliest underestimated term is the replica. Its 0.38% at ff_85c comes from 20 samples, with a 95% interval of 0.29 to 0.56%, while the first record gave 0.69 to 0.79% for the same full-size cell and each PA cell's own part is 0.60% (0.51 to 0.73%). With 0.75% for the replica at every corner (the same command on the budget with that one figure changed), the ten sets fall at a mean percentile of 51 and none above the 95th, and the sets over 6% rise to 12.6% at ff_85c and 7.3% at ss_0c. The second candidate is the independence of the terms. The budget's spread of the high-range tail, mean of the four, is 1.38% at ff_85c, while the 20 samples gave 1.76% (1.34 to 2.57%), so the terms may add partly in phase. The third is a part of the low-range share that differs from cell to cell, which is not measured. Before the budget is used to argue a yield, these three should be checked on more samples. No circuit was changed for this section.

meas/trim_terms.py also gives the 95% interval of every sigma it prints, from the chi-square distribution with N - 1 degrees of freedom for a term over N samples and 3N for each cell's own part.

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

Enable switches the replica's ibias and the comparator's bias. The replica's cascode divider is inside the drawn cell and stays on. The vcc power of the deck's blocks (bias, replica, comparator and the four PA cells, no drivers) at tt after the search, without mismatch, at commit 3846259 (the run without mismatch of the second record above) is 368.2 mW with enable high and 298.7 mW with it low, so enable saves 69.5 mW. With the half-size replica, at commit d5f09db, the same figures were 330.8 and 294.6 mW, and 336.8 and 299.9 mW at 0 C, 336.6 and 299.8 mW at 85 C (`--at temp=0` and `--at temp=85`). The full replica adds 2.5 mW after the search, its divider, and 33 mW during it.

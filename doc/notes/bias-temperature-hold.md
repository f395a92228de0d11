# A code found at one temperature left the tails 9 to 12% off at the other

The trim runs once at power-up, and the die may then sit anywhere in 0 to 85 C. The hold bench (benches/trim_hold.sp) searches in DC at one end of that range with the whole amplifier and holds the code at the other. On the circuit of b25a19e (`signoff sim signoff/eband_pa.toml hold` at 426c256, which adds only the bench) it gave:

| corner | searched at | code | held at | high range | low range | DC power |
|---|---|---|---|---|---|---|
| tt | 0 C | 5 | 85 C | -10.08% | | 378.2 mW |
| tt | 85 C | 8 | 0 C | +10.82% | +10.04% | 461.8 mW |
| ss_0c | 0 C | 9 | 85 C | -9.31% | -8.83% | |
| ff_0c | 0 C | 2 | 85 C | -10.95% | -9.80% | |
| ff_85c | 85 C | 5 | 0 C | +12.29% | +11.86% | |

The low range of the first run and the ss_85c run were not finished. The search itself was right at each temperature: the code moved by 3 LSB over 0 to 85 C at every process corner.

## Cause

At a fixed code the bias current fell about 0.1%/K. The VBE/rppd core falls 0.2%/K (27.5 to 22.9 uA at tt from 0 to 85 C). Each DAC unit carried 0.3 V of degeneration, the reference's 0.235 V that follows the core and the 72 mV of Vt ln 16 between the reference and the unit, which is PTAT. A quarter PTAT offset only half of the core's fall, so the PA bias line fell 8.1% (1.666 to 1.530 mA at code 6, tt). The PA mirror lost another 1.6%, because the 107 mV between pair and mirror grows with temperature.

## Fix

The reference's emitter resistor is a quarter as long (62 mV at 105 uA at tt, and 0.139 V across a unit at 6.8 uA, in an operating point of a scratch deck at d18441a that was not committed), so the unit's degeneration is 0.14 V and half of it PTAT, and the units' rppd were cut to 40 um to keep code 6 at tt. The half-unit leg went to 2.28 units of resistance for the smaller degeneration, and the coded legs' switches are twice as wide (under 3 mV). The DAC output now rises slightly with temperature and covers the PA mirror's fall as well.

The share was chosen from the tail of one PA cell at code 6 against temperature (a scratch deck of operating points at 0, 27 and 85 C, not committed, through `signoff sim` on copies of the tree at b25a19e with only trim_dac changed):

| reference resistor, unit resistor | tt high | ss high | ff high | tt low |
|---|---|---|---|---|
| 17.4 um, 91.2 um (before) | 26.85, 26.15, 24.27 mA | 23.70, 23.02, 21.29 | 30.33, 29.49, 27.27 | 13.36, 13.05, 12.19 |
| 6.8 um, 48.7 um | 26.63, 26.56, 25.96 | 23.44, 23.30, 22.64 | 30.18, 30.09, 29.39 | 13.26, 13.25, 13.01 |
| 4.35 um, 38.9 um | 26.50, 26.75, 26.76 | 23.29, 23.43, 23.28 | 30.08, 30.36, 30.39 | 13.20, 13.34, 13.39 |
| 2.6 um, 31.8 um | 26.45, 27.01, 27.64 | 23.21, 23.61, 23.98 | 30.06, 30.72, 31.47 | 13.17, 13.46, 13.82 |

The ss and ff columns are the ss_0c and ff_0c process and supply, each at 0, 27 and 85 C. The third line moves the tails at most 1.0% in the high range and 1.5% in the low range over 0 to 85 C, and the fourth overshoots. The shipped circuit is the third line with the unit resistors 3% longer (40 um), because the third line put the tt tail 2.9% high at code 6.

The hold bench with the new DAC (`signoff sim signoff/eband_pa.toml hold`, each corner at its own temperature and tt at 0 and 85 C, on a copy of the tree with only cells/trim_dac.sp changed as committed) gave, with every cell alike since the runs have no mismatch:

| corner | searched at | code | held at | high range | low range | DC power |
|---|---|---|---|---|---|---|
| tt | 0 C | 6 | 85 C | +0.77% | +0.92% | 422.0 mW |
| tt | 85 C | 6 | 0 C | -0.40% | -0.73% | 416.8 mW |
| ss_0c | 0 C | 10 | 85 C | +0.14% | +0.46% | |
| ss_85c | 85 C | 10 | 0 C | +0.27% | -0.21% | |
| ff_0c | 0 C | 3 | 85 C | +1.59% | +2.15% | |
| ff_85c | 85 C | 3 | 0 C | +0.28% | +0.43% | |

The search now ends at the same code at both ends of 0 to 85 C at every process corner. At that fixed code the tails move from 0 to 85 C by -0.15 (high) and +0.66 points (low) at ss and by +1.29 and +1.72 points at ff (the runs without mismatch of make trim-mismatch at d956c2b), and by +1.08 and +1.66 points at tt (the system bench's runs at 0 and 85 C in the CI run of 52dcb68). The DC trim deck without mismatch (`signoff sim corners/trim_mismatch.toml trimdc --samples 0`, the same copy) ends at codes 6, 10, 10, 3 and 3 at tt, ss_0c, ss_85c, ff_0c and ff_85c, against 6, 9, 12, 2 and 5 before.

The DAC's own mismatch is common to every cell and the replica, so the trim removes it. The smaller degeneration makes one unit's current spread about twice as much, which only moves the size of single code steps by a few percent of an LSB.

# Driver and PA branch

Each branch is a differential cascode driver followed by a differential cascode PA cell, both built from npn13G2 Nx=1 unit devices. The driver runs 4 common-emitter devices a side on a 12 mA tail and the PA cell 8 a side on 26 mA, about 1.5 to 1.6 mA per device. The tail rsil sits in the common emitter node, which is a virtual ground for the differential signal, and each device keeps only a 3 ohm rsil ballast in the RF path. The cascode bases of both sides share one node, so the differential mode never sees its impedance.

## Matching

Every port between blocks is 100 ohm differential. The coils are lumped models with a Q of 12 at 83.5 GHz and 2 fF of winding capacitance.

| block | input | output |
|---|---|---|
| drv_match | 79 pH shunt coil to gnd a side, 31 pH series coil, 0.94 pF DC block | 106 pH collector feed from vcc, 37 fF series cap to the port |
| pa_match | 48 pH shunt coil to gnd a side, 0.94 pF DC block | 131 pH collector feed from vcc, 4 kohm across the collectors, 0.94 pF DC block |

The driver's collectors see 200 ohm differential and the 37 fF caps step that down to the 100 ohm port. The PA collectors see the 100 ohm load directly, with the feed coil tuning out their capacitance and the 4 kohm resistor adding damping. The input shunt coils are grounded, so the splitter's floating output loops take their DC level from the driver match, and the base bias comes through rppd from each core's mirror. Both outputs are DC-blocked, so the combiner's centre taps at vcc and the PA collectors at vcc carry no current between them.

## Bias

The tail is 16 times ibias in both cores. In the PA cell the mirror is one unit device at the density of the pair, so the ratio holds when the low range halves ibias (16.0 in the high range and 16.3 in the low range at tt). The ibias pin of the PA cell sits between 0.94 and 1.22 V over the corners and both ranges. The driver uses eight mirror devices at 1/16 of the pair's density, since its current never halves. The PA cascode base sits at 0.88 of vcc and the driver's at 0.79.

With ibias held at its target, the PA tail at the corners is:

| corner | high range (mA) | low range (mA) | driver (mA) |
|---|---|---|---|
| tt | 26.1 | 13.3 | 12.0 |
| ss_0c | 25.4 | 13.0 | 11.9 |
| ss_85c | 24.3 | 12.5 | 11.8 |
| ff_0c | 26.9 | 13.6 | 11.9 |
| ff_85c | 26.5 | 13.5 | 12.0 |

DC current per branch from vcc is 28.7 mA for the PA cell (tail, mirror input and 1 mA divider) and 13.3 mA for the driver (0.5 mA divider).

## Compression bench

The branch bench drives the branch from two 50 ohm halves and loads it with zload (100 ohm) split about a centre at vcc. The available power steps from -32 to +1 dBm in 1 dB steps of 25 cycles at 83.5 GHz. meas/compression.py takes the fundamental from a DFT over the last 10 cycles of each step and refers the gain to the first step. The peak junction voltages are the largest collector-emitter and collector-base voltages of any device, at its terminals, during the first step whose gain has dropped by 1 dB. A run takes about 90 s of CPU.

| corner | op1db (dBm) | gain (dB) | p3db (dBm) | psat (dBm) | vce peak (V) | vcb peak (V) | cascode base (V) |
|---|---|---|---|---|---|---|---|
| tt | 7.7 | 29.1 | 9.9 | 12.2 | 1.59 | 0.80 | 2.19 |
| ss_0c | 7.2 | 25.1 | 9.4 | 10.9 | 1.62 | 0.78 | 2.07 |
| ss_85c | 5.9 | 20.9 | 8.5 | 9.9 | 1.54 | 0.71 | 2.05 |
| ff_0c | 8.4 | 34.4 | 10.5 | 13.2 | 1.64 | 0.83 | 2.31 |
| ff_85c | 7.7 | 31.4 | 10.0 | 13.1 | 1.55 | 0.82 | 2.31 |
| tt, low range | 1.8 | 26.4 | 4.7 | 11.6 | 1.48 | 0.60 | 2.20 |

All figures are from the schematic. At tt the PA cell limits, because at the branch's 1-dB step the driver has compressed by only 0.2 dB and reaches its own 1-dB point about 7 dB later. The peak collector-emitter voltage belongs to the PA cascode devices.

## Stability

A four-port S-parameter run of the branch from 0.5 to 200 GHz, converted to differential and common mode, gave a differential mu of at least 1.09 and a common-mode mu of at least 1.17 above 5 GHz at every corner and in both ranges. Below 5 GHz mu approaches 1.01 because the branch is nearly lossless at low frequency and its S21 vanishes, so mu reduces to 1/|S22|. The whole amplifier will show the same unless the combiner's output has some loss there.

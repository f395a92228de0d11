# Driver and PA branch

Each branch is a differential cascode driver followed by a differential cascode PA cell, both built from npn13G2 Nx=1 unit devices. The driver runs 4 common-emitter devices a side on a 12 mA tail and the PA cell 8 a side on 26 mA, about 1.5 to 1.6 mA per device. The tail rsil sits in the common emitter node, which is a virtual ground for the differential signal, and each device keeps only a 3 ohm rsil ballast in the RF path. The cascode bases of both sides share one node, so the differential mode never sees its impedance.

## Matching

Every port between blocks is 100 ohm differential. The coils are lumped models with a Q of 12 at 83.5 GHz and 2 fF of winding capacitance.

| block | input | output |
|---|---|---|
| drv_match | 79 pH shunt coil to gnd a side, 31 pH series coil, 0.94 pF DC block | 106 pH collector feed from vcc, 37 fF series cap to the port |
| pa_match | 48 pH shunt coil to gnd a side, 0.94 pF DC block | 70 pH collector feed from vcc, 4 kohm across the collectors, 60 pH series coil, 0.94 pF DC block |

The driver's collectors see 200 ohm differential and the 37 fF caps step that down to the 100 ohm port. The PA match is tuned for the drawn cell, whose output lanes carry 30 to 36 fF each. The series coils and the collector capacitance form a low-pass L section that raises the port impedance at the collectors, and the feed coil tunes out what the section leaves. The rise is largest where the slow corners need it, because the 85 ohm port of the wcs corners is stepped up further than the 137 ohm port of bcs. The 4 kohm resistor adds damping. The input shunt coils are grounded, so the splitter's floating output loops take their DC level from the driver match, and the base bias comes through rppd from each core's mirror. Both outputs are DC-blocked, so the combiner's centre taps at vcc and the PA collectors at vcc carry no current between them.

## Bias

The tail is 16 times ibias in both cores, in the PA cell at the high-range ibias. In the PA cell the mirror is eight unit devices at 1/8 of the pair's density, each with its own 1.83 kohm rsil emitter resistor. Those resistors take up the fixed VBE difference of about 107 mV between the mirror and the pair (Vt ln 8 and the pair's high injection) on top of the 0.25 V tail drop. A single mirror device at the pair's density, as in the first circuit, sat near its knee, where an area draw moves VBE more than twice as much, and eight units also average eight draws (see the architecture description, section "Bias and trim"). The 107 mV does not halve with the current, so halving ibias would leave the low-range tail short. The bias block therefore gives the low range 10 of the 18 PMOS units of the high range, which is exact at tt only (see the bias description). The driver uses eight mirror devices at 1/16 of the pair's density, since its current never changes with range. The PA cascode base sits at 0.88 of vcc and the driver's at 0.79.

With ibias held at its target, the driver tail at the corners is:

| corner | driver (mA) |
|---|---|
| tt | 12.0 |
| ss_0c | 11.9 |
| ss_85c | 11.8 |
| ff_0c | 11.9 |
| ff_85c | 12.0 |

The PA tail at nominal ibias is the row of the drawn cell's own configuration (see the PA cell layout description), and the trimmed PA tails in both ranges are in the results of the bias description.

DC current per branch from vcc is 28.7 mA for the PA cell (tail, mirror input and 1 mA divider) and 13.3 mA for the driver (0.5 mA divider).

## Compression bench

The branch bench drives the branch from two 50 ohm halves and loads it with the combiner itself. The combiner's inputs 2 to 4 are driven by controlled sources that copy the branch output, so input 1, which the PA feeds, shows the port impedance of the corner with all four inputs in phase, at the tone and at its harmonics. The PA's DC feed runs through that winding as in the whole amplifier. The available power steps from -32 to +1 dBm in 1 dB steps of 25 cycles at 83.5 GHz. meas/compression.py takes the complex fundamentals of the differential output voltage and current from a DFT over the last 10 cycles of each step, and the delivered power as half the real part of their product. The gain is referred to the first step. The peak junction voltages are the largest collector-emitter and collector-base voltages of any device, at its terminals, during the first step whose gain has dropped by 1 dB. The deck runs on KLU, and a run took 122 to 159 s in the CI run of 0513662.

The figures below are from the CI run of 0513662, high range, with the extracted PA cell, read from each corner's post.log.

| corner | op1db (dBm) | gain (dB) | p3db (dBm) | psat (dBm) | vce peak (V) | vcb peak (V) | cascode base (V) |
|---|---|---|---|---|---|---|---|
| tt | 7.8 | 29.7 | 10.1 | 12.0 | 1.70 | 0.93 | 2.19 |
| ss_0c | 7.2 | 25.3 | 9.5 | 10.9 | 1.66 | 0.85 | 2.07 |
| ss_85c | 6.0 | 20.9 | 8.6 | 9.9 | 1.63 | 0.84 | 2.05 |
| ff_0c | 8.8 | 36.2 | 10.5 | 12.6 | 1.82 | 1.02 | 2.31 |
| ff_85c | 8.0 | 32.9 | 10.0 | 12.7 | 1.74 | 0.99 | 2.31 |

The PA cell is extracted and every other block is from the schematic. In an earlier run at tt into a plain 100 ohm load, the PA cell limited: at the branch's 1-dB step the driver had compressed by only 0.2 dB, and it reached its own 1-dB point about 7 dB later. The peak collector-emitter voltage belongs to the PA cascode devices.

## Stability

A four-port S-parameter run of the branch from 0.5 to 200 GHz, converted to differential and common mode, gave a differential mu of at least 1.09 and a common-mode mu of at least 1.17 above 5 GHz at every corner and in both ranges. Below 5 GHz mu approaches 1.01 because the branch is nearly lossless at low frequency and its S21 vanishes, so mu reduces to 1/|S22|. The whole amplifier will show the same unless the combiner's output has some loss there.

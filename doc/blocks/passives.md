# Splitter and combiner

The combiner takes the four 100 ohm differential PA outputs into a 50 ohm single-ended port through three single-loop transformers. T4 combines inputs 1 and 2, T5 inputs 3 and 4, and T6 combines T4 and T5 and acts as the output balun. The splitter is the same network run the other way (T1 is the input balun, T2 and T3 feed the four drivers). The E-band SiGe reference ("A differential 4-way power-combining amplifier at E-band in SiGe", sections 2 and 3) describes the single-loop geometry and the compensated four-way arrangement.

## Coil and route models

Every coil is an inductor with a series resistor for a Q of 12 at 83.5 GHz. Each winding is a stacked TopMetal2 loop over a TopMetal1 half loop, coupled at 0.79. Windings that need a centre tap are split into two halves with no mutual between them, each coupled at 0.559, which gives 0.79 for the whole winding. Each half transformer carries 12 fF between its windings (half at each end), 2 fF to ground at each end of the top winding and 4 fF at each end of the bottom one. Routes are TopMetal2 lines modelled as 0.5 pH and 0.075 fF per um with a Q of 12.

| element | combiner | splitter | value |
|---|---|---|---|
| branch winding | xt4a, xt4b, xt5a, xt5b | xt2a, xt2b, xt3a, xt3b | 120 pH over a 44 pH half loop |
| balun winding | xt6a, xt6b | xt1a, xt1b | 90 pH over a 100 pH half loop |
| branch resonator | xc1 to xc4 | xc1 to xc4 | 21 fF across the winding |
| loop resonator | xc4s, xc5s | xc2p, xc3p | 28 fF across each T4, T5 (T2, T3) loop |
| balun winding resonator | xc6a, xc6b | xc1a, xc1b | 30 fF |
| port resonator | xc6s | xcin | 31 fF to gnd |
| branch route | xr1p to xr4n | xr1p to xr4n | 80 um, 40 pH, L-C section |
| interstage route | xq4p to xq5n | xq2p to xq3n | 90 um, 45 pH, C-L-C section |

The T4/T5 loops are grounded at their centres and the balun windings at their centre taps, so the interstage has a DC reference and its common mode a low impedance. The balun loop carries its port and its grounded end on opposite sides, so both of its halves are in parallel.

## DC

The combiner's input windings take vcc at their centre taps, with a 1.36 pF cap_cmim to gnd at each, so the PA collectors sit at vcc and the common mode sees a low impedance. No DC current flows in the combiner, and out is at 0 V through the balun loop. The splitter's output windings have no tap and float at DC, so each driver sets its own base bias. The splitter's input is held at 0 V by T1's loop, so rfin must not carry a DC bias.

## Results

The combiner bench drives the four inputs in phase from 100 ohm differential sources into 50 ohm and prints the worst loss across 81 to 86 GHz and input 1's impedance at 83.5 GHz. The splitter was run only in scratch, from a 50 ohm source into a 100 ohm differential load at each output. Loss is counted beyond the ideal 6 dB split, and balance is each output against output 1 across the band. All figures are from the schematic.

| corner | combiner loss (dB) | input 1 at 83.5 GHz (ohm) | splitter loss (dB) | splitter S11 (dB) | splitter balance |
|---|---|---|---|---|---|
| tt | 2.36 | 103 - 7j | 2.39 | -21.3 | 0.72 dB, 1.9 deg |
| ss_0c | 2.59 | 85 - 0.2j | 2.61 | -16.0 | 0.66 dB, 2.4 deg |
| ss_85c | 2.59 | 85 - 0.2j | 2.61 | -16.0 | 0.66 dB, 2.4 deg |
| ff_0c | 2.51 | 137 - 8j | 2.55 | -14.8 | 0.78 dB, 1.3 deg |
| ff_85c | 2.51 | 137 - 8j | 2.54 | -14.8 | 0.78 dB, 1.3 deg |

Inputs 2 and 4 sit about 10 ohm below inputs 1 and 3 (94 - 10j ohm at tt), and outputs 3 and 4 of the splitter match outputs 1 and 2. The port impedance follows the cap_cmim corner because every resonator moves with it. Note that the PA sees about 85 ohm at the slow corners and 137 ohm at the fast ones. The coil resistance has no temperature coefficient in these models, so the Q stays at 12 at 0 and 85 C.

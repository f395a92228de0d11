# Kick deck's operating point on KLU moves with any change of the netlist

The comparator of the first cut, with its tail held at vcc and both first-stage outputs held at vcc through small PMOS on en while enable is low (R34), and with the faster sizes of cd003a0 (tail 0.33 mA, second stage half as wide), lost the kick deck's operating point at ss_0c and ss_85c in the low range: plain Newton, dynamic gmin, true gmin and source stepping failed, then the transient operating point stopped with "timestep too small" on a singular matrix at an internal node of an extracted PA resistor (`signoff sim signoff/eband_pa.toml kick --corner C --samples 0`, one run folder a corner, with that cell in place of the committed one). The same circuit passed the comparator bench of cd003a0 at tt (decision 56 to 66 ns, trip -0.07 to +0.01 mV) and the S-parameter deck at all ten runs, with the codes of the CI run of 3ff54fa (6, 9, 12, 2 and 5 at tt, ss_0c, ss_85c, ff_0c and ff_85c).

Scratch copies of the kick deck, cut after its first `op` but keeping every line that signoff writes, reproduced the two losses, and gave on KLU:

| comparator | as the deck is | rshunt = 1e10 | noopiter | optran 0 0 0 10n 20u 0 |
|---|---|---|---|---|
| first cut (main) | 10 of 10 | 8 of 10 | not run | 10 of 10 |
| cd003a0 sizes, nodes not held | 8 of 10 (the CI run of 16fe5db lost tt and ss_0c) | 8 of 10 | 8 of 10 | not run |
| cd003a0 sizes, nodes held | 8 of 10 | 10 of 10 | 8 of 10 | 10 of 10 |

A copy of the same deck that lacked only the parameter lines that signoff appends after `.endc` (the corner's vdd, vdig and hirange again, at the same values, and the spare parameters) reached the operating point where the full deck did not. So on KLU whether the operating point is found depends on more than the circuit, and any change of a cell moves it. On the default solver (Sparse 1.3) the full deck with the held comparator reached the operating point at ss_0c and ss_85c and gave the kick figures of the CI run of 3ff54fa at ss_85c to every printed digit (kick_cm 0.03761, kick_bias 0.04684), but the run took 18 minutes on a loaded machine against 1 minute 50 s on KLU. The transient operating point alone (optran 0 0 0) found every point with both comparators tried, but took 100 to 110 s of CPU an operating point against 8 to 13 s for Newton, and its solution is not the DC one: floating extracted nets that the layout ties to ground through 1e15 ohm sit at up to 0.70 V instead of 0, and the idle replica's ibias at tt sits at 0.452 V instead of 0.367 V.

The DAC change that makes half of each unit's degeneration PTAT (see the note on the code held across temperature) lost two runs of ten again on KLU, ss_0c and ss_85c in the high range, with the same singular-matrix warnings. Settings tried on that circuit, each at the runs named (`signoff sim signoff/eband_pa.toml kick --samples 0` on copies of the tree with only the deck changed):

| setting | new DAC | DAC as before |
|---|---|---|
| as the deck was (KLU) | 8 of 10 | 10 of 10 (CI) |
| nodesets on the five range level shifters and the enable shifter | 9 of 10 (tt low range lost) | not run |
| itl1 = 400 | 9 of 10 (ss_85c high range lost) | not run |
| rshunt = 1e12 | 10 of 10 | 9 of 10 (ss_85c high range lost) |
| optran 1 1 1 10n 20u 0 as the last fallback | 2 of 4 at ss_0c and ss_85c (both high-range runs lost, the transient op failed) | not run |
| default solver | 10 of 10 | not run |

The deck now runs on the default solver. Where KLU also found the operating point the figures agree to every printed digit (kick_cm 0.03754, kick_bias 0.04302 at ss_85c in the low range). A run at ss_85c took 375 s of CPU with the other corner beside it, against about 130 s on KLU, so the ten runs add about 40 CPU-minutes to CI.

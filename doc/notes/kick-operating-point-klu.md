# Kick deck's operating point on KLU moves with any change of the netlist

The comparator of the first cut, with its tail held at vcc and both first-stage outputs held at vcc through small PMOS on en while enable is low (R34), and with the faster sizes of cd003a0 (tail 0.33 mA, second stage half as wide), lost the kick deck's operating point at ss_0c and ss_85c in the low range: plain Newton, dynamic gmin, true gmin and source stepping failed, then the transient operating point stopped with "timestep too small" on a singular matrix at an internal node of an extracted PA resistor (`signoff sim signoff/eband_pa.toml kick --corner C --samples 0`, one run folder a corner, with that cell in place of the committed one). The same circuit passed the comparator bench of cd003a0 at tt (decision 56 to 66 ns, trip -0.07 to +0.01 mV) and the S-parameter deck at all ten runs, with the codes of the CI run of 3ff54fa (6, 9, 12, 2 and 5 at tt, ss_0c, ss_85c, ff_0c and ff_85c).

Scratch copies of the kick deck, cut after its first `op` but keeping every line that signoff writes, reproduced the two losses, and gave on KLU:

| comparator | as the deck is | rshunt = 1e10 | noopiter | optran 0 0 0 10n 20u 0 |
|---|---|---|---|---|
| first cut (main) | 10 of 10 | 8 of 10 | not run | 10 of 10 |
| cd003a0 sizes, nodes not held | 8 of 10 (the CI run of 16fe5db lost tt and ss_0c) | 8 of 10 | 8 of 10 | not run |
| cd003a0 sizes, nodes held | 8 of 10 | 10 of 10 | 8 of 10 | 10 of 10 |

A copy of the same deck that lacked only the parameter lines that signoff appends after `.endc` (the corner's vdd, vdig and hirange again, at the same values, and the spare parameters) reached the operating point where the full deck did not. So on KLU whether the operating point is found depends on more than the circuit, and any change of a cell moves it. On the default solver (Sparse 1.3) the full deck with the held comparator reached the operating point at ss_0c and ss_85c and gave the kick figures of the CI run of 3ff54fa at ss_85c to every printed digit (kick_cm 0.03761, kick_bias 0.04684), but the run took 18 minutes on a loaded machine against 1 minute 50 s on KLU. The transient operating point alone (optran 0 0 0) found every point with both comparators tried, but took 100 to 110 s of CPU an operating point against 8 to 13 s for Newton, and its solution is not the DC one: floating extracted nets that the layout ties to ground through 1e15 ohm sit at up to 0.70 V instead of 0, and the idle replica's ibias at tt sits at 0.452 V instead of 0.367 V.

None of these settings went into the deck. Until the kick deck finds its operating point independently of such changes, a change of any cell that the kick deck holds is run there at all ten runs before CI. The slow ramp at ff_85c was mended in the controller instead (cmp sampled three clocks after each trial bit, doc/blocks/logic.md), which leaves the analog netlist as it is.

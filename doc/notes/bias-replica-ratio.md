# Replica mirror ratio came out at 9.8

The first replica gave its mirror devices the same 0.2 V of degeneration as the tail node. In the scratch run of the replica alone at tt, with 812.5 uA into ibias, the tail carried 8.0 mA, a ratio of 9.8 instead of 16. The mirror devices run at an eighth of the current density of the pair devices, so their VBE is about 54 mV lower, and with equal drops that difference comes straight off the tail node.

We raised the mirror degeneration to about 0.3 V (rsil, 110 um long) and set the tail rsil for a ratio of 16.0 at tt, with the tail node at 0.19 V. The ratio now grows with current (about 7.7 per PA unit at code 0 against 8.3 at code 15), which the trim does not see because it only compares near the target. A PA cell built the same way has the same slope, which matters in its low range.

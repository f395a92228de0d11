# PA mirror density and the low range

The PA tail must be 16 times ibias in both ranges, and the low range is made only by halving ibias. The first pa_core mirror was 32 unit devices sharing 1.625 mA, so each ran at 1/32 of the density of the pair. The scratch operating point of pa_core at tt gave 24.0 mA in the high range and 9.9 mA in the low range, 18% below half. The two sides differ by a fixed Vt ln 32 (90 mV), which does not scale with the current, so the degeneration can cancel it at one current only.

The mirror is now a single unit device at the pair's density, with 167 ohm of rsil, which gives 26.0 mA and 13.3 mA at tt. The cost is mismatch. With one mirror instance against sixteen, the tail moves by 2.9% at 3 sigma in the high range and 5.3% in the low range, above the 1.5% that the mismatch budget allows each cell's mirror. Meeting both would need either more mirror current at the same density or more tail drop than the headroom at ss_0c leaves.

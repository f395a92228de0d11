# Comparator too slow for a code near the threshold at low vcc, and a faster one taken back

`make slow-ramp` at c29a575 ended at code 4 at ff_85c, where the system bench finds code 5. Its search ran at 2.245 V at the die, where the DC trim deck puts code 5 only 0.37% (1.7 mV of sense) under the comparator's threshold. A scratch copy of the system bench's run deck of the CI run of 2efcd5b, at ff_85c with vdd at 2.265 V (2.245 V at the die), showed the cause: cmp fell 199.9 ns after the step to code 5, and the clock edge that samples it came 197.8 ns after the step, so the search read the replica as above the threshold.

The first stage ran 61 uA a side (operating point of the cell alone at tt and 2.5 V) into o1b, which carries the gate of a 40 um second-stage PMOS. After a decision on 13 to 22 mV of sense, o1b sits several hundred mV from the second stage's threshold, and 1 mV of input pulls it back with a fraction of a microampere. A 1 mV decision after a large opposite input took 157 to 278 ns at 2.24 V and 130 to 197 ns at 2.625 V over the five corners (the comparator bench of cd003a0 with this cell in place).

The faster version (commit cd003a0) ran its tail at 0.33 mA at tt and 2.5 V (eight units of a 42 uA reference instead of two of 61 uA, 0.12 mA), with the second-stage PMOS half as wide and its sink at a quarter of the tail. The comparator bench of that commit (benches/comparator.sp) decided 1 mV in 51 to 77 ns at 2.24 and 2.625 V at every corner, and its trip sat within -0.24 to +0.05 mV of balance. That comparator drew about 0.46 mA at tt while enable is high, against 0.25 mA before, inside its 0.5 mA budget (operating points of the cell alone at 2.5 V, with the sense units carrying the target current).

Other versions were run and dropped, on the comparator bench of cd003a0 with each version's cell in place unless a scratch bench is named. Three times the tail and the second stage's sink, with the second-stage PMOS as it was, decided within 124 ns with the trip at -0.41 mV at worst, but drew about 0.6 mA at tt and 2.5 V (scratch step bench). Four times decided within 101 ns with the trip at -0.92 mV at ff_85c on 2.625 V. Six times (a scratch bench at 2.25 and 2.5 V) raised the load's source-gate voltage past the 0.45 V sense drop plus a threshold at ff_85c, so the pair's drains fell under saturation and the trip moved to +1.0 mV. The half-width second stage on twelve units of the reference instead of eight decided within 63 ns with the trip at -0.73 mV at ff_85c on 2.625 V. A 20 kohm rppd across the load (scratch bench) limited the swing and decided in 5 to 80 ns, but the first stage's gain fell to a few and the trip moved to -0.5 to -2.2 mV.

At cd003a0 the rows cmp_decide (at most 130 ns) and cmp_trip (within 0.5 mV) held the bench's figures, from `signoff sim signoff/eband_pa.toml comparator --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0`, run on that commit and, for the first cut, with its cells/comparator.sp in place of the new one. On the same circuit make slow-ramp ended at ff_85c at code 5 (ready at 2.241 V at the die, trim_done at 0.8637 ms, cell 1 tail +0.95%) and at tt, ss_0c and ss_85c at 6, 9 and 12 as before, make power-up gave the same events, and the DC trim deck at 2.0 and 2.375 V gave codes 6, 9, 12, 2 and 5 at the five corners with the tails' move over the supply as before (commits cd003a0, d263cde and 2a10974).

## Taken back

The CI run of 16fe5db on a clean clone failed with this comparator. The kick deck lost its operating point at tt and ss_0c in the low range (transient operating point failed, timestep too small), and the S-parameter deck's second search point at ss_85c in the low range had not finished after 30 minutes (dynamic gmin, true gmin and source stepping failed). Before that run the kick deck had been run only at ss_85c and ff_85c, on an earlier step of the change (three times the tail, the second stage as wide as the load), and the S-parameter deck not at all. Both decks solve the whole amplifier with the comparator idle or in its search, and their operating points already lean on plain Newton to get past the ready detector's folded solution (the note on the S-parameter operating point). Which of the comparator's changes moved those solutions was not separated. A comparator sized for its offset lost the kick deck's operating point in the same way before (R34), with its first-stage nodes floating while enable is low. The comparator of the first cut is therefore back, and with it the slow ramp's miss at ff_85c. The change returns once the comparator's nodes are held at defined levels while enable is low and the ready detector's operating point no longer folds, with the kick and S-parameter decks run at every corner before CI.

## Sampled a clock later instead

The comparator was then held at defined levels while enable is low (its tail and both first-stage outputs at vcc through small PMOS on en, o2 at gnd), with the sizes of cd003a0. The S-parameter deck reached every operating point with it, with the codes of the CI run of 3ff54fa, but the kick deck lost its operating point on KLU at ss_0c and ss_85c in the low range, and every other change of that netlist tried lost two of its ten runs too (doc/notes/kick-operating-point-klu.md). So the comparator stayed as it was, and the controller now gives it more time: it samples cmp three clocks (300 ns) after each trial bit instead of two, on one sampling stage that the code register reads a clock later, still at four clocks a bit (doc/blocks/logic.md). The comparator bench of cd003a0, run on the committed comparator in a copy of the tree, decided 1 mV in 157 to 278 ns at 2.24 V and 130 to 197 ns at 2.625 V over the five corners, so the sample at 300 ns covers the 199.9 ns of the failing step at ff_85c, but not in every case the replica's own settling as well at ss_85c near the lowest rising trip.

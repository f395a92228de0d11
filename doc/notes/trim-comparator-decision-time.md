# Comparator too slow for a code near the threshold at low vcc

`make slow-ramp` at c29a575 ended at code 4 at ff_85c, where the system bench finds code 5. Its search ran at 2.245 V at the die, where the DC trim deck puts code 5 only 0.37% (1.7 mV of sense) under the comparator's threshold. A scratch copy of the system bench at ff_85c with vdd at 2.265 V (2.245 V at the die) showed the cause: cmp fell 199.9 ns after the step to code 5, and the clock edge that samples it came 197.8 ns after the step, so the search read the replica as above the threshold.

The first stage ran 61 uA a side into o1b, which carries the gate of a 40 um second-stage PMOS. After a decision on 13 to 22 mV of sense, o1b sits several hundred mV from the second stage's threshold, and 1 mV of input pulls it back with a fraction of a microampere. A 1 mV decision after a large opposite input took 130 to 278 ns at 2.24 V over the five corners, and 150 to 200 ns at tt and ff_85c.

The tail now runs at 0.33 mA at tt and 2.5 V (eight units of a 42 uA reference instead of two of 61 uA, 0.12 mA), and the second-stage PMOS is half as wide, with its sink at a quarter of the tail. With those, the comparator bench (benches/comparator.sp) decides 1 mV in 51 to 77 ns at 2.24 and 2.625 V at every corner, and its trip sits within -0.24 to +0.05 mV of balance. The comparator draws about 0.46 mA at tt while enable is high, against 0.25 mA before, inside its 0.5 mA budget (operating points of the cell alone at 2.5 V, with the sense units carrying the target current).

Other versions were run and dropped. Three times the tail and the second stage's sink, with the second-stage PMOS as it was, decided within 124 ns with the trip at -0.41 mV at worst, but drew about 0.6 mA. Four times decided within 101 ns with the trip at -0.92 mV at ff_85c on 2.625 V. Six times (a scratch bench at 2.25 and 2.5 V) raised the load's source-gate voltage past the 0.45 V sense drop plus a threshold at ff_85c, so the pair's drains fell under saturation and the trip moved to +1.0 mV. The half-width second stage on twelve units of the reference instead of eight decided within 63 ns with the trip at -0.73 mV at ff_85c on 2.625 V. A 20 kohm rppd across the load (scratch bench) limited the swing and decided in 5 to 80 ns, but the first stage's gain fell to a few and the trip moved to -0.5 to -2.2 mV.

The rows cmp_decide (at most 130 ns) and cmp_trip (within 0.5 mV) hold the bench's figures in CI. Runs: `signoff sim signoff/eband_pa.toml comparator --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0`, on the circuit of the commit that added this note and, for the first cut, with its cells/comparator.sp in place of the new one.

# Range settling after the bias was split into blocks

The bias was one subcircuit with a single level shifter and one pair of gate switches for all four PA outputs. Split into bias_core, trim_dac, ptat, bias_out, drv_out, rep_out and target, each bias_out carries its own level shifter and gate switches, and its share of the parked gate line's wire load (40 fF of the former 150 fF, 25 fF of 100 fF for the PTAT line).

The DC trim deck without mismatch gave the same codes at all five corners and the same tails to 0.0001 points (commit 7af713c against the split, runs of `signoff sim corners/trim_mismatch.toml trimdc --corner C --samples 0`). `make sim BENCH=system CORNER=tt` gave the same code (6), the same tails (26.05 mA high, 13.01 mA low), DC power 417.23 mW against 417.20 mW and gain 24.759 dB against 24.758 dB. The one figure that moved is the return to the high range, range_settle_ns, from 147.8 ns to 118.2 ns. Four small switches each charge a quarter of the gate line instead of one switch charging all of it, so the line reaches the DAC level sooner. No circuit was changed for it.

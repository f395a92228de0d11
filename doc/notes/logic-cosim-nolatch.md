# Range latch missing from the cosim build

`make cosim` stopped once trim_sar had its range latch, with Verilator's `%Warning-NOLATCH: No latches detected in always_latch block` on the line of `always_latch if (!enable) range_hold = range;`. The logic bench, which builds trim_sar under its own bench, built the same source without a warning. With cosim_top on top, Verilator merges range_hold into dout[0], and its latch detection does not recognise an assignment to one bit of a vector port as a latch. `verilator --lint-only -Wall rtl/cosim_top.v rtl/trim_sar.sv` repeats the warning, and the same command with `--top-module trim_sar` on trim_sar.sv alone is clean.

The latch now drives an internal signal, range_held, which is assigned to range_hold. Both lint commands are then clean, the cosim build goes through, and the logic bench gave the same 125 passing cases.

# PA cell tail bench: start-up at 85 C

The first benches/pa_core_tail.sp ramped ibias from zero. At ss_85c ngspice stopped with "Transient op failed, timestep too small" (`signoff sim signoff/pa_core.toml tail --corner ss_85c --schematic` on the uncommitted deck), because the self-heating npn13G2 models stall at zero current. The ramp now starts from 50 uA, and every corner converges.

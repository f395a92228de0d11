# Controller came up at code 0 under a held power-on reset

In a scratch cosimulation at tt (trim_logic alone, vdig ramped over 0.2 us, por_n low for the first 0.5 us and no clock before 2 us), the code read 0 at 0.5 and 1.4 us instead of 6. The controller's asynchronous reset is an `always_ff @(posedge clk or negedge por_n)` block. Verilator starts every signal at zero, so por_n is low from time zero without ever falling, and no negedge fires. The flops then keep Verilator's zeros until the first clock, which the system bench no longer runs before the search.

The cosim build now passes `--x-initial-edge` to Verilator (through `ngspice -- vlnggen`, because ngspice would otherwise take the option as its own). A signal that starts at its initial value then counts as an edge at time zero. The same scratch run gave code 6 at 0.5 and 1.4 us, before any clock edge.

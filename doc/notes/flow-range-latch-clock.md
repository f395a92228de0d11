# Range latch without a clock in the timing run

The first flow run with the range latch routed clean but the bench stopped on `constraints incomplete at slow`. check_setup listed range as an input without a delay, `range_hold$_DLATCH_N_/GATE_N` as an unclocked register/latch pin, and range_hold and the latch's D as unconstrained endpoints. The latch's gate is driven by the enable register, so no clock reaches it, and OpenSTA then times neither the latch's D nor its output.

range joined the asynchronous inputs (input delay 0, 10 ns bound, no hold check), and the SDC puts a generated clock on the latch's GATE_N with edges 1, 3 and 5 of clk. The timer traces its latency from clk through the enable register's clock-to-output arc, so the latch closes and opens on rising edges of clk, as enable does. The next run was clean at both corners, with 8.587 ns of setup slack on the path from the latch to range_hold at the slow corner. During the run the resizer warned that it could not trace the path to GATE_N while buffering the enable net (RSZ-2006), and the clock tree builder skipped the net of range_gate because the enable port's buffer already drives it (CTS-0105). Neither changed the figures.

# Trim logic

The trim controller (trim_sar, SystemVerilog) runs a 4-bit successive-approximation search on the comparator's cmp and drives the DAC code of the bias block. It runs on vdig, is reset asynchronously by por_n from its own power-on reset cell, and switches the replica and the comparator on through enable only while a search can run. In ngspice the controller runs through d_cosim as a Verilator build, between transistor-level sg13g2 buffers, in the trim_logic subcircuit.

## Controller

After reset the code is 6, done is low and enable is low. trim_start, ready and cmp each pass a two-stage synchroniser. Once the synchronised trim_start is high, enable rises, and once ready is high as well the controller holds code 6 for four clocks (HoldClocks), so that the replica and the comparator can settle after enable has switched them on. The search then sets the MSB and takes four clocks a bit. The first synchroniser stage samples cmp two clocks after the trial bit was set, and two clocks later the bit is cleared if cmp was high, on the same edge that sets the next trial bit. After the LSB, done rises, enable falls and the code holds. The clock may stop from then on.

The four clocks a bit are needed because of the synchroniser's latency. A schedule that read cmp_sync one clock after the settle would judge each bit on the code before it.

With ready already high, the clock edges after trim_start rises are:

| edge | event |
|---|---|
| 2 | trim_start through its synchroniser, enable rises, hold starts |
| 6 | end of hold, code 8 (trial bit 3) |
| 8 | cmp sampled for bit 3 |
| 10 | bit 3 decided, trial bit 2 set |
| 14, 18 | bits 2 and 1 decided, next trial bit set |
| 22 | bit 0 decided, done rises, enable falls |

A search therefore takes 22 clock periods (2.2 us at 10 MHz), and the bias, the replica and the comparator have two clock periods (200 ns) from each code change to the sample of cmp. That settling has not been measured on today's bias and replica.

If the synchronised trim_start or ready falls at any time, the controller returns to code 6 with done low, so a search cut short leaves the nominal code. enable follows trim_start alone. It stays high while trim_start is high and done is low, even while ready is low, and a fall of ready after the search therefore switches the replica and the comparator on again for the next search. trim_start may be tied to vdig. The controller then runs one search after every power-on reset, and again whenever ready falls and rises.

| port | direction | function |
|---|---|---|
| clk | in | trim clock, 10 MHz |
| por_n | in | asynchronous reset, low active |
| trim_start | in | high runs one search once ready is high |
| ready | in | bias core running and vcc above its threshold |
| cmp | in | high when the replica is above the threshold |
| code[3:0] | out | DAC code, 6 while idle |
| done | out | high once the search has finished, to the trim_done pin |
| enable | out | replica and comparator on |

| register | bits | reset value | function |
|---|---|---|---|
| start_sync | 2 | 0 | trim_start synchroniser |
| ready_sync | 2 | 0 | ready synchroniser |
| cmp_sync | 2 | 0 | cmp synchroniser |
| state | 2 | Hold | Hold, Search or Finished |
| count | 4 | 0 | clocks of the hold, then bit (count[3:2]) and clock in the bit (count[1:0]) |
| code | 4 | 6 | DAC code |
| done | 1 | 0 | search finished |

por_n sets every register to its reset value, and state, count, code and done also return to their reset values on any clock edge while the synchronised trim_start or ready is low.

## Power-on reset

The por cell holds por_n low until vdig has been above its trip level for a delay, and pulls it low again after any dip below that level. An npn13G2 has its base on a vdig divider of 0.8 and 2 Mohm (rhigh) and works against a 1 Mohm pull-up, so the trip is one VBE over the divider ratio, near 0.9 V. It follows the bipolar process and not the MOS corners (see the note on the por trip level). A long-channel inverter, whose input moves slowly near the trip, and a second inverter turn the detector into a logic level. Above the trip a long PMOS charges a 0.2 pF cmim with about 0.5 uA, which sets the delay. Below it an NMOS empties the cap in under a nanosecond, so every dip restarts the delay. Two more inverters, the first again long-channel, square the slow ramp up into por_n.

By the values of its divider and pull-up the cell draws about 1.5 uA at 1.2 V. No run has measured it yet.

## Cosimulation

The Verilator wrapper of ngspice reorders the ports of a module, so the controller is seen through a top (cosim_top) with one input vector and one output vector. `make` builds it into build/cosim/cosim_top.so with `ngspice -- vlnggen --x-initial-edge`. vlnggen names its output after the first .v file it is given, so the top is a .v file and comes first.

| vector | bits, from the MSB |
|---|---|
| din[4:0] | por_n, ready, cmp, trim_start, clk |
| dout[5:0] | enable, done, code[3:0] |

Verilator starts every signal at zero, so por_n is low from time zero without ever falling, and the asynchronous reset would not fire before the first clock. With `--x-initial-edge` a signal that starts at its initial value counts as an edge at time zero, and the registers come up at their reset values (see the note on the controller's initial reset).

In trim_logic, clk, trim_start, ready and cmp pass through sg13g2_buf_1 and then an adc_bridge with thresholds at 0.35 and 0.65 of vdig. por_n goes from the por cell straight into the bridge. A dac_bridge with 50 ps edges, like a standard cell's, feeds six sg13g2_buf_2 on vdig, which drive the bias block's code switches, the enable level shifter in the comparator and the trim_done pin. The range pin does not pass through the controller. It has its own sg13g2_buf_2 in the top level.

Note that the bridges take their levels from the vdig of the corner, not from the vdig node. While vdig dips, the buffers therefore see nominal levels from the bridges, and their outputs are not exact.

## Results

The recorded power-up run (`make power-up` at commit f950399, with the first circuit's analog cells, in which enable did not yet switch the replica and the comparator) brings vcc up first and vdig from 1.0 to 1.2 us, with trim_start tied to vdig and the clock running throughout. por_n was released 0.44 us after vdig passed 0.9 V, and the search ended at code 6 about 2.1 us later. A dip of vdig to 0.5 V from 5.0 to 5.3 us pulled por_n low and returned the code to 6 with done low, and the second search after the dip again ended at code 6. enable rose exactly twice. The description of the recorded power-up runs gives the whole timeline, and also the slow-ramp run, in which the search ran once.

The logic bench (Verilator self-checking bench) and the Icarus reset test are not built yet, and the controller has not been taken through Yosys and the OpenROAD flow.

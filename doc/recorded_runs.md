# Recorded system runs

Two system-level runs check the power-up cases that the system bench does not cover. Both are too long for CI, so they are make targets whose results are recorded here. They use corners/recorded.toml, which adds the two decks to the project's configuration with no rows, so `signoff run` never starts them. Both run at tt with the trim logic through d_cosim and the power-on reset on vdig. The first runs of both (commit f950399) were made before enable switched the replica and the comparator. The power-up run was repeated with enable wired (commit 46188a5), with the same events to the nanosecond.

## vdig late (`make power-up`)

vcc rises to 2.5 V by 0.3 us and vdig only from 1.0 to 1.2 us. trim_start is tied to vdig through 1 kohm, range is high, and the clock runs at 10 MHz from 0.1 us for 81 cycles, to 8.2 us. From 5.0 to 5.3 us vdig dips to 0.5 V, below the reset level of about 0.9 V, while the clock runs. From 9.0 to 9.3 us it dips again, after the clock has stopped, and the run ends at 12 us.

Run: `make power-up` at commit c29a575 (deck benches/power_up.sp, the circuit with the flat supply slope and the bandgap ready trip), about 10 minutes on a busy machine.

| event | time | result |
|---|---|---|
| por_n released | 1.59 us | 0.44 us after vdig passes 0.9 V |
| first trim_done | 3.70 us | code 6 |
| por_n pulled low by the first dip | 5.02 us | code back to 6, trim_done low |
| por_n released again | 5.75 us | |
| second trim_done | 7.90 us | code 6 |
| clock stops | 8.2 us | trim_done high, code 6 |
| por_n released after the second dip | 9.75 us | code 6, trim_done low |
| end of run | 12 us | trim_done low, code 6, no third search |

enable rose exactly twice, so each power-up with a running clock ran one search, and both ended at code 6, the code that the system bench finds at tt. The second dip, with the clock stopped, reset the controller: trim_done fell and stayed low to the end, and no search ran, because the controller's hold and search need clock edges. At tt the reset code and the trimmed code are both 6, so only trim_done shows the reset here; at a corner whose code is not 6 the tails would return to their untrimmed values. A host that stops the clock must therefore watch trim_done and run the clock again when it falls, which the datasheet states.

The bridges between d_cosim and the transistor buffers keep their nominal 1.2 V levels while vdig dips, so the buffer outputs are not exact during a dip.

Earlier runs of the same target, at commits f950399 and 46188a5, on circuits since changed (the bias split, the full replica, the steered units, the enable path and the range latch), gave the same events up to the first 9 us with one dip.

## Slow vcc ramp (`make slow-ramp`)

vcc ramps from 0 to 2.5 V over 1 ms, vdig is up by 0.2 us, and trim_start and range are tied to vdig. A clock over the whole millisecond would cost some 20,000 edges, so it runs at 10 MHz from 0.8 ms (vcc at 2.0 V, below the ready trip) for 500 cycles. Every rise of ready over the whole ramp is counted, so a search that a glitch would start earlier shows up as a second ready rise.

Run: `make slow-ramp` at commit f950399 (deck benches/slow_ramp.sp), 26 min of CPU.

| event | time | vcc | result |
|---|---|---|---|
| ready rises | 0.119 us | 0.3 mV | a glitch while vdig comes up, low again at 0.162 us |
| ready rises | 0.8315 ms | 2.06 V | the bias core's vcc detector trips |
| trim_done rises | 0.8337 ms | 2.07 V | one search, code 7 |
| end of run | 1.01 ms | 2.5 V | code 7, cell 1 tail 26.74 mA (+2.9%) |

The search runs once and ends while vcc is still at 2.07 V, 0.3 V under its lowest specified value. It chooses code 7 there, where the system bench finds code 6 at 2.5 V, so the tail ends one LSB high (+2.9% in cell 1, inside the 6% limit). The 43 ns ready glitch at the start comes from the bias block's ready output, whose pull-up on vdig works before vcc exists. It falls inside the power-on reset, which holds the controller until about 0.45 us after vdig passes 0.9 V, so the controller cannot see it whether or not a clock runs. Other vdig ramps were not run.

The run was repeated at commit 46188a5, after enable was wired to the replica and the comparator and the bias got its PTAT share. Ready then rose at 0.856 ms (vcc 2.12 V), after the 500 clock cycles had ended at 0.85 ms, so no search ran and the code stayed at 6 with trim_done low. The clock now runs to 0.9 ms (vcc 2.25 V). `make slow-ramp` at commit 0a2e994 (the circuit of the CI run of 0513662) then took about an hour on a machine busy with other runs:

| event | time | vcc | result |
|---|---|---|---|
| ready rises | 0.119 us | 0.3 mV | the same glitch while vdig comes up, low again at 0.162 us |
| ready rises | 0.856 ms | 2.12 V | the bias core's vcc detector trips |
| trim_done rises | 0.858 ms | 2.13 V | one search, code 7 |
| end of run | 1.02 ms | 2.5 V | code 7, cell 1 tail 27.01 mA (+3.9%) |

enable rose once, so one search ran, and the tail ends inside the 6% limit. As before, the search runs at 2.13 V, under the lowest specified supply, and lands one code above the 6 that the system bench finds at 2.5 V.

## Range toggled during the search

The system bench drops range from 1.6 to 2.2 us, inside its search (enable is high from 1.10 to 3.10 us), so that its rise falls 100 ns before the sample of the second bit, the failing case of the design review's R22. The controller holds range while enable is high, so the bias should not see the pulse at all. The bench was run once at tt as committed and once from a copy of the tree with the pulse taken out of its range source, both with `signoff sim signoff/eband_pa.toml system --corner tt --samples 0 --at temp=27` at commit 3846259.

| figure | with the pulse | without |
|---|---|---|
| trim_code | 6 | 6 |
| high-range tail, each cell | 26.0278 mA | 26.0278 mA |
| low-range tail, each cell | 13.0003 mA | 13.0003 mA |
| pdc_mw | 419.37 | 419.37 |
| pdc_search_mw | 492.70 | 492.70 |
| range_settle_ns | 7.60 | 7.60 |
| gain_db | 24.758 | 24.758 |

Every figure is the same to the digits printed. The pulse stays in the system bench, so CI runs it at every corner and in every mismatch sample.

# Recorded system runs

Two system-level runs check the power-up cases that the system bench does not cover. Both are too long for CI, so they are make targets whose results are recorded here. They use corners/recorded.toml, which adds the two decks to the project's configuration with no rows, so `signoff run` never starts them. Both run at tt with the trim logic through d_cosim and the power-on reset on vdig. The first runs of both (commit f950399) were made before enable switched the replica and the comparator. The power-up run was repeated with enable wired (commit 46188a5), with the same events to the nanosecond.

## vdig late (`make power-up`)

vcc rises to 2.5 V by 0.3 us and vdig only from 1.0 to 1.2 us. trim_start is tied to vdig through 1 kohm, range is high, and the clock runs at 10 MHz from 0.1 us for 81 cycles, to 8.2 us. From 5.0 to 5.3 us vdig dips to 0.5 V, below the reset level of about 0.9 V, while the clock runs. From 9.0 to 9.3 us it dips again, after the clock has stopped, and the run ends at 12 us.

Run: `make power-up` at commit e951951 (deck benches/power_up.sp, the controller that samples cmp three clocks after each trial bit), about 9.5 minutes beside four slow ramps. The events below are the same to the digits printed as in the run at c29a575, before the controller's change, since both searches end at code 6 either way.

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

vcc ramps from 0 to its corner's value over 1 ms through 0.1 ohm, vdig is up by 0.2 us, and trim_start and range are tied to vdig. A clock over the whole millisecond would cost some 20,000 edges, so the 10 MHz clock runs from the time vcc passes 2.20 V, below the lowest ready trip, until 5 us after it passes 2.36 V, above the highest (690 cycles at tt). Every rise of ready and of enable over the whole ramp is counted, so a search that a glitch would start earlier shows up. enable follows trim_start, so it rises with the first clock edge, and the search itself starts four clocks after ready.

Runs: `make slow-ramp` at commit e951951 (deck benches/slow_ramp.sp, the controller that samples cmp three clocks after each trial bit), at tt, ss_0c, ss_85c and ff_85c side by side, 53 to 58 minutes each beside other runs. The code at full supply is that of the system bench at the same corner in the CI run of d6ecd8e, whose circuit and controller are those of this commit (codes 6, 9, 12 and 5).

| corner | ready rises | vcc at the die | trim_done | vcc at the die | code | system bench's code at full supply | cell 1 tail at the end |
|---|---|---|---|---|---|---|---|
| tt | 0.9104 ms | 2.256 V | 0.9125 ms | 2.261 V | 6 | 6 | +0.56% |
| ss_0c | 0.9632 ms | 2.270 V | 0.9653 ms | 2.273 V | 9 | 9 | +0.93% |
| ss_85c | 0.9660 ms | 2.278 V | 0.9682 ms | 2.279 V | 12 | 12 | -0.61% |
| ff_85c | 0.8615 ms | 2.241 V | 0.8636 ms | 2.247 V | 5 | 5 | +0.95% |

At every corner ready rose once after the glitch while vdig comes up (about 0.12 us, inside the power-on reset), and one search ran. The searches ran at 2.25 to 2.28 V, where the old trip of about 2.9 VBE had let them run at 2.06 to 2.13 V. Every search ended at the system bench's code.

The runs before, at commit c29a575 (tt, ss_85c and ff_85c) and c25a021 (ss_0c, after the deck's reference was made to ramp with the supply because the run stopped at 1 ns at ss_0c), on the controller that sampled cmp two clocks after each trial bit, gave the same events and codes at tt, ss_0c and ss_85c, and at ff_85c code 4 with cell 1 at -3.01%. There code 5 sits 1.7 mV of sense (0.37%) under the comparator's threshold at 2.245 V, and a scratch copy of the system bench's run deck of the CI run of 2efcd5b, at ff_85c with 2.245 V at the die, showed cmp falling 199.9 ns after the step to code 5, 2 ns after the edge that sampled it. With the sample at 300 ns the same step is decided right. A comparator that decides 1 mV within 80 ns (commit cd003a0) also ended this ramp at code 5, but lost operating points of other benches and was taken back (see the note on the comparator's decision time). The supply feed-forward over-corrects at ff_85c, where the tails fall 0.38% from 2.375 to 2.625 V at a fixed code against 0.02% at tt, so the residual still moves 0.6% between the search's supply and full supply there.

Earlier runs of the same target at tt only, at commits f950399 and 0a2e994, on circuits since changed, tripped ready at 2.06 and 2.12 V and ended one code high (code 7, cell 1 +2.9% and +3.9%). At 46188a5 the clock window ended before ready rose and no search ran.

## Range toggled during the search

The system bench drops range from 1.6 to 2.1 us, inside its search (enable is high from 1.10 to 3.10 us), so that its rise falls 100 ns before the sample of cmp for the second bit (2.2 us), the failing case of the design review's R22. The controller holds range while enable is high, so the bias should not see the pulse at all. The bench was run once at tt as committed and once from a copy of the tree with the pulse taken out of its range source, both with `signoff sim signoff/eband_pa.toml system --corner tt --samples 0 --at temp=27` at commit 6d87a97.

| figure | with the pulse | without |
|---|---|---|
| trim_code | 6 | 6 |
| high-range tail, cell 1 | 26.119 mA | 26.121 mA |
| low-range tail, cell 1 | 13.046 mA | 13.046 mA |
| pdc_mw | 420.82 | 420.85 |
| pdc_search_mw | 493.38 | 493.39 |
| range_settle_ns | 7.38 | 7.38 |
| gain_db | 24.767 | 24.767 |

The code, the low-range tail, the settling and the gain are the same to the digits printed. The high-range tail differs by 2 uA (0.008%) and the power by 0.03 mW. A run of the previous commit, whose pulse rose at 2.2 us (100 ns after the first sample at the controller's new timing), gave 26.120 mA and 420.84 mW, so the differences are of the size that moving the source's breakpoints gives on its own; they are not a change of code or of the bias. The pulse stays in the system bench, so CI runs it at every corner and in every mismatch sample. An earlier record of this pair at commit 3846259, on a circuit since changed, gave every figure the same to the digits printed.

# Trim across the supply

The search measures the replica at whatever vcc the die sees while it runs. On a slow ramp with trim_start tied high that is the vcc at which ready rises, and once vcc is up the code stays. A search that ends at another code than at full supply leaves every tail an LSB or more off (3 to 4%), which adds to the mismatch error. Two things keep the code independent of the supply. Ready trips only inside the specified supply (see the bias description and the note on the ready trip), and the untrimmed tail current is held flat against vcc down to well under that trip, so the code that the search finds holds from the lowest trip to 2.625 V.

## The sweep

`make trim-supply` runs the DC trim deck (benches/trim_dc.sp, as in the description of the trim with mismatch) without mismatch at the five corners and at 18 supplies from 2.0 to 2.625 V, 25 mV apart below 2.375 V. meas/trim_supply.py reads each run's final code and gives, for each corner, the code at 2.375 V and the lowest vcc from which every supply up to 2.375 V gives that code. A code that comes back lower down does not count. Each run at 2.375 V also steps its supply from 2.375 to 2.625 V at its final code and prints the mean tail's move (`tail_supply_move_pct`), which is the part of the error that a supply moved after the search adds. A run takes one to two minutes on an idle thread. The record below took about two hours with two runs at a time on a machine busy with other runs.

## Before

`make trim-supply` at commit 90f871a (the circuit of 5cf25f8):

| corner | code at 2.375 V | lowest vcc holding it | 2.0 | 2.025 | 2.05 | 2.075 | 2.1 | 2.125 | 2.15 | 2.175 | 2.2 | 2.225 | 2.25 | 2.275 | 2.3 | 2.325 | 2.35 | 2.375 | 2.5 | 2.625 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 2.175 V | 8 | 8 | 7 | 7 | 7 | 7 | 7 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| ss_0c | 9 | 2.325 V | 15 | 14 | 13 | 12 | 11 | 11 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 9 | 9 | 9 | 9 | 9 |
| ss_85c | 12 | 2.25 V | 15 | 15 | 15 | 14 | 14 | 13 | 13 | 13 | 13 | 13 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| ff_0c | 2 | 2.3 V | 6 | 5 | 4 | 4 | 4 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 2 | 2 | 2 | 2 | 2 | 2 |
| ff_85c | 4 | 2.075 V | 5 | 5 | 5 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |

The codes climb as vcc falls, one to four codes above the 2.375 V code at 2.05 V. The code at ss_0c holds only down to 2.325 V, 30 mV under the lowest specified supply, and the die sees 2.356 V there in the system bench. The deck then printed no supply move, which the crossed-corner runs had put at +1.1 to +1.5% from 2.375 to 2.625 V at a fixed code.

## After

`make trim-supply` at commit c9edcac, the circuit as it stands (doc/records/trim_supply.txt):

| corner | code at 2.375 V | lowest vcc holding it | tails 2.375 to 2.625 V at that code | 2.0 | 2.025 | 2.05 | 2.075 | 2.1 | 2.125 | 2.15 | 2.175 | 2.2 | 2.225 | 2.25 | 2.275 | 2.3 | 2.325 | 2.35 | 2.375 | 2.5 | 2.625 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 2.0 V | +0.02% | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| ss_0c | 9 | 2.0 V | +0.05% | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 |
| ff_0c | 2 | 2.0 V | +0.26% | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| ff_85c | 5 | 2.0 V | -0.38% | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| ss_85c | 12 | 2.075 V (12 also at 2.0 and 2.025 V) | -0.40% | 12 | 12 | no value | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 13 |

Every corner keeps its 2.375 V code down to 2.0 V. At ss_85c the run at 2.05 V found no operating point (gmin and source stepping failed and the transient operating point had not finished after 80 minutes), while 2.0 and 2.025 V gave code 12 like every supply up to 2.5 V. The ready detector's hysteresis loop is the likely cause, as in the S-parameter deck (see the note on its operating point), and the deck now runs plain Newton first. A run of that point with it failed its gmin stepping as well and was stopped before it ended, so it gave no code either. At 2.625 V, above its corner's own supply, ss_85c ends at code 13.

At a fixed code the tails now move -0.40 to +0.26% from 2.375 to 2.625 V, against +1.1 to +1.5% in the crossed-corner runs before. The feed-forward is set for tt, where the move is +0.02%, and it over-corrects at the hot corners (-0.38% at ff_85c, -0.40% at ss_85c) and under-corrects at ff_0c.

The note on the trim path's headroom gives the causes and the fix: a plain diode for the DAC reference, shorter degeneration for the PMOS distribution, a feed-forward from vcc into the core that cancels the PA cell's own rise with vcc, and a wider replica switch.

# Return to the high range pulled the DAC gate line toward vcc

Each PA output had its ten high-range units on a gate line of their own (gb). In the low range a transmission gate cut gb from dacout and a PMOS parked it at vcc, so those units were off. On the return to the high range the four gb lines, 40 unit gates at vcc, were tied to dacout, which also carries every other PMOS output and the replica. The charge those gates needed to reach the DAC level came out of dacout. In the system bench at tt, dacout rose by 366 mV and every tail fell to 6.05 mA, and the tails were back within 2% only 118 ns after the edge. A search bit sampled in that time reads the replica low and is kept.

## Fix

The ten units now keep their gates on dacout in both ranges, and we steer their drain current instead. Their drains join at a node db. An hv PMOS switch takes db to the output in the high range, and a second one takes it to a 1.2 kohm rppd to ground (dump) in the low range. The units run at the same current and nearly the same drain voltage in both ranges, so their gate charge does not move and dacout carries the same load in both ranges.

Parking the gates at a copy of the DAC level and opening the drains would not have helped. A unit with an open drain runs at zero current with its source at vcc, so its channel holds the charge of about 0.65 V of overdrive in full inversion, against two thirds of 0.35 V while it conducts. Closing the drain then moves about as much charge as the old reconnection did, only the other way. We tried exactly that on the PTAT line (below), and it pulled ptg down to 0.44 V. Only a unit that keeps its current keeps its charge.

A few details matter:

- The switches are PMOS with their well on db (W = 200 um, L = 0.45 um). db sits 90 mV above the output at ss_85c, where the output is at 1.25 V and dacout at 0.75 V, and the trimmed tails moved by 0.05 points or less at every corner.
- Each switch gate is driven through two hv inverters from one side of the level shifter, the pass switch from rhb and the dump switch from rh. The level shifter pulls one side down before the other rises, so the switch that turns on always does so before the other turns off, and db never floats.
- The dump resistor puts dump near the output's high-range level (1.14 V against 1.17 V at tt), so db moves by 0.09 V at most at the change (tt, ss_85c and ff_0c), and little couples into dacout through the units' drain overlap.
- The steered current (0.9 mA a cell) flows in the low range too. The low range's DC power rises by 8.9 mW at tt and at ss_85c. The high range's power is unchanged. A third range that parks the same units pays the same.

## PTAT line

The two PTAT units of each output still have gp switched and parked at vcc in the high range. Steering them would cost 1.7 mW in the high range after trim, and ptg never reaches dacout, so the return to the high range does not wait for it. Only the change to the low range does. There the four gp lines pull ptg up to about 2.2 V and the tails settle in 23 ns at tt (25 ns before this change). Tying gp to ptg permanently with a PMOS switch in the PTAT units' drains was tried in a range-toggle deck of the bias block and four PA cells. It moved the dip the other way (ptg down to 0.44 V) and saved only 5 ns, so it was not kept.

## Results

DC trim deck without mismatch, `signoff sim corners/trim_mismatch.toml trimdc --corner C --samples 0`, on commit e8d4379 (before) and on the circuit of commit 46c34e7 (after). Signed mean tail errors:

| corner | code | high range before | high range after | low range before | low range after |
|---|---|---|---|---|---|
| tt | 6 | +0.29% | +0.27% | +0.15% | +0.15% |
| ss_0c | 9 | -1.08% | -1.11% | -1.37% | -1.37% |
| ss_85c | 12 | +0.15% | +0.11% | +0.51% | +0.51% |
| ff_0c | 2 | -0.30% | -0.32% | -0.11% | -0.11% |
| ff_85c | 4 | +1.30% | +1.28% | +1.80% | +1.80% |

System bench, `signoff sim signoff/eband_pa.toml system --corner C --samples 0 --at temp=T` (27 C at tt, 85 C at ss_85c). The dips and the low-range power come from the same deck rerun from its run folder with dacout and the supply power written out. They are read after the return (3.701 to 3.99 us) against the high-range mean (3.25 to 3.4 us), and the low-range power is the mean from 3.55 to 3.7 us.

| figure | tt before | tt after | ss_85c before | ss_85c after |
|---|---|---|---|---|
| range_settle_ns | 118.2 | 5.5 | 140.3 | 7.6 |
| dacout after the return | +366 mV | +7.2 / -8.6 mV | +381 mV | +4.1 / -7.3 mV |
| lowest tail after the return | 6.05 mA | 11.56 mA | 7.07 mA | 12.00 mA |
| trim_code | 6 | 6 | 12 | 12 |
| pdc_mw | 417.23 | 417.18 | 397.46 | 397.36 |
| pdc_search_mw | 456.53 | 456.48 | 412.54 | 412.46 |
| low-range power, mW | 281.6 | 290.5 | 269.5 | 278.4 |
| gain_db | 24.759 | 24.758 | 15.80 | 15.80 |
| tails high / low, mA | 26.052 / 13.012 | 26.047 / 13.012 | 26.013 / 13.062 | 26.002 / 13.062 |

After the change the lowest tail is a 1 ns glitch while the switch gates swing, before the tails rise from the low-range 13 mA. Before, the tails fell well below the low-range value.

Kick bench, `signoff sim signoff/eband_pa.toml kick --corner tt --samples 0`. Every decay is unchanged except kick_bias in the low range, which rose from 0.005 to 0.030 (limit 0.1). dacout now carries the high range's load in the low range too, so it rings down as it does in the high range (0.028 there, 0.029 before).

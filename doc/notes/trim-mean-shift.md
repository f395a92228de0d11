# Mean of the tails under mismatch against the run without mismatch

The mismatch runs at commit 301e43b put the mean high-range error of the four cells 1.3 to 1.9% above the same deck without mismatch, while the replica stayed centred. That looked like a bias of the circuit under mismatch.

The DC trim deck now prints the loop's error terms at its final code, each against its design value: the cells' and the replica's tail over ibias, the PMOS output ratio, the target current, the sense ratio, and the residual of the search (the replica current against the comparator's resistive trip point). Their product is the tail error. With 20 samples on the split bias (commit e8d4379, the circuit of 301e43b with new mismatch draws) the shift of the mean against the run without mismatch was:

| term | ff_85c | ss_85c |
|---|---|---|
| search residual | -0.60% | +0.98% |
| PA cells | -0.29% | -0.18% |
| replica | -0.03% | +0.03% |
| every other term | under 0.06% | under 0.05% |
| high-range tail, mean of the four | -0.78% | +0.87% |

The residual carries the shift. Without mismatch the search ends at one point inside the last LSB (-1.32% of the target at ff_85c, -2.15% at ss_85c), while under mismatch the trip point moves by about 0.8% at one sigma and the residual wraps over the whole LSB, so its mean moves towards the middle (-2.05% and -1.44% for LSBs of 4.1% and 2.9%). The half-LSB leg centres the samples, not the run without mismatch. So the shift has the sign and size of the nominal run's place in the LSB, and with the new draws it went down at ff_85c where it had gone up before. What is left of the earlier shifts (about 1% at tt) is within two standard errors of a 20-sample mean (0.4%).

The second, smaller part is real. The cells' gain falls by 0.2 to 0.3% under mismatch (the pair runs near its knee, so its current is concave in the area draw), and the half-size replica did not follow it, because its pair and mirror average over half as many devices. A replica that is the PA cell itself has the same expected shift as the cells, so it cancels. The fix is that replica (see the bias description).

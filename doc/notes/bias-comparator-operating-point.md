# Comparator sized for its offset lost the kick bench's operating point

The mismatch record of the second construction showed the search ending above the comparator's resistive trip point in 8 of 100 samples, by up to 0.74%, so the comparator's offset was near 0.3% of the 0.5 V sense drop at one sigma. The kit's figures give 0.9 mV for its input pair (W = 40 um, L = 3 um) and 1.0 mV for its PMOS load (W = 40 um, L = 1 um), while the sizing had counted the pair alone. A comparator with a pair of W = 160 um and a load of W = 80 um and L = 2 um (0.5 mV) held 6% at all five corners in the DC trim record (commit b701421, worst 4.85%), and the system bench at tt and ss_85c still ended at the same codes.

In the CI run of that circuit (commit c6aa23b) the kick bench at ff_85c in the high range stopped before its first time point. The kick deck holds enable low, so the comparator's tail, first-stage outputs and level-shift node have no current and no defined level. ngspice reported a singular matrix at the comparator's tail and level-shift nodes, and dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed. The smaller devices had the same floating nodes and converged, so the larger ones only tipped it over.

Fix, not yet made: hold the first stage's outputs at vcc and the tail at gnd while enable is low (small switches on en and enb, as the second stage's output already has), then size the pair and load for the offset. The larger comparator was taken back, and the circuit as it stands keeps the first sizing.

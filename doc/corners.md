# Crossed corners

The locked corners pair slow transistors with the low supply and wcs passives, and fast transistors with the high supply and bcs passives. The specification's ranges also allow the other pairings, so we run them once outside CI, with `make crossed`. corners/crossed.toml adds twelve corners to the configuration: each transistor corner (ss with hbt wcs, ff with hbt bcs) against both supplies (2.375 and 2.625 V) and both passive corners (res and cap together), at 0 and 85 C, less the four that are locked. vdig follows vcc, 1.08 V with the low supply and 1.32 V with the high one. The name says how a corner departs from its locked neighbour: `_hv` or `_lv` for the other supply, `_pbcs` or `_pwcs` for the other passives.

Each corner runs in its own copy of the tree, and every bench runs once there with `signoff sim` and no mismatch samples: combiner, startup, sparam (both ranges), branch and system. The system bench runs at the corner's own temperature only.

## Results

The table was written by doc/crossed_table.py from the runs of `make crossed` at commit d9a1929 on 2026-12-20. It gives the worst value of each row at each corner, from the schematic. Limits are those of the specification (see the README's results table). Every row holds at every crossed corner except the stretch row vce_peak.

| corner | system_corners | tail_trim | untrimmed | s21 | s11 | mu | branch_op1db | vce_peak | vcb_peak | combiner_loss | startup |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0c_hv | 19.79 | 2.083 | -5.867 | 19.3 | -17.36 | 1.092 | 7.393 | 1.632 (missed) | 0.79 | 2.589 | 0 |
| ss_85c_hv | 16.12 | 1.854 | -21.35 | 15.61 | -15.4 | 1.092 | 6.271 | 1.593 | 0.7706 | 2.59 | 0 |
| ss_0c_pbcs | 20.43 | 1.999 | 10.54 | 19.9 | -10.89 | 1.092 | 7.096 | 1.609 (missed) | 0.7758 | 2.508 | 0.03264 |
| ss_85c_pbcs | 16.59 | 2.096 | -7.232 | 16.07 | -9.962 | 1.092 | 5.819 | 1.547 | 0.7157 | 2.507 | 0 |
| ss_0c_pbcs_hv | 20.81 | 1.892 | 11.83 | 20.27 | -11.11 | 1.092 | 7.245 | 1.624 (missed) | 0.7808 | 2.508 | 0 |
| ss_85c_pbcs_hv | 17.25 | 2.614 | -6.343 | 16.55 | -10.3 | 1.092 | 6.135 | 1.597 | 0.7689 | 2.507 | 0 |
| ff_0c_lv | 30.37 | 4.598 | 16.86 | 29.89 | -12.71 | 1.092 | 8.328 | 1.603 (missed) | 0.7949 | 2.508 | 0.01155 |
| ff_85c_lv | 26.94 | 1.494 | -0.118 | 26.59 | -11.83 | 1.092 | 7.552 | 1.52 | 0.7882 | 2.507 | 0 |
| ff_0c_pwcs | 29.03 | 3.468 | -0.716 | 28.78 | -22.16 | 1.092 | 8.513 | 1.649 (missed) | 0.8476 | 2.589 | 0 |
| ff_85c_pwcs | 25.9 | 3.192 | -15.61 | 25.6 | -20.52 | 1.092 | 7.813 | 1.54 | 0.7975 | 2.59 | 0 |
| ff_0c_pwcs_lv | 28.92 | 2.031 | -1.969 | 28.92 | -22.48 | 1.092 | 8.436 | 1.616 (missed) | 0.8145 | 2.589 | 0.008156 |
| ff_85c_pwcs_lv | 25.62 | 1.817 | -16.56 | 25.5 | -20.06 | 1.092 | 7.694 | 1.528 | 0.7995 | 2.59 | 0 |

The branch columns above came from the bench's earlier 100 ohm load. The branch bench now loads the PA with the combiner itself, so the branch was run again, at the four locked corners outside tt and at the twelve crossed ones (`make crossed` with `CROSSED_BENCHES=branch` and the locked corners added, commit 7fa49ac):

| corner | branch_op1db | vce_peak | vcb_peak |
|---|---|---|---|
| ss_0c | 6.61 | 1.586 | 0.6988 |
| ss_85c | 5.347 | 1.56 | 0.7193 |
| ff_0c | 9.109 | 1.866 (missed) | 1.031 |
| ff_85c | 8.267 | 1.735 (missed) | 0.9638 |
| ss_0c_hv | 6.813 | 1.621 (missed) | 0.7158 |
| ss_85c_hv | 5.727 | 1.596 | 0.7576 |
| ss_0c_pbcs | 7.554 | 1.765 (missed) | 0.8823 |
| ss_85c_pbcs | 6.174 | 1.667 (missed) | 0.8451 |
| ss_0c_pbcs_hv | 7.718 | 1.811 (missed) | 0.9315 |
| ss_85c_pbcs_hv | 6.526 | 1.72 (missed) | 0.9018 |
| ff_0c_lv | 8.983 | 1.829 (missed) | 0.9943 |
| ff_85c_lv | 8.128 | 1.696 (missed) | 0.9238 |
| ff_0c_pwcs | 7.847 | 1.573 | 0.755 |
| ff_85c_pwcs | 7.166 | 1.491 | 0.7496 |
| ff_0c_pwcs_lv | 7.772 | 1.537 | 0.7171 |
| ff_85c_pwcs_lv | 7.049 | 1.454 | 0.7064 |

## Observations

The passive corner moves the RF match more than the transistors do. With bcs passives the cap_cmim resonators tune high, the combiner's port impedance rises from 85 to 137 ohm, and s11 comes within 3 dB of its -7 dB limit (-9.96 dB at ss_85c_pbcs). With wcs passives s11 is -15 dB or better.

The trim holds the tails within 4.6% at every crossed corner (ff_0c_lv is the worst, at code 2). At ss_85c_hv the untrimmed tails sit 21% low and the search ends at code 15, the top of the DAC, with the tails 1.6% low. The DAC has no range left there, so mismatch at slow and hot can leave a cell low by more than its own error. The mismatch samples run only at tt.

DC power exceeds 450 mW at the high supply (up to 474 mW at ff_0c_pwcs). The specification holds DC power at the typical corner only, so this is printed and gates nothing.

With the combiner as its load, the branch still meets 5 dBm everywhere, with its least margin at ss_85c (5.35 dBm), where wcs passives bring the port down to 85 ohm. The same load costs headroom with bcs passives: at 137 ohm the PA cascode swings to a peak collector-emitter voltage of 1.87 V at ff_0c, 1.83 V at ff_0c_lv and 1.81 V at ss_0c_pbcs_hv, against the 1.6 V of the stretch row vce_peak. With wcs passives the peak is 1.62 V at worst (ss_0c_hv). The row gates nothing and stays on the pending list with these figures. Centring the combiner's port impedance over the cap_cmim corners is the likely fix for both ends; it has not been tried.

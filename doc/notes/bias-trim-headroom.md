# The search ended a code high below 2.3 V

The DC trim deck without mismatch, run across vcc at the five corners (`make trim-supply` at commit 90f871a, the circuit of 5cf25f8), kept its 2.375 V code only down to 2.175 V at tt, 2.325 V at ss_0c, 2.25 V at ss_85c, 2.3 V at ff_0c and 2.075 V at ff_85c. At 2.0 V the search ended 1 to 6 codes high (15 against 9 at ss_0c). A slow supply ramp trips ready below these levels, so the tails end high once vcc is up.

Two things moved the untrimmed current with vcc. The DAC reference's feed ran out of headroom: nr stacked the reference's VBE, its 0.235 V of degeneration and a beta helper's VBE (1.76 V at tt) under core copies at 0.35 V of overdrive, so at 2.0 V they had 0.24 V and the reference lost 6.7% of its current. Above that knee the replica's tail still rose about 4.5%/V at a fixed code, from the core's own PMOS mirror (1.3%/V), the PMOS outputs, and mostly the PA cell itself, whose pair sees 0.88 of vcc through its cascode divider and gains 2.9%/V by the Early effect. At ss_0c the PMOS outputs also reached their knee at 2.0 V (0.42 V across a unit at code 11), and one LSB shrank from 3.2 to 2.2%.

The fix has four parts. The DAC reference is a plain diode, so nr sits one VBE and 0.235 V up, and the 40 units' base current, about 0.3% of the feed, is trimmed out with the rest. Every rppd of the distribution (the diode's, and the output, driver and PTAT units') is two thirds as long, so the PMOS units drop 0.2 V instead of 0.3 V across their degeneration, with every ratio kept. A 0.8 Mohm rhigh from vcc into the core's emitter node takes 4.5%/V off the core current, which cancels the PA cell's rise, and the core's rppd went from 29.6 to 27.7 kohm, so the core current at 2.5 V is what it was. rep_switch is eight times wider and drops 17 mV instead of 130 mV.

We first doubled the width of every PMOS unit instead of shortening its rppd, for the same headroom at 0.25 V of overdrive. That doubled the gate capacitance on dacout, and kick_bias at ss_85c rose to 0.225 against its 0.1 (`signoff sim signoff/eband_pa.toml kick --corner ss_85c --samples 0` at commit cc82c55), because the line settles through the diode's degenerated transconductance. The shorter rppd raise that transconductance instead, and the same run at 04510c7 gave 0.048 in the low range and 0.046 in the high range, against 0.076 and 0.046 at 5cf25f8. The other changes of that commit were not taken back one at a time, so the share of each in the fall from 0.076 is not known.

At code 6 at tt the replica's tail moved -1.68% from 2.375 to 2.0 V with the plain diode and the wider switch alone and -0.28% with the feed-forward and the shorter rppd; at ss_0c, code 9, -1.53% and -0.39%, and at code 11, where the search passes, -0.58% (operating points of a scratch deck at codes 6, 9 and 11, not committed, run through `signoff sim` at commits cc82c55 and 04510c7).

# Replica power switch starved the replica at ss_85c

The replica's ibias was first cut by an hv NMOS in series with its input, gate at vcc through the enable level shifter. In the DC trim deck at ss_85c (signoff sim of trimdc with --samples 0, on the tree that became commit cf8cf6e) the search ran to code 15 and the replica sat 32% below its target. The NMOS source sits on the mirror node at 1.1 V, so with its body at ground and only 1.3 V of gate drive it dropped 0.93 V, and the irep PMOS units left saturation (67 uA a unit instead of 97 uA).

The switch is now an hv PMOS, W = 120 um, with its well tied to its source on the bias side, gate low while enable is high. It drops under 0.1 V, within the 0.5 V of headroom the irep units have, and the same run then ended at code 14 with the replica 0.4% above target.

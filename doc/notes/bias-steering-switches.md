# Drain steering switches: NMOS too weak, and a gap at the change

These came up while the ten high-range units of each PA output were moved from a parked gate line to drain steering (see the note on the return to the high range). Both were seen in a range-toggle deck of the bias block, the replica and four PA cells.

## NMOS switches dropped too much

The first switches were hv NMOS with their gates at vcc. Their source sits on the output, which is the PA mirror input at 1.17 V at tt and 1.25 V at ss_85c, so with the body at ground the gate drive is small. At 0.9 mA a W = 30 um switch dropped 0.84 V at tt and the tails fell 3%. At ss_85c even W = 120 um dropped 0.7 V, the units left saturation and the tails fell 8.7%. A PMOS with its well on its source and its gate at ground drops 0.18 V for W = 100 um at ss_85c, against 0.36 V with its well at vcc. We use W = 200 um, which drops 90 mV there.

## Both switches off for a nanosecond

With the pass switch on rh and the dump switch on rhb (both NMOS), the dump switch turned off as rhb fell and the pass switch turned on only once rh had risen, about 1.6 ns later. The 0.9 mA charged db toward vcc in that gap and took the units into triode. In that run (W = 20 um, also too weak) dacout still rose by 75 mV after the change. The switches are now PMOS driven from the side of the level shifter that falls first, so the one being turned on conducts before the other stops.

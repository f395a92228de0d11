# Trim search ran into the top of the DAC at ss_85c

With the eight-unit PA mirror and the half-size replica, the DC trim deck ended at code 14 at ss_85c (untrimmed -20.8%), and the fast cold corner needed a code near 0 (trimdc, --samples 0, on the tree that became commit cf8cf6e). The core current is VBE over rppd, so it falls by about 0.19% a kelvin, and together with the process spread the five corners needed a range of 1.53 to 1 against the 1.48 that codes 1 to 14 offer.

The DAC reference is now one unit fed with four core copies (102 uA), 16 times the density of a DAC unit, with its emitter resistor cut to 0.23 V. Each DAC unit then sits Vt ln 16 (72 mV) under the reference in VBE, so about a quarter of its 0.3 V of degeneration is PTAT. The spread from ss_85c to ff_0c fell from 1.53 to 1.41, and 24 fixed units in place of 26 centred the codes. The reference resistor was then set for code 6 at tt. The DC trim runs (trimdc, --samples 0, commits f29deea and d5f09db) end at codes 6 (tt), 9 (ss_0c), 12 (ss_85c), 2 (ff_0c) and 4 (ff_85c).

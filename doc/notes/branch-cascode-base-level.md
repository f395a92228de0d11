# Cascode base level at the slow corners

The first cut set the PA cascode base at 0.79 of vcc from its divider, close to the level that the headroom estimate called for. The scratch run of the branch bench at ss_85c gave an output 1-dB compression of 5.7 dBm, only 0.7 dB above the specification's limit, and a saturated output of 9.2 dBm against 12.4 dBm at tt. At ss_85c the tail node sits at 0.31 V because the rsil is at its slow corner and hot, so the pair ran out of collector-emitter voltage before the cascode did.

Scratch runs with the divider at 0.76, 0.82 and 0.86 of vcc gave 4.5, 6.0 and 6.1 dBm at ss_85c, and 0.86 also raised ss_0c from 6.9 to 7.4 dBm while leaving tt unchanged. We went on to 0.88, which with the output damping in pa_match gives 5.9 dBm at ss_85c and 7.7 dBm at tt. The higher base also lowered the peak collector-emitter voltage of the cascode devices at tt from 1.81 to 1.59 V, under the 1.6 V of BVCEO.

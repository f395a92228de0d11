# Kick bench stopped at ss_85c in the low range with KLU

The kick bench first ran with `.options klu`, at 38 to 42 s of CPU a run at tt and ff_0c. At ss_85c with hirange = 0 (`signoff sim signoff/eband_pa.toml kick --corner ss_85c --samples 0 --at hirange=0`) the RF transient stopped at 0.35 ns, the moment of the T4 kick, with "timestep too small" in the npn of the bias block's vcc detector (xdut.xbias.xqv). The same deck with the default sparse solver, copied to a scratch folder, ran to the end, and the KLU run in the high range at the same corner did too.

The kick bench now uses the default solver. It gives the same figures at tt in the high range (kick_cm_decay 0.0134, kick_t4_decay 0.04199, kick_halves_decay 0.03073, kick_bias_decay 0.01964) and takes 58 s instead of 42 s, over the 40 s that we aimed at. The system bench keeps KLU, which ran at tt and at ss_85c (0 and 85 C) without a stop.

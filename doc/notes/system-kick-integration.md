# Kick bench stopped at ss_85c in the low range

The kick bench first integrated with gear, as the other benches do. At ss_85c with hirange = 0 (`signoff sim signoff/eband_pa.toml kick --corner ss_85c --samples 0 --at hirange=0`) the RF transient stopped at 0.35 ns, the moment of the T4 kick, with "timestep too small" in the npn of the bias block's vcc detector (xdut.xbias.xqv). It stopped there with KLU and with the default sparse solver alike, while the same corner in the high range and the other corners ran to the end. The detector itself was in its normal state (vok at vcc, ready high).

The deck now integrates with the trapezoidal rule, and keeps KLU. The same run then completes in 33 s of CPU. Trap is also the better choice for a ring-down, because gear damps a ringing mode by itself at a few picoseconds a step: at tt in the high range gear gave kick_t4_decay 0.042 where trap gives 0.053, and kick_cm_decay 0.013 against 0.015.

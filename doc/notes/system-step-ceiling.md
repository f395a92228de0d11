# System bench ran CI past 30 minutes

The CI run of commit e3fd9b8 took about 35 minutes, 2,104 s of it in the specification checks. The system bench makes 27 of the runs (five corners, tt at 0 and 85 C, 20 mismatch samples) at 460 to 720 s each. A scratch run at tt that wrote out its time points showed 10,741 points over 6.4 us, 55% of them at exactly 1 ns. The deck's `tran 1n` step also set the largest step, so the quiet stretches between clock edges were walked at 1 ns.

The deck now uses `tran 5n`. In the same scratch run the points fell to 6,368 and the analysis time from 402 to 269 s, while the tails, the code, pdc_mw and gain_db agreed to four digits (pdc 437.69 against 437.69 mW, gain 23.9307 dB in both). A 10 ns ceiling failed to converge during the supply ramp and stopped at 0.66 us, so we stay at 5 ns.

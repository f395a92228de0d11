# System bench ran CI past 30 minutes

The CI run of commit e3fd9b8 took about 35 minutes, 2,104 s of it in the specification checks. The system bench makes 27 of the runs (five corners, tt at 0 and 85 C, 20 mismatch samples) at 460 to 720 s each. A scratch run at tt that wrote out its time points showed 10,741 points over 6.4 us, 55% of them at exactly 1 ns. The deck's `tran 1n` step also set the largest step, so the quiet stretches between clock edges were walked at 1 ns.

The deck now uses `tran 5n`. In the same scratch run the points fell to 6,368 and the analysis time from 402 to 269 s, while the tails, the code, pdc_mw and gain_db agreed to four digits (pdc 437.69 against 437.69 mW, gain 23.9307 dB in both). With a 10 ns ceiling the run stopped at 0.66 us, during the supply ramp, so we stay at 5 ns.

The next CI run (commit d806c49) took 35 minutes again, with the same system deck taking 319 to 673 s a run against 285 to 399 s before. The tt run took 329 s in both, so the run time on this host varies from run to run. To keep a margin, the timeline was cut from 6.4 to 5.6 us: trim_start now rises at 1.5 us instead of 2 us, and the high-range tails are still taken 0.2 us after the search ends. The low range is now measured 0.2 us after the range change instead of 0.4 us, and the tone starts 0.3 us after the return to the high range instead of 0.4 us. Across every corner and mismatch sample, the tail errors, the untrimmed errors, pdc and gain of the CI run of c080e54 differ from those of the run of 078d5b8 by at most 0.003 (in % or dB), so the tails had settled in the shorter gaps.

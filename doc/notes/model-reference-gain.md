# The model's gain reference differed from the branch measurement's

The branch measurement takes its small-signal gain from the first step of its run, at -32 dBm available. The model first referred its compression points to the law's true small-signal gain instead. In the low range the fitted law is soft enough to have lost gain already at -32 dBm, so the model placed the low-range branch 1-dB point 1.1 to 3.8 dB below the transistor's, op1db_low came out at 1.17 to 1.89 dBm at tt, ss_85c and ff_85c, and model_agreement reached 1.09 dB at ff_85c (commit d62456d, `signoff sim signoff/eband_pa.toml model --corner tt,ss_85c -j 2 --samples 0` and `--corner ff_0c,ff_85c -j 2 --samples 0`).

The model now reads its own gain at the same reference input (+reference_dbm, the first step's power), both when it fits the smoothness to p3db and when it predicts the 1-dB points, and the whole amplifier's sweep starts at the matching input. At commit 3c29336 every row is met at all five corners, and the low-range error is 0.85 to 1.26 dB.

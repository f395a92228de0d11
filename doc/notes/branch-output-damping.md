# Differential mu of the branch at ff_0c

The PA output is matched for its load line, not conjugately, so the branch's output reflection stays high and its differential mu is close to 1/|S22| wherever the gain is small. The scratch four-port S-parameter run of the branch at ff_0c, where the branch gain reaches 35 dB, gave a differential mu of 1.048 near 90 GHz, under the 1.05 that the specification asks of the whole amplifier.

We put 4 kohm of rppd across the PA collectors in pa_match. The same run then gave at least 1.095 above 5 GHz at every corner and in both ranges, with the lowest value at 200 GHz. It cost 0.2 dB of output 1-dB compression at tt (7.9 to 7.7 dBm in the branch bench).

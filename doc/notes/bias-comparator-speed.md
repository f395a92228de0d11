# Comparator missed a decision at small overdrive

In the scratch code-step run at tt (bias, replica and comparator, code sequence 6, 8, 4, 6, 7, 6 at 300 ns a step), the replica current at code 6 sat only 0.23% above the comparator threshold. cmp rose 232 ns after the step, too late for a sample taken two clocks (200 ns) after the bit is set. The bias itself was within a quarter of an LSB after 70 ns. The remaining delay came from the comparator, whose first stage ran on 100 uA into large input devices.

We doubled the comparator's bias (its rppd bias resistor halved), so the tail now carries about 200 uA. The same run then gave the cmp edge at 195 ns for the 0.23% case, and well under 100 ns for every step of a full LSB. The comparator draws 0.32 mA, inside its 0.5 mA budget.

# PA match on the drawn cell

With the extracted PA cell in the branch, the output 1-dB compression fell from 7.32 to 4.38 dBm at tt and the gain from 28.9 to 26.0 dB (figures from the description of the PA cell layout, section "Wiring capacitance"). The drawn output lanes carry 30 to 36 fF each, against the 5 fF that pa_match was tuned for. The 131 pH feed coils left the collectors capacitive, so the PA cell saw a low, reactive load and ran out of current before its swing was used. The scratch trial with 66 pH feed coils and 35 pH input coils, run at ss_85c on ea5064b with those two edits (`signoff sim signoff/eband_pa.toml branch --corner ss_85c --samples 0 --at hirange=1`), gave 4.11 dBm and 18.6 dB, still short of the 5 dBm row.

A shorter feed coil alone cannot do better, because the slow corners are limited by current into the 85 ohm port of the wcs passives, and a smaller coil only adds its own loss across that port. We therefore put a 60 pH series coil between each collector and its DC block. With the collector capacitance it forms a low-pass L section that raises the load at the collectors to about 95 ohm at ss_85c, and a 70 pH feed coil tunes out the rest. The 137 ohm port of the bcs passives is raised much less, so the fast corners, which are limited by voltage, keep their margin. In a scratch small-signal run of the branch (an AC deck outside the project, with a test current between the PA collectors), the differential load at the collectors at ss_85c went from 37 - j38 ohm with the old match to 94 - j2 ohm, and at ff_0c from 39 - j60 ohm to 107 - j27 ohm. The input coils stay at 48 pH, since 35 pH cost nearly 2 dB of gain at tt in a scratch small-signal run and the input lanes add only 25 to 28 fF.

Branch bench at commit 5414af2, `signoff sim signoff/eband_pa.toml branch --corner CORNER --samples 0 --at hirange=1` (run with `-j 1` and its own `--out` folder):

| corner | op1db (dBm) | gain (dB) | p3db (dBm) | psat (dBm) | vce peak (V) | vcb peak (V) |
|---|---|---|---|---|---|---|
| tt | 7.52 | 29.6 | 9.87 | 12.02 | 1.651 | 0.869 |
| ss_0c | 6.93 | 25.2 | 9.38 | 10.86 | 1.651 | 0.840 |
| ss_85c | 5.78 | 20.9 | 8.48 | 9.90 | 1.606 | 0.790 |
| ff_0c | 8.45 | 36.1 | 10.34 | 12.59 | 1.798 | 1.002 |
| ff_85c | 7.73 | 32.8 | 9.85 | 12.66 | 1.682 | 0.925 |

S-parameter bench at the same commit, `signoff sim signoff/eband_pa.toml sparam --corner CORNER --samples 0`:

| corner | s21 high range (dB) | s11 worst of both ranges (dB) | mu worst of both ranges |
|---|---|---|---|
| tt | 24.08 | -17.17 | 1.092 |
| ss_0c | 19.53 | -16.40 | 1.092 |
| ss_85c | 15.28 | -14.31 | 1.092 |
| ff_0c | 30.80 | -12.94 | 1.092 |
| ff_85c | 27.21 | -12.06 | 1.092 |

The lowest mu is still the 1.092 at the low end of the sweep, where the amplifier has no gain. The peak collector-emitter voltage exceeds the 1.6 V of the stretch row at every corner, from 1.61 V at ss_85c to 1.80 V at ff_0c (1.87 V on the schematic), and was not traded against the compression row.

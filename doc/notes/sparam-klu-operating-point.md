# KLU loses an operating point of the S-parameter search

With the extracted PA cells, one run of the S-parameter deck took about 230 s on one thread at tt, of which the six operating points of the trim search took about 186 s, each one reached only by gmin stepping. The same deck on KLU ran in 59 s, and the branch deck on KLU gave the same figures to four digits in 110 s against 258 s.

At ss_85c in the high range, KLU lost the operating point of the fourth trial code: gmin stepping, source stepping and the transient operating point all failed after the self-heating npn13G2 thermal nodes went to NaN, so the search ended at code 15 and no S-parameters were written (`signoff sim signoff/eband_pa.toml sparam --corner ss_85c --samples 0` at commit b0ebc43). The low-range run of the same command ended at code 12. The S-parameter deck therefore stays on the default solver and pays the time. The branch deck, a transient that starts from one operating point with the bias current given by the bench, keeps KLU.

KLU with gminfactor=100 reached every operating point at all five corners in both ranges on the circuit of 5cf25f8, in 23.5 s of CPU a run at tt against 82.4 s (`signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 1` at 4989544). On the circuit with the flat supply slope it lost the operating point at ff_85c in the low range (the same command at commit 3fb052c), while the default solver reached all ten, so the deck stays on the default solver.

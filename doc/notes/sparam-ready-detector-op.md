# S-parameter operating point lost with the bandgap ready detector

With the bandgap ready detector as first built into bias_core, the S-parameter deck's second operating point of the search (code 12 at ss_85c in the low range) failed when the deck went straight to gmin stepping (noopiter). Dynamic gmin stepping, true gmin stepping and source stepping each failed (`signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0` at commit 3fb052c). The DC trim deck lost its operating point at ss_85c and 2.05 V in the same way. Both decks then ran plain Newton first, which never converges here but leaves a starting point from which the stepping got through, at 440 to 1117 s a run instead of 54 to 111 s.

## Cause

Gmin stepping starts with a large conductance from every node to ground and divides it down. A node reaches its own voltage only once that conductance is well below its own, so the detector's nodes came to life in the order of their impedance. The divider tap (143 kohm) and group a's collector (87 kohm) came first. Group b's collector (1.75 Mohm) and its emitter node on xr1 (194 kohm) came a decade later, and until then the pair read "vcc low". The comparator output, which was also the gate of the hysteresis switch, therefore went high and opened the switch, and the tap fell by 3%. When group b's nodes came to life the pair read "vcc good" again, and the loop had to jump back. Such a jump is a fold of the solution, with no neighbouring solution for the next step to start from.

We showed this on bias_core alone at ss_85c and 2.375 V. A B source on every node of the cell drew a current of v(node) times a control voltage, and a DC sweep of that control from 1 mS down to zero followed the solution from point to point, as gmin stepping does. With the old detector the hysteresis switch was off from about 8 uS down to 20 nS, and at 20 nS the tap jumped by 28 mV in one step of 0.02 decades. The rest of the amplifier does not touch the detector, so the fold was there at every code and corner, and whether a run got across it depended on the step sizes that the rest of the circuit chose.

## Fix

The detector was changed so that the path has no fold.

| change | effect on the stepping |
|---|---|
| the hysteresis switch's gate (nhg) is pulled down by an NMOS on vok and pulled up by 60 nA, a 1/400 copy of the core branch | gmin holds the gate low, switch on, until it is below about 0.1 uS, and by then every comparator node has settled, so the loop never changes state on the way down |
| divider at about 40 uA (14 kohm at the tap) | the tap is within 1% of its final value by 1 uS |
| npn groups at four times the current (collector loads 22 and 437 kohm, emitter resistors 4 times smaller) | group b's nodes come to life four times sooner |
| 415 kohm rhigh in front of xmpa's gate | gmin pulls both gates of the pair alike |
| mirror diode moved to the pair's "vcc good" side, with an inverter skewed to a 1.5 V threshold after it | the comparator reads "vcc low" while it lacks headroom below about 1.5 V, which also closed a race with the core's ready copy on the slow ramp at ff_0c |

The same swept-conductance deck on the new detector keeps nhg under 0.12 V down to 0.1 uS at ss_85c, tt and ff_85c, and the largest step of the tap below 10 uS is 6.5 mV, a smooth rise with no jump. At 2.05 V, where the final state is "vcc low", nhg rises smoothly to vcc as the conductance falls. The detector now draws about 95 uA at 2.5 V instead of 19 uA, 0.19 mW more. The trip was set again for the new currents (xr2 75 um for a flat trip, xrd1 35 um, xrd3 508 um) and is described with the ready trip.

Both decks go straight to gmin stepping again.

## Results

Commit 6d97f18, whose circuit 1ec697a holds again, was run with `signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 1 --out build/sp`. The runs before the change are `signoff sim signoff/eband_pa.toml sparam --corner tt,ss_85c,ff_85c --samples 0 -j 2` at commit 2efcd5b, with plain Newton. Times are seconds of CPU for one run, read from ps while it ran, except for the runs marked as wall time, which come from the run folder's timestamps. The host was shared with other work in both cases.

| corner | range | trim code | s21_min_db | s11_max_db | mu_min | before, wall (s) | after (s) |
|---|---|---|---|---|---|---|---|
| tt | high | 6 | 24.2751 | -16.9702 | 1.0919 | 319 | |
| tt | low | 6 | 22.4245 | -17.2197 | 1.0919 | 342 | |
| ss_0c | high | 9 | 19.6746 | -16.2371 | 1.0919 | not run | |
| ss_0c | low | 9 | 18.2759 | -16.3634 | 1.0919 | not run | 99 |
| ss_85c | high | 12 | 15.2491 | -14.0475 | 1.0919 | 540 | |
| ss_85c | low | 12 | 13.8440 | -14.1096 | 1.0919 | 671 | 146 |
| ff_0c | high | 2 | 31.0760 | -12.9560 | 1.0919 | not run | |
| ff_0c | low | 2 | 28.2724 | -12.9031 | 1.0919 | not run | 102 |
| ff_85c | high | 5 | 27.4586 | -11.9800 | 1.0919 | 668 | 109 |
| ff_85c | low | 5 | 24.8986 | -12.0024 | 1.0919 | 930 | 139 |

Where the runs before the change were made, their codes and figures are exactly those of the table. The ten runs after it took 17 minutes of wall time together (1,017 s), against 58 minutes for the six runs before it. The after column is empty where a run had ended before we started reading ps.

The DC trim deck with noopiter (`signoff sim corners/trim_mismatch.toml trimdc --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 1` at 6d97f18) gives codes 6, 9, 12, 2 and 5, as before the change. The run at 2.05 V that failed before has not been repeated. The runs took 90 to 120 s of CPU each. A scratch copy of the tt run with the detector of 2efcd5b and plain Newton gave code 6 after 12 minutes, and was stopped there. The other corners were not run that way.

## Open failure in the kick deck

The kick deck, which keeps plain Newton, KLU and the default gmin factor, lost one operating point with the new detector. `signoff sim signoff/eband_pa.toml kick --corner tt,ss_85c,ff_85c --samples 0 -j 1 --out build/kick` at 6d97f18 gave these decays, all within their rows, and no operating point at ss_85c in the high range, where dynamic gmin stepping, true gmin stepping and source stepping failed and the transient operating point stopped with "timestep too small".

| corner | range | kick_cm | kick_t4 | kick_halves | kick_bias |
|---|---|---|---|---|---|
| tt | low | 0.02878 | 0.1 | 0.07718 | 0.02565 |
| tt | high | 0.02966 | 0.09805 | 0.07698 | 0.02398 |
| ss_85c | low | 0.03761 | 0.06737 | 0.07353 | 0.048 |
| ss_85c | high | no operating point | | | |
| ff_85c | low | 0.02285 | 0.07729 | 0.07959 | 0.03121 |
| ff_85c | high | 0.02357 | 0.07957 | 0.07897 | 0.02967 |

Scratch copies of that run, cut to its first operating point, separate the cause from the hysteresis. With the detector of 2efcd5b the point converged in 949 iterations. With the new detector it failed, and it failed as well with noopiter, with the hysteresis switch's gate tied to vcc, with the npn stage back at its old currents, and with the divider at 13 uA. With the divider back at 4 uA and everything else new it converged in 2,365 iterations. The loss therefore follows the low-impedance divider on KLU and not the fold of the hysteresis loop. A 4 uA divider is not a fix as it stands, because the npn stage's base current through its 143 kohm then lifts the rising trip at ss_85c to 2.320 V and the falling trip to 2.247 V, past its 2.235 V row (DC sweeps of the cell alone).

On the default solver instead of KLU the same point with the new detector converged in 979 iterations, in 101 s, so the stepping path itself is passable and the failure is KLU's. The kick deck was left as it is, so this run stays failed until the detector or the deck is changed.

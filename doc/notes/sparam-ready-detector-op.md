# S-parameter operating point lost with the bandgap ready detector

With the bandgap ready detector as first built into bias_core, the S-parameter deck's second operating point of the search (code 12 at ss_85c in the low range) failed when the deck went straight to gmin stepping (noopiter). Dynamic gmin stepping, true gmin stepping and source stepping each failed (`signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0` at commit 3fb052c). The DC trim deck lost its operating point at ss_85c and 2.05 V in the same way. Both decks then ran plain Newton first, which never converges here but leaves a starting point from which the stepping got through, at 440 to 1117 s a run instead of 54 to 111 s.

## Cause

Gmin stepping starts with a large conductance from every node to ground and divides it down. A node reaches its own voltage only once that conductance is well below its own, so the detector's nodes came to life in the order of their impedance. The divider tap (143 kohm) and group a's collector (87 kohm) came first. Group b's collector (1.75 Mohm) and its emitter node on xr1 (194 kohm) came a decade later, and until then the pair read "vcc low". The comparator output, which was also the gate of the hysteresis switch, therefore went high and opened the switch, and the tap fell by 3%. When group b's nodes came to life the pair read "vcc good" again, and the loop had to jump back. Such a jump is a fold of the solution, with no neighbouring solution for the next step to start from.

We showed this on bias_core alone at ss_85c and 2.375 V. A B source on every node of the cell drew a current of v(node) times a control voltage, and a DC sweep of that control from 1 mS down to zero followed the solution from point to point, as gmin stepping does. With the old detector the hysteresis switch was off from about 8 uS down to 20 nS, and at 20 nS the tap jumped by 28 mV in one step of 0.02 decades. The rest of the amplifier does not touch the detector, so the fold was there at every code and corner, and whether a run got across it depended on the step sizes that the rest of the circuit chose.

## Fix

The hysteresis switch's gate (nhg) is no longer the comparator's output. It is pulled down by an NMOS on vok and pulled up by 60 nA, a 1/400 copy of the core branch. Gmin holds that gate low, and the switch on, until gmin is below about 0.1 uS, and by then every comparator node has settled, so the loop never changes state on the way down. Three smaller changes go with it.

| change | reason |
|---|---|
| 1.66 Mohm rhigh in front of xmpa's gate | gmin pulls both gates of the pair alike, as group b's 1.75 Mohm load pulls xmpb's |
| mirror diode on the pair's "vcc good" side | the comparator reads "vcc low" while it lacks headroom below about 1.5 V, which also closed a race with the core's ready copy on the slow ramp at ff_0c |
| inverter after the pair skewed to a 1.5 V threshold | midway between the two levels of the pair's output at every corner |

The divider (about 4 uA, 143 kohm at the tap) and the npn groups (87 kohm and 1.75 Mohm loads) are those of the first detector. The trip was set again with xrd1 at 35 um and xrd3 at 517 um, and is described with the ready trip.

The swept-conductance deck on this detector at ss_85c and 2.375 V keeps nhg under 0.54 V down to 0.1 uS, about 1.8 V of gate drive on the switch, which stays on all the way down. The tap rises smoothly as its own conductance takes over near 10 uS, by at most 13 mV in a step of 0.02 decades, with no jump back. Both decks go straight to gmin stepping again.

## Operating point of the kick deck

A first version of this fix also raised the divider to about 40 uA (14 kohm at the tap) and the npn groups to four times their current, so that the tap and group b's nodes would come to life sooner in the stepping. With it the S-parameter deck and the DC trim deck passed, but the kick deck, which keeps plain Newton, KLU and the default gmin factor, lost its operating point at ss_85c in the high range. Dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point stopped with "timestep too small" (`signoff sim signoff/eband_pa.toml kick --corner ss_85c --samples 0 --out build/k1` at commit 8230930).

Scratch copies of that run, cut to its operating point, separate the cause. With the first detector the point converged in 949 iterations. With the 40 uA version it failed, and it failed as well with noopiter, with the hysteresis switch's gate tied to vcc, with the npn stage back at its first currents, and with the divider at 13 uA. With the divider back at 4 uA and the npn stage at four times the current it converged in 2,365 iterations, and on the default solver instead of KLU the 40 uA version converged in 979 iterations. The loss therefore follows the low-impedance divider on KLU and not the fold of the hysteresis loop, and we have no account of why KLU fails there.

The 4 uA divider could not simply be combined with the fourfold npn currents, because their base current through 143 kohm lifted the rising trip at ss_85c to 2.320 V and the falling trip to 2.247 V, past its 2.235 V row (DC sweeps of the cell alone). With the npn stage also back at its first currents, the base current moves the trip by a quarter as much, and xrd1 and xrd3 set it again. The same scratch copies give these operating points at commit 192091c, and at ae3d941 (xrd3 513 um) with the same iteration counts:

| scratch run | analysis | iterations | time (s) |
|---|---|---|---|
| kick, ss_85c, high range, KLU, plain Newton first | converged | 2,326 | 22 |
| S-parameter search, ss_85c, low range, noopiter, four points to code 12 | converged | 2,911 | 43 |

The 40 uA version gave 2,881 iterations and no operating point in the first row.

## Results

Commit ae3d941, whose trip sits 9 mV above that of 192091c (xrd3 513 um), was run with `signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 3 --out build/sp2` and with `signoff sim signoff/eband_pa.toml kick --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 3 --out build/kick2`. Every operating point of both decks converged, and no run printed a failed stepping. Times are seconds of CPU for one run, read from ps every 3 s while it ran, on a host shared with other work. The runs before the change are those of commit 2efcd5b with plain Newton, as wall time (`signoff sim signoff/eband_pa.toml sparam --corner tt,ss_85c,ff_85c --samples 0 -j 2`).

| corner | range | trim code | s21_min_db | s11_max_db | mu_min | S-parameter before, wall (s) | S-parameter (s) | kick (s) |
|---|---|---|---|---|---|---|---|---|
| tt | high | 6 | 24.2751 | -16.9702 | 1.0919 | 319 | 45 | 111 |
| tt | low | 6 | 22.4245 | -17.2197 | 1.0919 | 342 | 83 | 109 |
| ss_0c | high | 9 | 19.6746 | -16.2371 | 1.0919 | not run | 91 | 78 |
| ss_0c | low | 9 | 18.2759 | -16.3634 | 1.0919 | not run | 110 | 117 |
| ss_85c | high | 12 | 15.2491 | -14.0475 | 1.0919 | 540 | 133 | 104 |
| ss_85c | low | 12 | 13.8440 | -14.1096 | 1.0919 | 671 | 113 | 102 |
| ff_0c | high | 2 | 31.0760 | -12.9560 | 1.0919 | not run | 104 | 116 |
| ff_0c | low | 2 | 28.2724 | -12.9031 | 1.0919 | not run | 116 | 120 |
| ff_85c | high | 5 | 27.4586 | -11.9800 | 1.0919 | 668 | 120 | 118 |
| ff_85c | low | 5 | 24.8986 | -12.0024 | 1.0919 | 930 | 122 | 79 |

The codes and figures are exactly those of the runs before the change, and of the 40 uA version at commit 6d97f18. The kick decays are in their rows at all ten runs.

| corner | range | kick_cm | kick_t4 | kick_halves | kick_bias |
|---|---|---|---|---|---|
| tt | high | 0.02966 | 0.09805 | 0.07698 | 0.02398 |
| tt | low | 0.02878 | 0.1 | 0.07718 | 0.02565 |
| ss_0c | high | 0.03493 | 0.07184 | 0.0739 | 0.02537 |
| ss_0c | low | 0.03498 | 0.07223 | 0.07145 | 0.02721 |
| ss_85c | high | 0.0373 | 0.06744 | 0.07346 | 0.04614 |
| ss_85c | low | 0.03761 | 0.06737 | 0.07353 | 0.048 |
| ff_0c | high | 0.02377 | 0.08715 | 0.08288 | 0.01465 |
| ff_0c | low | 0.02328 | 0.08266 | 0.08353 | 0.01604 |
| ff_85c | high | 0.02357 | 0.07957 | 0.07897 | 0.02967 |
| ff_85c | low | 0.02285 | 0.07729 | 0.07959 | 0.03121 |

The tt, ss_85c low and ff_85c figures repeat those of the 40 uA version (`signoff sim signoff/eband_pa.toml kick --corner tt,ss_85c,ff_85c --samples 0 -j 1 --out build/kick` at 6d97f18).

These two full runs have not been repeated at 192091c, which moved only xrd3. The DC trim deck has not been run on this version, and the startup bench at 192091c has two runs that stop where ready rises (see the note on the ready trip), so the detector as it stands is not yet signed off.

# Where the CI's CPU time goes

CI runs `signoff run` on signoff/eband_pa.toml and signoff/pa_core.toml. The system bench makes 27 of its runs (five corners, tt at 0 and 85 C, 20 mismatch samples at tt) and takes about 65% of the CPU, so its time points and Newton iterations decide the total. The figures below say where each bench spends its time at tt, and what came of the changes tried to cut it.

## How the figures were taken

Every figure comes from commit 5cf25f8, or from it with the one change named beside the figure, on the shared 8-core host, with at most three of our runs at a time and one ngspice thread each. Each bench was run once with `signoff sim signoff/eband_pa.toml BENCH --corner tt --samples 0` (system with `--at temp=27`). Its run.sp was then copied to a scratch folder and run again with `ngspice -b run.sp` under the run's own .spiceinit and /usr/bin/time, with `rusage all` after each analysis. The counters (accepted and rejected time points, iterations, analysis, load and factor time) are ngspice's own.

For the windows of the system bench, the scratch copy also had `stop when time > T` at each window's edge, `rusage` and `resume` between them, and `wrdata` of the time vector. Each resume added about 2.5 s of analysis time outside the transient, and that run printed a wrong tail for cell 1 (0.491% against 0.107%), so the window table reads only the transient time, and every other figure comes from runs without stops. CPU is user plus system time from /usr/bin/time, and every comparison is of two decks started together, so that the host's speed cancels.

## System bench at tt

One run has 11,474 equations on KLU. Without stops it took 3,841 accepted and 1,249 rejected time points, 20,814 iterations and 278.5 s of analysis, of which 201.5 s is device load, 38.0 s factoring, 10.5 s solving and 11.7 s truncation error.

| window | accepted | rejected | iterations | transient CPU (s) |
|---|---|---|---|---|
| power-up, 0 to 0.3 us | 360 | 154 | 2,186 | 31.0 |
| idle, 0.3 to 0.95 us | 159 | 56 | 999 | 14.1 |
| trim_start and first clocks, 0.95 to 1.1 us | 93 | 24 | 502 | 7.4 |
| search, 1.1 to 3.1 us | 1,813 | 548 | 10,437 | 155.6 |
| last clocks and high range, 3.1 to 3.3 us | 256 | 84 | 1,511 | 22.2 |
| both ranges and the return, 3.3 to 3.99 us | 358 | 120 | 1,852 | 27.6 |
| tone, 3.99 us to the end | 802 | 263 | 3,327 | 51.0 |
| whole run | 3,841 | 1,249 | 20,814 | 308.9 |

The CPU follows the iterations rather than the time points. A quiet half-period of the clock takes 31 points, and a period in which the code changes takes 70 to 195 in its first half. Between the edges the step stays between 2 and 8 ns, under the 20 ns ceiling, because the truncation error limits it. A quarter of all tries are rejected, all of them on the truncation error, since with `itl4=25` the run took exactly the same 20,814 iterations. Ending the power-up tick at 0.3 us instead of 0.5 us also left the steps unchanged (3,841 points).

## Kick, S-parameter and branch benches at tt

| bench, run | analysis | points (accepted / rejected) | iterations | CPU (s) |
|---|---|---|---|---|
| kick, hirange=1 | operating point of the RF run (KLU, dynamic gmin stepping) | | about 2,400 | 28.4 |
| | RF transient, 1 ps ceiling to 0.83 ns | 1,208 / 334 | | 53.6 |
| | operating point of the bias run | | about 2,400 | 32.0 |
| | bias transient, 2 ns ceiling to 285 ns | 244 / 0 | | 10.3 |
| | whole run | | 9,886 | 126.4 |
| sparam, hirange=1 | four operating points of the search (default solver, noopiter) | | 394 to 406 each | 42.9 |
| | operating point of sp | | 386 | 10.9 |
| | sp, 399 frequencies | | | 59.7 |
| | whole run | | 1,986 | 114.8 |
| branch, hirange=1 | transient, 0.25 ps step to 10.2 ns (1,279 equations, KLU) | 40,775 / 0 | 145,338 | 137.0 |

Half of each kick run is its two operating points, which solve the same DC problem, because both transients start with every kick source at zero. An operating point of the kick deck alone took 2,397 iterations and 25.6 s on KLU, against 382 iterations and 10.2 s on the default solver with noopiter. In the branch run the ceiling sets the step (no rejected points), at 3.6 iterations a point.

## Changes tried

Each pair below was started together, with the changed deck in a scratch copy of the run.sp of 5cf25f8 at tt (hirange=1 for kick, sparam and branch).

| change | bench | CPU before / after (s) | figures that moved at tt | kept |
|---|---|---|---|---|
| clock edges from a tanh of a sine | system | 279.2 / 266.7 | pdc_mw 419.374 to 419.384, pdc_search_mw 492.704 to 492.743, high-range tails 0.107 to 0.110% | yes (c2f0bed) |
| trapezoidal integration | system | 274.6 / 225.1 | gain_db 24.758 to 25.013, range_settle_ns 7.600 to 7.200, pdc_mw 419.374 to 419.353, tails 0.107 to 0.102% | no |
| KLU for the sp sweep only | sparam | 97.8 / 73.0 | none (sparam.dat the same) | no, its operating point fails at ff_85c |
| KLU and gminfactor=100 for every analysis | sparam | 82.4 / 23.5 | none (sparam.dat the same) | no, see below |
| gminfactor=30 on KLU | kick | 128.3 / 89.5 | none (6,246 iterations instead of 9,886) | yes (b4144ac) |
| default solver for the bias run | kick | 126.4 / 202.2 | none | no |
| 0.5 ps step | branch | 137.0 / 77.4 | gain_db 29.729 to 29.602, psat_dbm 12.040 to 12.008, op1db_dbm 7.828 to 7.833, vce_peak_v 1.696 to 1.691 | no |
| one DC sweep over all 16 codes, the search run on its cmp values, instead of four trial operating points | sparam | 1,189 / 1,218 (ss_0c, both ranges, wall time side by side with slow ramps running) | none at any corner (codes and the three figures of all ten runs as in the runs of the same circuit before) | no |

The pulse clock's corners were breakpoints, and after each one ngspice starts again from about a tenth of the last step. The clock is now a tanh of a sine, gated to the same 23 cycles, with edges of 1 ns from 10 to 90% centred where the pulse edges were. The run at tt then took 3,274 time points instead of 3,841 (1,334 instead of 1,813 in the search) and 19,765 iterations instead of 20,814. The saving in CPU is smaller than in points, because the points after a breakpoint converge in one or two iterations. The codes, gain_db and pdc_idle_mw are unchanged at tt. The figures that moved did so by at most 80 ppm, under the run's reltol of 1e-4, because the steps fall elsewhere. With this deck, `signoff sim signoff/eband_pa.toml system --corner ss_85c,ff_0c,ff_85c --samples 0 -j 3` gave codes 12, 2 and 4, gain_db 15.799 at ss_85c, the worst tail 1.755% at ff_85c and the untrimmed error -17.593% at ss_85c, as in the CI run of 30458ec. At c2f0bed, `signoff sim signoff/eband_pa.toml system --corner tt,ss_0c --samples 0 -j 3` gave code 6, gain_db 24.758 and pdc_mw 419.38 at tt, pdc_mw 426.6 at 0 C and 427.32 at 85 C (code 8), and code 9 with 393.25 mW at ss_0c. The first two mismatch samples (`signoff sim signoff/eband_pa.toml system --corner tt --samples 2 --at temp=27 -j 2` at c2f0bed, against scratch copies of the same runs with the pulse clock) gave code 6, the same gain_db (24.7994 and 24.6517) and range_settle_ns, tails within 0.004% of each other (largest 1.257 against 1.260%) and pdc_mw 416.118 against 416.103 and 420.16 in both. The other 18 samples have not been run with it.

The power-up tick (vtick) does not hold the step at 5 ns: in the first 0.55 us only 4 of 475 time points fall on its 5 ns grid, and the step reaches 9.5 ns before 0.05 us and 18 ns between 0.3 and 0.5 us. The run does not stop there, at tt or at the corners above, so the tick is left as it is.

Trapezoidal integration cut the system bench's iterations by 21%, but it raises the tone's gain by a quarter of a dB (gear damps the 83.5 GHz tone at the 0.3 to 0.4 ps steps of the measured cycles) and it is the method that once stopped SG13G2 MOS with "timestep too small". Its pair was the run with `itl4=25`, whose steps are those of the deck as it stands.

KLU for the S-parameter sweep alone (`option klu` in the control block before `sp`, with the search's operating points still on the default solver) cut the sweep from 59.7 to 4.2 s and gave the same sparam.dat. The operating point of sp then needs about 3,000 iterations on KLU, and at ff_85c it failed in both ranges after dynamic gmin stepping, source stepping, true gmin stepping and the transient operating point had each failed (`signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 3` with that change).

The cost of those operating points on KLU is the gmin stepping. ngspice's dynamic gmin stepping divides the added conductance by up to `gminfactor` (10 by default) after each step that converges, and backs off to a smaller factor after one that does not. On KLU many steps fail, and each operating point of the kick deck at tt takes about 2,400 iterations. With a factor of 100 the kick deck's operating point at tt took 380 iterations and 4.1 s instead of 2,397 and 25.6 s, and every node of it lay within 6 uV (18 ppm) of the one reached with 10. The S-parameter deck, on KLU with gminfactor=100 for the search's operating points, the sp operating point and the sweep, gave the same sparam.dat at tt. With that deck, `signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 1` ran all ten runs, with codes 6, 9, 12, 2 and 4 in both ranges and the worst figures of the CI run of 30458ec (s21_min_db 15.234 at ss_85c, s11_max_db -11.962 at ff_85c, mu_min 1.0919), in 317 s of CPU together. In the kick deck a factor of 100 lost the operating point at ss_85c in the high range (the same command for kick). A factor of 30 or 50 reached it at all ten corner runs, with 191 to 998 and 354 to 944 iterations (the operating point alone, in scratch copies), so the kick deck takes 30. With it, the same command ran all ten kick runs, with the worst decays of the CI run of 30458ec (kick_cm 0.03761, kick_t4 0.1, kick_halves 0.08353, kick_bias 0.07596), in 822 s of CPU together.

The kick deck's operating points would also be 2.5 times cheaper on the default solver, but its transients are not: the 244 points of the bias run took 103 s on it against 10 s on KLU. KLU with `gminsteps=0` or `gminsteps=10` lost the operating point, with `pivrel=0.1` gmin and source stepping both failed, and `optran 0 0 0 100n 10u 0` reached it in 1,941 iterations and 25.1 s, no faster.

The branch bench's step sets the waveform's sampling of the 83.5 GHz cycles, so no step above 0.25 ps keeps its figures.

The DC sweep over the codes was meant to start each code from the solution at the code before, so that only its first point and the S-parameter run's own operating point would need gmin stepping. At tt both ranges took 231 and 246 s. At ss_0c, though, three to five of the sweep's points per run still fell back to gmin stepping, as every trial operating point of the deck as it stands does, and the two runs took 1,218 s against 1,189 s for the deck as it stands, started together (`signoff sim signoff/eband_pa.toml sparam --corner ss_0c --samples 0` in two copies of the tree at b98df69, one with the changed deck). The deck was left as it is.

## Mismatch samples without the tone

The 20 mismatch samples serve tail_trim_mismatch, which reads only the tails, and those are taken by 3.7 us. The deck of 5cf25f8 at tt was run three times together, to its end, to 3.99 us (before the tone) and to 3.7 us (`tran` stop changed in scratch copies). The codes and all nine tail figures were the same in the three runs.

| run ends at | time points (accepted / rejected) | iterations | CPU (s) | saving |
|---|---|---|---|---|
| 4.00024 us (as in CI) | 3,841 / 1,249 | 20,814 | 275.4 | |
| 3.99 us | 3,038 / 986 | 17,485 | 230.5 | 16.3% |
| 3.7 us | 2,870 / 928 | 16,607 | 220.6 | 19.9% |

Over the 20 samples at about 268 s each (the middle of the CI run's range), that would be 14.6 CPU-minutes without the tone, or 17.8 with the samples ending at 3.7 us. This has not been built: the samples share the bench of the locked row, and their runs still include the tone.

## The whole CI

The estimate below was made before the bias change, with all three savings. No `signoff run` was made for it. The README's times a run from the CI run of 30458ec (system 27 runs of 238 to 299 s, sparam 10 of 54 to 111 s, kick 10 of 77 to 178 s, branch 5 of 129 to 168 s, model 10 of 60 to 73 s, startup 5 of 25 to 38 s, logic 3 of 17 s, flow 134 s, combiner 10 of about 1 s, the drawn PA cell about 30 s) add up to about 186 CPU-minutes at the middle of each range, against the 187.2 that run took, and the system bench is about 65% of it.

| change | share saved a run | runs | CPU-minutes saved |
|---|---|---|---|
| system, clock edges | 4.5% of 268 s | 27 | 5.4 |
| sparam, KLU and gminfactor=100 | 71% of 82 s | 10 | 9.8 |
| kick, gminfactor=30 | 30% of 127 s | 10 | 6.4 |
| total | | | 21.6 |

The shares are those of the pairs at tt, applied to the middle of each bench's range in CI. From the 191.4 CPU-minutes of the run of e529309, that leaves about 170. At the same average use of the 8 cores as in that run (191.4 CPU-minutes in 30.7 minutes, 6.2 cores busy), that would be about 27 minutes, but no wall time was measured. Mismatch samples without the tone would take CI to about 155 CPU-minutes, and samples that end at 3.7 us to about 152. The larger savings left would move figures, namely trapezoidal integration in the system bench (about 18% of each run).

## After the bias change

The gmin factors were chosen on the circuit of 5cf25f8. On the circuit with the flat supply slope (the trim path's headroom and the bandgap ready trip, commit 3fb052c) the same decks lost operating points. The kick deck with a factor of 30 failed at ff_85c in both ranges (the low range's operating point, the high range's bias run), and with 50 ngspice aborted at ss_85c in the high range, while the deck of 5cf25f8 reached its operating points at ss_85c and ff_85c in both ranges (`signoff sim signoff/eband_pa.toml kick --corner C --samples 0`, in scratch copies of the deck for 50 and 10). The other corners were not run with it before CI. The S-parameter deck on KLU with 100 lost its operating point at ff_85c in the low range. A factor that holds on one circuit and fails on the next is not a saving that CI can rest on, so both decks went back to their settings of 5cf25f8, and of the three savings only the clock's stays.

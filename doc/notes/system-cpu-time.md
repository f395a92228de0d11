# System bench over its CPU budget after the timeline cut

The system bench must take at most 55% of the CPU time of the deck of commit c9142b3 at tt. Both decks were run side by side on this host with `signoff sim signoff/eband_pa.toml system --corner tt --samples 0 --at temp=27`, the old one from a checkout of c9142b3 outside the repository, and timed with /usr/bin/time.

We first cut the timeline only. The bench clock runs only from just before trim_start rises until a clock or two after trim_done (24 pulses, 23 in the final deck), because the power-on reset sets code 6 without a clock. The supply ramp went from 1 to 0.3 us and the run from 5.6 to 4.05 us (4.0 us in the final deck). That run (commit 04afd20) took 228 s against 309 s for the old deck (74%). Its time points, written out in a scratch copy, showed why: each quiet clock cycle still cost about 70 points and each cycle that changes the code about 150, while the tone alone takes about 1,080 points and the power-up about 600.

Two changes to the step control closed the gap. The deck now uses KLU, and the step ceiling is 20 ns instead of 5 ns. A 5 ns tick keeps the old ceiling during power-up, where a 10 ns ceiling once stopped the run, and a 10 ps mark just before the tone makes it start from the same short steps as before. The tone itself keeps its resolution: the same 422 points over the ten measured cycles and 0.38 ps at most between them. The printed figures agree with those of the timeline-only run: trim_code 6, code_untrimmed 6, gain_db 23.931 against 23.930, and pdc_mw 437.73 against 437.70, the small change coming from the high-range window, which now starts 0.15 us after trim_done instead of 0.2 us.

| deck | user + system CPU | share |
|---|---|---|
| c9142b3 | 291.8 s | 100% |
| 47475b0 | 160.4 s | 55.0% |

The margin is nil, and the host's speed varies: an earlier pair on the same host gave 154 against 249 s (62%) for a scratch version with KLU but the 5 ns ceiling. With KLU and the 20 ns ceiling the deck has run at tt and at ss_85c (0 and 85 C), where it gave code 15 and gain_db 15.089 as in the CI run of c080e54. The other corners and the mismatch samples have not been run with it yet.

## Over 150 CPU-minutes with the model bench

The CI run of commit 89867ff, the first with the model, logic and flow benches and the planted combiner fault at the model bench's 0.25 ps step, took 154.1 CPU-minutes against the 150 that CI aims at (144.7 in the run of 800c011, whose fault stopped early at one corner). The system runs alone took 6,133 s of run time there against 5,686 s in the run of 800c011 with the same deck, so the host's speed also moved by about 8%. Time points of that run's deck at tt and 0 C, written out in a scratch copy, gave 3,867 points: 2,100 while the bench clock runs, 1,080 in the tone's 26.7 cycles and 300 in the power-up. Without the tone the deck took 161 s against 201 s.

The tone now settles for ten cycles (120 ps) before its ten measured cycles, not 16.7. gain_db moved from 24.740 to 24.758 dB at tt and from 15.719 to 15.801 dB at ss_85c (`signoff sim signoff/eband_pa.toml system --corner tt --samples 0 --at temp=27`, and ss_85c at 85 C, in a scratch copy of 750e396, whose benches are those of 1acf001). The S-parameter deck lost two operating points that did nothing (the first, which only read vdig, now taken from a .csparam, and the one before sp, which finds its own), with the same figures at tt to five digits.

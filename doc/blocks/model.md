# Amplifier model

The model is a real-number SystemVerilog description of the signal path at 83.5 GHz (rtl/model/compression_pkg.sv and rtl/model/amplifier.sv). It splits the input power four ways, passes each quarter through a branch described by three figures, and adds the four outputs in phase less the combiner loss. It gives the whole amplifier's output 1-dB compression in both ranges and its saturated output, which the specification takes from a model. Its parameters come from short transistor runs of the branch and small-signal runs of the splitter and the combiner, made by the `model` bench at the same corner just before the model runs.

## Branch law

We model each branch as a tone clipped within every RF cycle along a smooth Rapp curve, and keep only the fundamental of the clipped tone. With the output amplitude normalised to the clip level, the instantaneous curve and its fundamental are

```
y(x) = x / (1 + |x|^(2s))^(1/(2s))
F(a) = (1/pi) * integral over one cycle of y(a sin t) sin t dt
```

and the delivered output power for an available input power P_in is

```
a     = (4/pi) * sqrt(G * P_in / P_sat)
P_out = P_sat * (pi/4 * F(a))^2
```

For small drive F(a) = a and P_out = G P_in. For large drive the clipped tone squares up and F(a) approaches 4/pi, so P_out approaches P_sat slowly. That slow approach is what the transistor branch shows between its 3-dB point and the largest output of the run.

The smoothness s is the only shape parameter. The model solves for the s that puts the law's 3-dB point on the measured p3db, by bisection on log s between 0.2 and 20. The 1-dB point then follows from gain, psat and p3db, and it is a prediction, never fitted to the transistor's 1-dB point.

The compression points are referred to the gain at the reference input (-32 dBm available), the drive of the branch run's first step. The branch measurement takes its small-signal gain from that step, where a soft law has already lost some gain, so the model reads its own gain at the same drive. In the low range this moved the model's branch 1-dB point by up to 3 dB (see the note on the model's reference gain).

An envelope Rapp law with the same three figures was tried first and missed the branch 1-dB point by 1.22 dB at ff_0c (see the note on the clipping law).

## Whole amplifier

```
P_branch_in = P_in / (4 * L_split)
P_out       = 4 * P_branch_out / L_comb
```

The model sweeps the input power from the point where each branch sees the reference input, up 80 dB in 0.05 dB steps, in each range. The whole amplifier's 1-dB point is interpolated on that curve against the gain at the start of the sweep. Its psat is the largest output of the sweep. With `+curve=FILE` the model writes both curves in 0.5 dB steps, which the bench leaves as amplifier_curve.txt in its run folder.

Because the combining is linear, the whole amplifier's 1-dB point is the branch's plus 6.02 dB less the combiner loss, and the sweep reproduces that to within 0.02 dB (tests/test_model_fit.py).

## Parameters

Every parameter is a plusarg of the model, written by benches/model.py.

| plusarg | meaning | source |
|---|---|---|
| gain_high_db, gain_low_db | branch small-signal gain | first step of the short branch run, hirange 1 and 0 |
| psat_high_dbm, psat_low_dbm | branch saturated output | largest delivered output of the same run (+1 dBm available, as in the branch bench) |
| p3db_high_dbm, p3db_low_dbm | branch 3-dB point | output where the gain is 3 dB below the first step's |
| splitter_loss_db | splitter loss beyond the 6 dB split | available power of a 50 ohm source over the power into four 100 ohm differential loads, .ac at 83.5 GHz |
| combiner_loss_db | combiner loss beyond the 6 dB combining | power delivered into the four inputs over the output power, four in-phase 100 ohm differential sources into 50 ohm, .ac at 83.5 GHz |
| reference_dbm | reference input of the branch | the first step of the branch run, -32 dBm |

The combiner loss used is the dissipative one. The branch run already delivers its power into the combiner's own port impedance, so the mismatch between that port and 100 ohm is part of the branch figure and must not be counted again. The bench also prints the transducer loss from 100 ohm sources (combiner_transducer_loss_db), which is the figure of the combiner bench, about 0.01 to 0.09 dB higher at 83.5 GHz.

## Bench

The `model` bench is a command bench (benches/model.py) that lists the branch and passive cells, so signoff's netlist carries the extracted pa_core and the schematics of the rest. Every run folder holds the decks, logs and waveforms, and its cells.spice carries pa_core under the heading "pa_core, extracted by Magic". The bench prints a note when the PA cell is a schematic.

1. benches/model_passives.sp runs the splitter and the combiner at 83.5 GHz.
2. benches/model_branch.sp runs the branch in each range, loaded by the combiner exactly as the branch bench does, with 16 power steps of 12 cycles from -32 to +1 dBm and the branch bench's 0.25 ps time step limit.
3. meas/model_fit.py takes gain, 1-dB, 3-dB and largest output from each run.
4. Icarus compiles the model and runs it with those parameters.

The matching networks and the combiner delay the branch output by several cycles, so each step is read over its last 4 cycles only. Read over 10 cycles of a 12-cycle step, the gain came out 0.3 dB low and the 1-dB point 0.6 dB high (see the note on the short steps). At tt the short run gives a branch 1-dB point of 7.91 dBm against 7.83 dBm from the full branch bench.

The bench prints the transistor figures (branch_gain_high_db, branch_op1db_high_dbm and so on), the losses, the model's figures and:

| figure | row | meaning |
|---|---|---|
| op1db_high_dbm | op1db_high | whole amplifier, high range |
| op1db_low_dbm | op1db_low | whole amplifier, low range |
| psat_dbm | psat | whole amplifier, high range |
| branch_error_db | model_agreement | model branch 1-dB point against the transistor's, high range |
| branch_error_low_db | none | the same in the low range, printed only |
| cpu_s | none | CPU time of the bench's simulations and model |

It exits non-zero when an ngspice run reports an error, a figure cannot be taken or the model fails.

## Results

These runs of commit 3c29336 used a 0.5 ps step limit (see the note on the planted combiner fault). With 0.25 ps, at commit 894980c (`signoff sim signoff/eband_pa.toml model --corner tt,ff_85c -j 2`), model_agreement at ff_85c is 0.95 dB and the CPU time of a run 53 s at tt and 59 s at ff_85c, and the datasheet gives the figures of the sign-off run. Runs of commit 3c29336 with `signoff sim signoff/eband_pa.toml model --corner tt,ss_85c -j 2 --samples 0`, then `--corner ff_0c,ff_85c -j 2` and `--corner ss_0c`. Figures are in dBm, dB and seconds. The PA cell is extracted and the other blocks are schematics.

| corner | branch 1-dB, transistor | branch 1-dB, model | branch_error | low-range error | op1db_high | op1db_low | psat | splitter loss | combiner loss | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.91 | 7.69 | 0.22 | 1.26 | 11.40 | 3.18 | 15.74 | 2.35 | 2.31 | 34.6 |
| ss_0c | 7.13 | 7.62 | 0.48 | 1.23 | 11.19 | 2.57 | 14.45 | 2.53 | 2.45 | 39.0 |
| ss_85c | 5.81 | 6.52 | 0.71 | 0.85 | 10.09 | 2.17 | 13.60 | 2.53 | 2.45 | 32.8 |
| ff_0c | 8.73 | 8.24 | 0.49 | 0.90 | 12.03 | 4.98 | 16.46 | 2.37 | 2.24 | 51.5 |
| ff_85c | 8.13 | 7.26 | 0.87 | 1.14 | 11.05 | 3.50 | 16.40 | 2.37 | 2.24 | 45.6 |

Every row is met at every corner (op1db_high at least 8 dBm, op1db_low at least 2 dBm, model_agreement at most 1 dB, and the stretch psat of 12.5 dBm at tt). The tightest are op1db_low at ss_85c (0.17 dB of margin) and model_agreement at ff_85c (0.13 dB). The CPU time was read with two runs at once on a machine that other jobs kept busy, and the two branch runs take about 18 s each of it at ss_0c. A run at tt alone took 38.2 s with the same figures (commit bbdc26e, `signoff sim signoff/eband_pa.toml model --corner tt --samples 0`).

In the low range the branch compresses early and then keeps gaining output as the drive rises, up to nearly the high range's psat, and a one-parameter law through psat and p3db cannot follow both parts. There the model's branch 1-dB point lies 0.85 to 1.26 dB below the transistor's, so op1db_low is pessimistic by about that much. No row holds the low-range agreement.

## Fault

The planted fault combiner_output_resonator (tests/faults/combiner_output_resonator.patch) sizes the combiner's output resonator at four times its capacitance. With it applied to a copy of the tree, the same command at tt and ss_85c gave a combiner loss of 5.49 and 5.94 dB, and op1db_high of 6.88 and 6.21 dBm, so the row fails at both corners.

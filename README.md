# E-band power amplifier on IHP SG13G2

This is a differential, transformer-combined power amplifier for the transmit path of an 81 to 86 GHz backhaul radio, built at transistor level on IHP SG13G2. A 50 ohm single-ended input is split four ways by transformers, amplified in four identical branches of a cascode driver and a cascode PA cell on npn13G2, and combined again into a 50 ohm single-ended output. The PA tail currents are trimmed at power-up by a 4-bit successive-approximation search that compares a replica cell with a reference current. A range pin halves the PA tails for a low output range.

```
             splitter                  four branches                   combiner
rfin --[T1 balun]--+--[T2]--+-- drv_match, drv_core, pa_match, pa_core --+--[T4]--+
 50 ohm            |        +-- drv_match, drv_core, pa_match, pa_core --+        |
                   |                                                              +--[T6 balun]-- rfout
                   +--[T3]--+-- drv_match, drv_core, pa_match, pa_core --+--[T5]--+                50 ohm
                            +-- drv_match, drv_core, pa_match, pa_core --+

iref --> bias (core, 4-bit DAC, range halving, distribution, target mirror) --> ipa1..4, idrv1..4
              |                                   |
              +--> irep --> replica --> comparator --> cmp --> trim controller --> code[3:0], trim_done
              +--> ready ---------------------------------------^      ^ clk, trim_start
```

The splitter and the combiner are each three single-loop transformer 2-way combiners, resonated with cap_cmim, with L-C and C-L-C sections that absorb the routing inductance. The signal path is described in doc/blocks/passives.md and doc/blocks/branch.md, the bias and trim in doc/blocks/bias.md, and the faults met on the way in doc/notes/.

## Results

RESULTS_TABLE

## Use

```
make sim BENCH=system CORNER=tt    # the whole amplifier at the typical corner: power-up, trim, tails, gain
make check                         # unit tests, then signoff run on every configuration, then the pending list
```

`make` builds the trim controller for ngspice (Verilator through `ngspice vlnggen`) into build/cosim. `make sim` runs one bench at one corner with `signoff sim`, which also runs the mismatch samples and temperatures that the bench's rows ask for at that corner. The test command used by CI is `make check`, through `.ci/run`.

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the trim controller inside ngspice |
| IHP SG13G2 PDK under $PDK_ROOT | device models and sg13g2_stdcell SPICE netlists |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to its limit |
| python3 with numpy | the measurements in meas/ and their tests |
| make | the build |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which `make check` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| cells/levels/ | the branch, the whole amplifier and the trim logic wrapper, included by the benches |
| benches/ | ngspice decks, one for each bench of the configuration |
| meas/ | measurements run after a deck: compression, S-parameters, tail currents |
| rtl/ | the trim controller in SystemVerilog and its cosimulation wrapper |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of meas/ (`python3 tests/run.py`), their cases, and the planted faults |
| doc/ | block descriptions, the design review table and the notes on design failures |

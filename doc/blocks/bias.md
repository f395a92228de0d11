# Bias, replica and comparator

Every DC current of the amplifier comes from one VBE/rppd core. A 4-bit DAC scales the core current, and hv PMOS units hand the result out to the four PA cells, the four drivers and the replica. The replica is half a PA cell. The comparator holds its collector current against a mirror of iref, and the successive-approximation search in the trim logic picks the code at which the two agree. Every PA cell then carries twice the replica's tail, because the cells and the replica are built alike and take their ibias from the same PMOS units.

## Core and ready

The core is a self-biased VBE/rppd reference. A PMOS mirror forces equal currents into two npn branches, and the emitter of the second branch sits on a 29.6 kohm rppd across one VBE of the first, so each branch runs at about 25 uA. While the core is off, a weak PMOS pull-up turns on a long NMOS that pulls the mirror's gate line down. Once the core's collector node reaches two VBE, a third NMOS pulls the pull-up's node low and the long NMOS is cut off. Seven PMOS copies leave the core: four full-size ones (102 uA together) feed the DAC reference, and three quarter-size ones feed the ready delay, the vcc detector and the cascode-base stack of the target mirror.

Ready is the AND of two conditions. The first is a core copy in a 380 um rppd with a cmim across it, which rises about 100 ns after the core has started. The second comes from an npn whose base sits on a vcc divider and which trips near 2.1 V, with about 0.15 V of hysteresis from an NMOS across part of its emitter resistor. Two stacked hv NMOS, one for each condition, pull down a weak pull-up on vdig, and an lv inverter on vdig drives the ready pin. The detector's collector node has its filter cap to vcc, not to gnd, so on a fast ramp it starts in the "vcc low" state and its regenerative edge takes about 100 ns (see the notes on the fast ramp and on the ready timestep).

Every npn in the block runs with selft=1e-6. None of them dissipates enough to matter, and the full rth gave NaN thermal nodes during start-up. We do not use selft=0, because in ngspice 45 an npn with rth = 0 takes the temperature of the last self-heating npn evaluated, which moved the core current when the replica switched off (see the note on the rth = 0 temperature error).

## DAC

The DAC reference is one npn13G2 fed by the four core copies, over 0.235 V of rppd, with an emitter-follower beta helper driving the DAC's base line. Every DAC unit is one npn13G2 over 0.3 V of rppd and runs at about a sixteenth of the reference's density, so it sits Vt ln 16 (72 mV) lower in VBE. A quarter of each unit's degeneration is therefore PTAT, and that offsets most of the core's fall with temperature (see the note on the trim window).

The DAC output is 24 fixed units plus the coded legs of 1, 2, 4 and 8 units on code0 to code3. Each coded unit has its own lv NMOS switch in its emitter, driven straight from the code pin. The current into the distribution diode is therefore (24 + code)/30 of its current at code 6, which is 203 uA at the target. Code 6 is nominal, one LSB is 3.3% of the target, and codes 0 and 15 give 0.80 and 1.30 times the current of code 6.

A half-unit leg, one npn with 2.1 units of emitter resistance, hangs on the same base line and sinks into the target mirror's output below its cascode. It raises the comparator threshold by half an LSB of the DAC itself, so the residual after the search is centred at every corner.

## Distribution

The DAC output is the diode of the PMOS distribution, an hv PMOS of W = 80 um over a 4 by 22.5 um rppd. Every output is a group of separate, identical hv PMOS units at 4/9 of the diode (W = 35.6 um, its rppd 9/4 as long), except the driver outputs, whose four units are each 12/13 of the diode. Each unit has its own source resistor, so every fixed ratio is a count of instances.

| output | units | current at the target |
|---|---|---|
| ipa1 to ipa4 | 8 always, 10 more in the high range, 2 PTAT units in the low range | 1.625 mA (0.903 mA low) |
| irep | 9 | 0.8125 mA |
| idrv1 to idrv4 | 4 of 12/13 of the diode | 0.75 mA |

The range pin (buffered by an sg13g2_buf_2 at the top level) drives an lv inverter on vdig and a cross-coupled hv level shifter on vcc. The ten high-range units of each ipa output keep their gates on the DAC output in both ranges. Their drains join at one node, and two hv PMOS switches (W = 200 um, their well on that node) steer the current into the output in the high range and into a 1.2 kohm rppd to ground in the low range. The gate charge of those units never changes, so a range change leaves the DAC output alone, and the low range pays for it with about 9 mW (see the note on the return to the high range). The two PTAT units of each output still have a switched gate line. A transmission gate ties it to the PTAT diode in the low range, and a PMOS parks it at vcc in the high range.

The low range does not halve ibias. The eight-unit PA mirror sits about 107 mV under the pair in VBE, and that drop does not halve with the current, so half the tail needs 0.557 of the high-range ibias. Ten of eighteen units (0.556) give that at tt only. The trim only ever sees the high range, because the replica never changes range, so the low range keeps a systematic offset at the slow and fast corners (see the results below and the note on the low range's offset).

## Target mirror

iref (50 uA) flows into 16 npn units, each over 0.4 V of rppd, with an emitter-follower beta helper and a cmim on the pin. 65 like units sink 203.1 uA from itgt through four cascode npn, whose base sits at two VBE plus 0.4 V on a diode stack fed by a core copy. The cascode keeps the outputs under BVCEO at the high supply. The input side has no cascode, because one there latched the mirror with the pin above vcc (see the note on the target mirror latch). The helper adds a VBE, so the iref pin sits near 1.8 V.

## Replica

The replica is built as pa_core with half of everything that carries current: 4 unit devices a side behind pa_core's 3 ohm ballast, 4 mirror units each with pa_core's own 1.83 kohm rsil emitter resistor, two pa_core tail resistors in series, two pa_core base-feed resistors in series a side, and pa_core's cascode-base divider, bypass and feed at half size. Every drop is then the same as in a cell, so the tail per device follows the cells at every corner. Its devices keep their self-heating so that they run at the cells' temperature. The collectors of both sides join at the out pin, which carries 13 mA at the target into the comparator's sense resistors.

irep enters through an hv PMOS switch (W = 120 um) with its well tied to its source on the bias side, on while enb is low. An NMOS in that place starved the replica at ss_85c through its body effect (see the note on the replica switch). An hv NMOS at the foot of the cascode divider, on en, cuts the divider together with ibias, so the replica draws no current while enable is low.

## Comparator

The replica's output runs through 64 parallel rppd units from vcc and itgt through one more such unit, so both sense nodes sit about 0.5 V below vcc and are equal at the target. The first stage is a large hv NMOS pair (W = 40 um, L = 3 um, for 0.7 mV of offset at one sigma) with a PMOS mirror load and about 200 uA of tail. A PMOS common-source stage follows, and an hv inverter whose PMOS source is on vdig brings the decision down to vdig, since a 2.5 V high turns that PMOS off. An lv inverter on vdig drives cmp. cmp is high when the replica current is above the threshold, which tells the search to clear the trial bit.

The comparator also holds the enable level shifter: an lv inverter on vdig and a cross-coupled hv pair on vcc make en and enb for the replica's switches and the comparator's own bias. While enable is low the bias line is cut and pulled to gnd, and the second stage's output is held low, so cmp rests low instead of floating.

## Ports

| block | port | direction | function |
|---|---|---|---|
| bias | iref | in | 50 uA trim target |
| bias | code0 to code3 | in, vdig logic | DAC code from the controller's output buffers |
| bias | range | in, vdig logic | 1 selects the high range |
| bias | ready | out, vdig logic | core running and vcc above about 2.1 V |
| bias | ipa1 to ipa4 | out | PA cell ibias |
| bias | idrv1 to idrv4 | out | driver ibias |
| bias | irep | out | replica ibias |
| bias | itgt | out, sinks | comparator threshold, 65/16 of iref plus half a DAC unit |
| replica | irep | in | ibias from the bias block |
| replica | out | out | collector current of both halves |
| replica | en, enb | in, vcc logic | enable on vcc, from the comparator's level shifter |
| comparator | irep | in | replica collector current (net repout at the top level) |
| comparator | itgt | in | threshold current |
| comparator | enable | in, vdig logic | from the controller |
| comparator | cmp | out, vdig logic | high when the replica is above the threshold |
| comparator | en, enb | out, vcc logic | enable on vcc, for the replica's switches |
| all | vcc, vdig, gnd | supply | vdig only for the bias block and the comparator |

## Results

All figures are from the schematic. The DC trim deck (benches/trim_dc.sp) holds the bias, the replica, the comparator and four pa_core at their operating points and runs the search in its control block. Without mismatch (`signoff sim corners/trim_mismatch.toml trimdc --corner CORNER --samples 0`, commits f29deea and d5f09db, which agree to four digits) it gives:

| corner | code | untrimmed at code 6 | high range after trim | low range after trim |
|---|---|---|---|---|
| tt | 6 | -0.12% | -0.12% | -0.44% |
| ss_0c | 9 | -10.99% | -1.36% | +0.72% |
| ss_85c | 12 | -17.77% | -0.12% | +2.87% |
| ff_0c | 2 | +16.51% | -0.90% | -4.01% |
| ff_85c | 4 | +8.88% | +0.70% | -2.32% |

Every corner ends between codes 1 and 14, as the trim_window row asks. With 20 mismatch samples (`make trim-mismatch` at d5f09db) the worst of 160 tail errors was 4.00% at tt, with none over 6%, and 7.80% at ss_85c, with 7 over 6%, all in the low range. The ff_85c run at d5f09db was not finished. At f29deea it gave 6.05%, with one value over. The description of the trim with mismatch has the rest of these runs.

Switching the replica and the comparator off saves 36.9, 36.1 and 36.8 mW of vcc power at 0, 27 and 85 C (the same deck at tt, commit d5f09db, with `--at temp=0` and `--at temp=85` for the two ends).

The startup bench has not been run on today's DAC and distribution. In the CI run of c080e54, whose core, start-up and ready circuit differ from today's only in the npn thermal setting and two fewer core copies, settle_us was 0 at tt and 0.031 us at worst (ss_0c). In the recorded slow-ramp run (`make slow-ramp` at commit f950399, with the first circuit's DAC and replica) the vcc detector raised ready at vcc = 2.06 V. Before that, ready showed a single 43 ns pulse while vdig came up ahead of vcc, from the output stage's pull-up, which works on vdig alone. The power-on reset holds the controller through that pulse.

## Probes

| quantity | where |
|---|---|
| core current | node nb of the bias block, one VBE across xrc1 |
| DAC output | node dacout, the gate line of the distribution |
| replica collector current | current into the comparator's irep pin |
| replica tail per device | emitter currents of xce1 to xce8 inside the replica |
| threshold current | itgt pin |

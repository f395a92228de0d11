# Bias, replica and comparator

Every DC current of the amplifier comes from one VBE/rppd core. A 4-bit DAC scales the core current, and hv PMOS units hand the result out to the four PA cells, the four drivers and the replica. The replica is a fifth PA cell, the drawn pa_core itself, on a bias output of its own that is held in the high range. The comparator holds its collector current against a mirror of iref, and the successive-approximation search in the trim logic picks the code at which the two agree. Every PA cell then carries the replica's tail, because the cells and the replica are the same cell and take their ibias from identical outputs of the same gate line.

The bias is split into one function a file, and cells/levels/bias.sp places them:

| block | file | contents |
|---|---|---|
| bias_core | cells/bias_core.sp | VBE/rppd core, start-up, core copies, ready detector and its vdig output |
| trim_dac | cells/trim_dac.sp | DAC reference, 24 fixed and 15 coded units, half-unit threshold leg, distribution diode |
| ptat | cells/ptat.sp | PTAT current for the low range and its gate line |
| bias_out | cells/bias_out.sp | one PA output: 8 units in both ranges, 10 in the high range, 2 PTAT units in the low range, its range switches |
| drv_out | cells/drv_out.sp | one driver output, four units |
| target | cells/target.sp | iref mirror to the comparator's threshold, its cascode and cascode base |
| rep_switch | cells/rep_switch.sp | the replica's ibias switch |
| replica | cells/levels/replica.sp | rep_switch and a pa_core, collectors joined |
| comparator | cells/comparator.sp | sense units, comparator, enable level shifter |

bias_out is placed five times, once for each PA cell and once for the replica, whose range input is tied to vdig. Before any circuit changed, the split was run against the single subcircuit it replaced (see the note on range settling after the split): same codes and tails at all five corners to 0.0001 points.

## Core and ready

The core is a self-biased VBE/rppd reference. A PMOS mirror forces equal currents into two npn branches, and the emitter of the second branch sits on a 27.7 kohm rppd across one VBE of the first, so each branch runs at about 25 uA. A 0.8 Mohm rhigh from vcc into that emitter node takes about 2 uA off the branch at 2.5 V and 4.5%/V of the core current with vcc. The PA cell's own gain rises about 2.9%/V with vcc, because its pair sits under a cascode divider at 0.88 of vcc, and the PMOS copies and outputs add about 1.5%/V, so without the feed-forward the search ended a code high at a low supply (see the description of the trim across the supply). While the core is off, a weak PMOS pull-up turns on a long NMOS that pulls the mirror's gate line down. Once the core's collector node reaches two VBE, a third NMOS pulls the pull-up's node low and the long NMOS is cut off. Six PMOS copies leave the core: four full-size ones (102 uA together) feed the DAC reference, and two quarter-size ones feed the ready delay and the cascode-base stack of the target mirror.

Ready is the AND of two conditions. The first is a core copy in a 380 um rppd with a cmim across it, which rises about 100 ns after the core has started. The second is a bandgap comparator on vcc. A divider puts 0.46 of vcc on the bases of two groups of twelve npn13G2 units, one group through its own emitter resistor, both into a common one, with rhigh collector loads at 20:1. The collectors cross where Vt ln 20 stands across the group's own resistor, which puts the rising trip near 2.28 V at every temperature (2.254 to 2.295 V over the corners). An NMOS pair compares the two collectors, and while vcc is good a PMOS shorts 2.9% of the divider, which gives 60 to 80 mV of hysteresis. Two stacked hv NMOS, one for each condition, pull down a weak pull-up on vdig, and an lv inverter on vdig drives the ready pin. The comparator's output node has its filter cap to vcc, not to gnd, so on a fast ramp it starts in the "vcc low" state. The detector draws about 19 uA (see the note on the ready trip).

Every npn of bias_core, trim_dac, ptat and target runs with selft=1e-6. None of them dissipates enough to matter, and the full rth gave NaN thermal nodes during start-up. We do not use selft=0, because in ngspice 45 an npn with rth = 0 takes the temperature of the last self-heating npn evaluated (see the note on the rth = 0 temperature error).

## DAC

The DAC reference is one diode-connected npn13G2 fed by the four core copies, over 62 mV of rppd, and its base is the DAC's base line. It had an emitter-follower beta helper, whose VBE put the core copies' knee at 2.1 to 2.35 V (see the note on the trim path's headroom). Every DAC unit is one npn13G2 over 0.14 V of rppd at about a fifteenth of the reference's density, so it sits Vt ln 15 (70 mV) lower in VBE. Half of each unit's degeneration is therefore PTAT. The core current falls 0.2%/K and the PA mirror's gain 0.02%/K, and the PTAT half cancels both, so at a fixed code the tails move at most 1.7% over 0 to 85 C (ff, low range, in the runs without mismatch at d956c2b below) and the code that a search finds holds wherever the die sits afterwards. With a quarter PTAT the tails fell about 10% from 0 to 85 C at a fixed code (see the note on the code held across temperature).

The DAC output is 24 fixed units plus coded legs of 1, 2, 4 and 8 units on code0 to code3, each with its own lv NMOS switch in its emitter (W = 2 um, under 3 mV). The current into the distribution diode is (24 + code)/30 of its current at code 6, 203 uA at the target. One LSB is a thirtieth of the core current, so its share of the tail follows the core across the corners. The DC trim deck measures it at the final code from the replica's step to the neighbouring code (its runs without mismatch at d956c2b):

| corner | code | one LSB |
|---|---|---|
| tt | 6 | 3.68% |
| ss_0c | 10 | 3.14% |
| ss_85c | 10 | 3.07% |
| ff_0c | 3 | 4.24% |
| ff_85c | 3 | 4.27% |

A half-unit leg, one npn with 2.28 units of emitter resistance on the same base line, sinks into the target mirror's output below its cascode. It raises the comparator threshold by half an LSB of the DAC itself, so the residual after the search is centred at every corner.

## Distribution

The DAC output is the diode of the PMOS distribution, an hv PMOS of W = 80 um over a 4 by 15 um rppd, 0.2 V at 203 uA. The rppd were a half longer until the outputs ran into their knee at 2.0 V at ss_0c. Every output is a group of separate, identical hv PMOS units at 4/9 of the diode (W = 35.6 um, its rppd 9/4 as long), except the driver outputs, whose four units are each 12/13 of the diode. Each unit has its own source resistor, so every fixed ratio is a count of instances.

| output | block | units | current at the target |
|---|---|---|---|
| ipa1 to ipa4 | bias_out | 8 always, 10 more in the high range, 2 PTAT units in the low range | 1.625 mA (0.90 mA and the PTAT share low) |
| irep | bias_out, range tied high | 18 | 1.625 mA |
| idrv1 to idrv4 | drv_out | 4 of 12/13 of the diode | 0.75 mA |

The range pin reaches the bias through the controller's range latch, which holds it while enable is high (see the logic description), and a buffer at the top level. In each bias_out an lv inverter on vdig and a cross-coupled hv level shifter on vcc drive the switches of that output. The ten high-range units keep their gates on the DAC output in both ranges. Their drains join at one node, and two hv PMOS switches (W = 200 um, their well on that node) steer the current into the output in the high range and into a 1.2 kohm rppd to ground in the low range. The gate charge of those units never changes, so a range change leaves the DAC output alone, and the low range pays for it with about 9 mW (see the note on the return to the high range). The two PTAT units of each output still have a switched gate line. A transmission gate ties it to the PTAT diode in the low range, and a PMOS parks it at vcc in the high range.

The low range does not halve ibias. The eight-unit PA mirror sits about 107 mV under the pair in VBE, and that drop does not halve with the current, so half the tail needs more than half the high-range ibias, and the share moves with rsil against the mirror's fixed offset. The low range takes 8 of the 18 units and two units of a PTAT current over rsil, which falls with wcs rsil and rises with bcs (see the notes on the low range). The PTAT current comes from a Widlar pair in cells/ptat.sp: two diode units at 45 uA against 32 units at 2.7 uA over an 830 ohm rsil, fed from one distribution unit. It was one diode unit against 16 before the replica was enlarged. A single diode unit's VBE set the share alone, and the share's spread over mismatch was 0.6 to 0.9% at one sigma, common to the four cells. A version with four diode units against 64 failed to find its operating point at ss_85c (gmin and source stepping failed, and the transient operating point did not finish in 9 minutes), so two against 32 is used.

## Target mirror

iref (50 uA) flows into 16 npn units, each over 0.4 V of rppd, with an emitter-follower beta helper and a cmim on the pin. 65 like units sink 203.1 uA from itgt through four cascode npn, whose base sits at two VBE plus 0.4 V on a diode stack fed by a core copy. The cascode keeps the outputs under BVCEO at the high supply. The input side has no cascode, because one there latched the mirror with the pin above vcc (see the note on the target mirror latch). The helper adds a VBE, so the iref pin sits near 1.8 V.

## Replica

The replica is a pa_core instance, the drawn cell with its extraction, so its pair, mirror, ballast and parasitics are those of the four cells. Its ibias comes from its own bias_out, the same 18 units as a cell's high range, with the range input tied to vdig. The collectors of both halves join at the out pin, which carries 26 mA at the target into the comparator's sense units. Its devices keep their self-heating, so they run at the cells' temperature.

The ibias enters through rep_switch, an hv PMOS (W = 1920 um, 17 mV at 1.625 mA) with its well tied to its source on the bias side, on while enb is low. An NMOS in that place starved the replica at ss_85c through its body effect (see the note on the replica switch). With ibias cut, the cell carries no current. Its cascode divider is inside the drawn cell and stays on, 1 mA from vcc (2.5 mW) after the search.

The half-size replica used before (4 unit devices a side and 4 mirror units) sat 0.3 to 0.6% below the cells without mismatch at ss_85c and ff_85c, and its gain spread by 0.7% at one sigma over mismatch against 0.4 to 0.5% for the mean of the four cells. The full cell's gain sits within 0.03% of the cells' at every corner without mismatch (the error terms of the runs without mismatch in make trim-mismatch at 3846259), and its tail within 0.2% of theirs (the replica and high-range figures in the table below), the rest being the PMOS output ratio, 0.14% at ss_85c.

## Comparator

The replica's output runs through 128 parallel rppd units from vcc and itgt through one more such unit, so both sense nodes sit about 0.5 V below vcc and are equal at the target. The first stage is a large hv NMOS pair (W = 40 um, L = 3 um) with a PMOS mirror load (W = 40 um, L = 1 um) and about 200 uA of tail. The pair was sized for 0.7 mV of offset at one sigma, but the load adds about as much, and the kit's figures give 1.35 mV for the two, 0.27% of the sense drop (see the note on the comparator's operating point for a larger first stage that was tried). A PMOS common-source stage follows, and an hv inverter whose PMOS source is on vdig brings the decision down to vdig, since a 2.5 V high turns that PMOS off. An lv inverter on vdig drives cmp. cmp is high when the replica current is above the threshold, which tells the search to clear the trial bit.

The comparator also holds the enable level shifter: an lv inverter on vdig and a cross-coupled hv pair on vcc make en and enb for the replica's switch and the comparator's own bias. While enable is low the bias line is cut and pulled to gnd, and the second stage's output is held low, so cmp rests low instead of floating.

## Ports

| block | port | direction | function |
|---|---|---|---|
| bias | iref | in | 50 uA trim target |
| bias | code0 to code3 | in, vdig logic | DAC code from the controller's output buffers |
| bias | range | in, vdig logic | 1 selects the high range, from the controller's range latch |
| bias | ready | out, vdig logic | core running and vcc above about 2.28 V |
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
| comparator | en, enb | out, vcc logic | enable on vcc, for the replica's switch |
| all | vcc, vdig, gnd | supply | vdig only for the bias block and the comparator |

## Results

All figures are from the DC trim deck (benches/trim_dc.sp), which holds the bias, the replica, the comparator and four extracted pa_core at their operating points and runs the search in its control block. Without mismatch, at commit d956c2b (the runs without mismatch of `make trim-mismatch`, `signoff sim corners/trim_mismatch.toml trimdc --corner CORNER --samples 0`):

| corner | code | untrimmed at code 6 | replica | high range after trim | low range after trim |
|---|---|---|---|---|---|
| tt | 6 | +0.60% | +0.58% | +0.60% | +0.40% |
| ss_0c | 10 | -12.35% | +0.26% | +0.28% | -0.19% |
| ss_85c | 10 | -12.27% | +0.11% | +0.13% | +0.47% |
| ff_0c | 3 | +13.02% | +0.28% | +0.31% | +0.47% |
| ff_85c | 3 | +14.37% | +1.58% | +1.60% | +2.19% |

The untrimmed current differs by under 1.4 points between 0 and 85 C at each process corner, so the search ends at the same code at both ends of the range, and every corner ends between codes 1 and 14, as the trim_window row asks. The low range sits within 0.6% of the high range at every corner. The runs with mismatch, the error terms of the loop and their spread are in the description of the trim with mismatch.

The startup bench ramps vcc in 1 us and in 100 us into the bias level with diode loads on every output. At commit 3846259 (`signoff sim signoff/eband_pa.toml startup --corner C --samples 0`) every output settled with its ramp, settle_us 0.019 us at ss_0c and 0 at ff_85c, and ready rose 1.24 us into the fast ramp at ss_0c and 0.86 us at ff_85c. CI runs it at every corner.

## Probes

| quantity | where |
|---|---|
| core current | node nb of bias_core, one VBE across xrc1 |
| DAC output | node dacout of the bias level, the gate line of the distribution |
| replica collector current | current into the comparator's irep pin |
| replica tail per device | emitter currents of xce1 to xce16 of the replica's pa_core (xrep.xcore) |
| threshold current | itgt pin, or the collector currents of the four cascodes in target |

# Bias, replica and comparator

## Design

The bias core is a VBE/rppd reference. A PMOS mirror forces the same current through two npn branches, and the emitter of the second sits on a 29k rppd that carries one VBE of the first, so each branch runs at about 25 uA. A weak pull-up and a long NMOS pull the PMOS gate line down while the core is off. Once the core's collector node reaches two VBE the start-up NMOS is cut off and draws nothing.

Two copies of the core current feed the DAC reference, eight unit npn13G2 with 0.3 V of rppd each and an emitter-follower beta helper on their base line. The same base line drives 26 fixed units, the coded legs (1, 2, 4 and 8 units, each unit with its own low-voltage NMOS switch in the emitter, driven straight from the code pins) and a half-unit leg. The DAC output, 26 + code units, is the diode of the PMOS distribution. Every output is a group of identical hv PMOS units (W = 80 um, 0.3 V of rppd at the source), so every fixed ratio is a count of separate instances.

| output | units | current at the target |
|---|---|---|
| ipa1 to ipa4 | 4 always, 4 more in the high range | 1.625 mA (0.8125 mA low) |
| idrv1 to idrv4 | 4 units of 12/13 size | 0.75 mA |
| irep | 8 | 1.625 mA |
| itgt | 65 npn from iref, plus the half-unit leg | 205.8 uA, sunk from the pin |

The range pin goes through a level shifter to a transmission gate. In the low range it parks the gate line of the second PMOS half of each ipa output at vcc.

The target mirror takes iref into 16 unit npn with 0.4 V of degeneration and a beta helper, and sinks 65 units through a cascode (its base at two VBE plus 0.4 V) into itgt. Because of the helper the iref pin sits at 1.83 V at tt, not at 1.1 V. The half-unit DAC leg is tied to the same cascode, so the comparator threshold is raised by half an LSB of the DAC itself at every corner.

Ready is the AND of two conditions, formed by two stacked hv NMOS that pull down a weak pull-up on vdig, followed by a vdig inverter. The first condition is a copy of the core current in a 195k resistor with a 95 ns RC. The second is an npn on a vcc divider that trips near 2.1 V with about 0.15 V of hysteresis. Its collector node has a filter cap to vcc, so on a fast ramp it starts in the "vcc low" state. Without vcc the ready output is held low by its pull-up, and without vdig it cannot rise, so the order of the supplies does not matter.

The replica is pa_core with a quarter of its pair: one mirror device at the pair's density (ratio 4, fed by irep), four common-emitter unit devices behind the same ballast, four pa_core tail resistors in series, a base feed of four times pa_core's resistance per side and four cascode devices with their base at 0.86 of vcc. Its collectors carry 6.5 mA at the target. The comparator runs that current through 32 parallel rppd units and itgt through one such unit, so both sense nodes sit about 0.5 V below vcc and are equal at the target. The first cut used half a PA cell (13 mA), which put the whole amplifier at 458 mW at tt, so the replica was cut to a quarter (see the note on DC power). A large hv NMOS pair with a PMOS mirror load, a PMOS gain stage and an hv inverter whose source is on vdig bring the decision down to vdig. cmp is high when the replica current is above the threshold.

## Results

All figures are from the schematic, and all but the last paragraph were taken with the first, half-size replica. The trim runs are scratch operating-point decks (bias, replica, comparator, and stand-ins of four npn over rsil on the ipa and idrv outputs), with the successive approximation done in the control block.

| corner | code | replica residual | LSB |
|---|---|---|---|
| tt | 5 | -1.45% | 3.0% |
| ss_85c | 15 | +0.69% | 2.3% |
| ff_0c | 0 | -1.53% | 3.6% |

The window is used from end to end. The core alone spreads from -16.5% (ss_85c) to +18% (ff_0c), and the replica's ratio, which follows pa_core's, adds about -6% at ss_85c and +2.4% at ff_0c. With mismatch on top, a slow or fast die can run out of code.

In the scratch trim deck every output is 0.33% higher in the low range than in the high range at tt, and the core's own current moves by about as much. The shift disappears when the stand-in loads run without self-heating (then it is 0.04%), and we have not found the path by which the loads reach the core.

After a code step the replica current is within a quarter of an LSB in 96 ns at most (tt, steps 6, 8, 4, 6, 7, 6). cmp follows a full-LSB step in under 100 ns and a 0.23% overdrive in 195 ns.

The startup bench gives settle_us = 0 for both ramps at all five corners, except 0.03 us on the fast ramp at ss_0c, because the core current is within 5% before vcc reaches 90%. On the 100 us ramp ready rises at 1.91 V (ff_85c) to 2.27 V (ss_0c), and in a scratch dip of vcc at tt it falls at 1.97 V. With vcc up first and vdig ramped later, ready follows vdig up without a glitch.

Supply currents at tt, code 6, high range:

| block | vcc current |
|---|---|
| bias | 11.72 mA, of which 9.68 mA goes to the cores and 1.65 mA to the replica, plus 0.21 mA of itgt |
| replica | 13.20 mA at the collectors and 0.53 mA in the cascode divider |
| comparator | 0.32 mA |

vdig draws under 1 uA. The three blocks took 64.9 mW from vcc, of which 24.2 mW is the cores' ibias.

The quarter-size replica carries 6.5 mA at its collectors and 0.26 mA in its divider, about 6.9 mA less than the half-size one. At a fixed ibias of 1.625 mA it sits within 0.05% of a quarter of the pa_core tail at tt, 3.2% high at ss_85c and 1.4% low at ff_0c (scratch operating points). The whole-amplifier figures are in the results table of README.md.

## Probes

| quantity | where |
|---|---|
| replica collector current | current into the comparator's irep pin (replica out) |
| replica tail | node tail inside the replica, across xrt1 and xrt2 (19 ohm at tt) |
| target current | itgt pin, 205.8 uA at tt |
| core current | node nb of the bias block, VBE across xrc1 |

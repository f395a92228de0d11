# First replica did not track the PA cell

The first replica had a mirror of four unit devices, each at an eighth of the pair's current density, with 0.2 V of degeneration on both sides. In the scratch run of the replica alone at tt, with 812.5 uA into ibias, the tail carried 8.0 mA, a ratio of 9.8 instead of 16. The mirror devices sat about 54 mV lower in VBE than the pair devices, and with equal drops that difference came straight off the tail node. Raising the mirror drop to 0.3 V brought the ratio to 16.0, but the scratch trim sweep then showed the replica's ratio growing with current (7.7 per PA unit at code 0, 8.3 at code 15), so it could not follow a PA cell whose mirror runs at the pair's density.

The replica is now built like pa_core with half its pair: one mirror device at the pair's density, eight common-emitter devices behind the same ballast, two pa_core tail resistors in series, a base feed of twice pa_core's resistance per side and the same cascode bias at 0.86 of vcc. Its ratio is 8, so irep is eight PMOS units (1.625 mA). With the mirror resistor trimmed to 165 ohm the replica's tail per device matches pa_core's within 0.1% at tt (scratch comparison of the two cells with their nominal ibias).

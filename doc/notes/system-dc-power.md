# DC power over the limit with a half-size replica

The first whole-amplifier run of the system bench at tt (signoff run, schematic) drew 457.7 mW after trim in the high range, against 450 mW. The four PA cells take 28.7 mA each and the drivers 13.3 mA, which with the bias and its ibias outputs is already 193 mA of the 180 mA that 450 mW allows at 2.5 V before the replica. The replica was half a PA cell, 13.2 mA at its collectors and 0.53 mA in its cascode divider.

The replica is now a quarter of a PA cell: four pair devices at the same density and degeneration, its mirror ratio 4 and its divider current halved. The comparator's sense resistor went from 64 to 32 units, so the sense nodes sit at the same level. Its mirror resistor was retuned from 165 to 163 ohm so that, at a fixed ibias of 1.625 mA, the replica carries a quarter of the pa_core tail within 0.05% at tt. In the same scratch operating points the replica then sits 3.2% high at ss_85c and 1.4% low at ff_0c, against 2.0% and 0.9% for the half-size replica. The saving is about 6.9 mA, or 17 mW.

# Replica mirror mismatch is three times the budget rule

The 20-sample mismatch run of bias, replica and comparator at tt (scratch, seeds 1 to 20, successive approximation in the control block) spread the ipa outputs after trim from -4.7% to +5.8% of 1.625 mA. The replica's residual against the target stayed within -1.7% to +1.7%, so nearly all of the spread is the replica's own mirror ratio, about 2.7% at one sigma. The budget rule of 26 mV over the degeneration drop predicts 1.0% for one mirror device against eight.

The rule holds at low current only. A scratch operating point of a unit npn13G2 with 10% more area shows 2.5 mV less VBE at 6 uA but 7.7 mV less at 1.625 mA, where the device is close to high injection. The replica copies pa_core's single mirror device at the pair's density, so it inherits this, and so does each pa_core mirror. We found no replica construction that both tracks pa_core and averages this out within the power budget. More mirror devices at the same density need proportionally more ibias, and a mirror at lower density no longer tracks a cell whose mirror runs at the pair's density.

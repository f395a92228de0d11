# Branch compression hid the combiner's port impedance

The branch bench loaded the PA with a plain 100 ohm resistor, while the combiner bench shows 85 ohm at its inputs with wcs passives and 137 ohm with bcs passives, all four inputs driven. Into 100 ohm the branch met branch_op1db with 5.87 dBm at ss_85c, and the PA cascode peaked at 1.64 V at ff_0c (CI run of 078d5b8).

The bench now loads the branch with the combiner itself, with inputs 2 to 4 copying the branch output through controlled sources, and meas/compression.py takes the delivered power from the output voltage and current. At ss_85c the 85 ohm port drops the 1-dB point to 5.35 dBm, still above 5 dBm. At ff_0c the 137 ohm port raises the cascode's peak collector-emitter voltage to 1.87 V and the 1-dB point to 9.1 dBm (`signoff sim` runs of commit 7fa49ac). The stretch row vce_peak stays pending. The cause is the spread of the combiner's port impedance over the cap_cmim corners, which the loss figure alone never showed.

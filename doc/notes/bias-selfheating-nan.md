# Start-up runs died on a NaN in the npn thermal node

With the ready edge slowed down, the startup bench still failed at three corners out of five (tt, ss_0c and ss_85c, signoff sim of the startup bench). Each run stopped with "timestep too small" after the kit's npn model reported that its temperature limiting function received NaN. The device named in the message changed from run to run (core transistor, vcc detector, cascode bias stack), and small differences between the scratch deck and the signoff deck were enough to move or hide the failure. All of these are bias devices that start from zero current during the ramp.

Every npn13G2 in the bias block now has self-heating off (selft=0). The hottest of them is a target-mirror cascode at about 40 uW, which with the Nx=1 thermal resistance of about 11 K/mW is under 0.5 K, worth less than 0.1% of current. The replica keeps self-heating on, because it has to track the PA cells' temperature.

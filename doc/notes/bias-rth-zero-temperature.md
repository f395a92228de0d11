# Bias core current moved when the replica was switched off

The first run of the DC trim deck at tt (signoff sim of trimdc with --samples 0, on the tree that became commit cf8cf6e) showed every PA tail 3% higher with enable low than with enable high, at the same code. Nothing in the bias block is wired to the replica's switch, yet the core's VBE node moved from 0.731 V to 0.753 V for a 2.9% change of its current.

The cause is in ngspice 45, not in the circuit. An npn13G2 with selft=0 has rth = 0, and such an instance uses the temperature of the last self-heating npn that was evaluated, whatever its own thermal node says. A scratch deck with one diode-connected unit at 25.5 uA (selft=0) next to one self-heating unit at 2 mA gave 0.729 V for the first, against 0.752 V with the hot device turned off and 0.752 V from the same unit alone. With the victim at selft=1, or at selft=1e-6, it read 0.752 V in both cases. In the trim deck the last hot device evaluated was a replica transistor, so the bias block ran about 10 K warm during the search and at ambient after it.

Every npn in bias.sp now has selft=1e-6. That keeps a thermal resistance of a few mK/W, so the devices do not heat and their thermal nodes stay well conditioned from zero current, which was the reason for selft=0 in the first place. The same deck then gave equal tails with enable high and low. Any other block that sets selft=0 next to self-heating devices has the same error.

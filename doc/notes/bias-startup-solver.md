# Start-up bench needs a tighter tolerance from zero supply

With ngspice's default tolerance the 1 us ramp aborted at 0.85 us in the scratch start-up run at tt, when the outputs switched on. The kit's npn self-heating model received a NaN in one of the diode-connected stand-in loads, which jump from zero to 1.6 mA in a few nanoseconds.

The bench now uses gear integration with reltol=1e-4, and its stand-in loads are instantiated with self-heating off (selft=0). The stand-ins only have to present a diode group to the outputs. The bias block's own npn devices needed the same change later, for the same NaN (see the note on the npn thermal node).

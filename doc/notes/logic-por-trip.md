# Power-on reset tripped anywhere from 0.4 to 1.4 V

The first por detector was an lv NMOS with its gate on a vdig divider, against a weak PMOS pull-up. In scratch DC sweeps of vdig at the five corners it either never tripped or tripped near 0.4 V, depending on the pull-up's length, because both devices are in weak inversion over the range that matters. With a 1 Mohm rhigh pull-up instead, the trip moved from 0.91 V (ff_85c) to 1.33 V (ss_0c), which is above the 1.08 V low supply.

The detector is now an npn13G2 whose base sits on the vdig divider, against the same 1 Mohm pull-up. Its trip is one VBE over the divider ratio and does not follow the MOS corners. The same sweeps give 0.91 V at tt, 0.97 V at 0 C and 0.79 V at 85 C, with ss and ff within 2 mV of each other.

# Output balun halves in series unbalance the branches

The first cut of T6 (and of T1 in the splitter) put the two half loops of the single-ended loop in series, from out through the loop's midpoint to gnd. A scratch nodal analysis of the splitter at tt, built from the same lumped coils, showed outputs 1 and 2 of T2 2.2 dB and 8 degrees apart at 83.5 GHz, and the combiner's inputs 1 and 2 differed in the same way.

The cause is the winding capacitance. One end of each differential winding of the balun sits over the hot end of its half loop and the other over a colder point, so the winding capacitance puts a common-mode signal on the interstage route. The next loop (T4, or T2 in the splitter) is grounded at its centre, and it turns that common mode into drive of opposite sign at its two halves.

We fixed it in two steps. The port and the grounded end of the balun loop now sit on opposite sides of the loop, so both halves run from out to gnd in parallel and see the same voltage along their length. That also brings the T6 windings near 1:1 (90 pH over 100 pH). In the same scratch analysis, parallel halves alone still left inputs 1 and 2 at 118 and 88 ohm. The balun windings therefore got a centre tap to gnd, which gives the common mode a low impedance. The ngspice runs at tt now give 103-7j and 94-10j ohm at inputs 1 and 2, and the splitter's outputs stay within 0.8 dB and 2.4 degrees of each other across 81 to 86 GHz at every corner.

# Combiner sized for loss alone left the ports off 100 ohm

The first sizing of the combiner's windings and resonators minimised only the worst loss across 81 to 86 GHz at the three cap_cmim corners. A scratch nodal analysis of that sizing gave 2.66 dB worst loss, but input 1 looked like 139-33j ohm at 83.5 GHz at tt. The PA cell is matched to 100 ohm, so its compression would have been measured into the wrong load.

We resized with a limit on the reflection at the inputs at 83.5 GHz at tt. That cost 0.13 dB of worst loss in the scratch analysis (2.79 dB). The parallel output balun (see the note on balun imbalance) later won it back, and the ngspice runs of the combiner bench now give 2.36 dB at tt, 2.59 dB at worst (ss_85c) and 103-7j ohm at input 1 at tt.

The same sizing drove the branch-side shunt cap of the input pi section down to about 3 fF, which is smaller than the routing's own capacitance. We removed it. Each input route is now an L-C section whose shunt C is the T4 or T5 primary resonator, and the interstage routes keep the full C-L-C form between the T4 or T5 loop resonator and the T6 winding resonator. The E-band SiGe reference ("A differential 4-way power-combining amplifier at E-band in SiGe", section 3) proposes both network types for these routes.

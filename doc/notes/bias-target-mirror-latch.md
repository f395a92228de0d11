# Target mirror latched with a cascoded input

The first target mirror had a cascode device between the iref pin and the diode group, with the beta helper's base on the pin. In the scratch operating point of the bias block at tt the pin settled at 3.3 V, above vcc. The helper had lifted the base line to 2.35 V, every mirror device was saturated, and the input cascode was cut off because the saturated collectors held its emitter up. iref then had no path except the helper's base-collector junction into vcc. This is a stable state, so it can also be reached in silicon.

We removed the input cascode. The diode group's collectors now sit on the pin itself, so any rise of the base line pulls the pin down and the loop has only one operating point. The output keeps its cascode (against BVCEO at the high supply). The 0.4 V emitter degeneration shrinks the Early error from the remaining collector voltage difference to about 0.2%. The pin now sits near 1.8 V instead of 1.1 V, because the helper adds one VBE.

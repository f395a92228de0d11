# PA cell layout: npn13G2 pin strips

The first draft of layout/pa_core.py took the collector of the kit's npn13G2 as the wider Metal1 strip (±0.975 um) and the base as the narrower one (±0.925 um). The kit cell places its base subcell mirrored about the x axis, so in the top cell's frame the collector is the narrower strip at y = 1.01 to 1.25 um and the base the wider one at y = -1.26 to -1.02 um. The kit's KLayout deck (run_drc.py on the uncommitted draft) reported eight M1.b notches of 0.05 um where the mirror units' collector-base strap met the cell's strips. The wires now start from the strips as the cell draws them, and DRC is clean.

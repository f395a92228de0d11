# Density rules fail on the bare controller

The KLayout DRC of the controller's final GDS with the kit's sg13g2_minimal deck gave 15 errors, one for each global and filler density rule (AFil, GFil, M1 to M5 density and fill, TM1 and TM2 density), and nothing else. This was the GDS of `signoff sim signoff/eband_pa.toml flow` at commit 0d35db0, checked with `klayout -b -zz -rd in_gds=build/flow/results/ihp-sg13g2/trim_sar/base/6_final.gds -rd threads=1 -r $FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc`. An earlier run with the flow's metal fill (USE_FILL = 1) still gave 13, since that fill covers neither Activ nor GatPoly and cannot bring a 100 um block to 35% on every metal.

Density is a rule of the whole chip after its own fill, so the flow bench runs the deck with densityRules=false and counts every other rule. The flow adds no metal fill, which is left to the chip's top level.

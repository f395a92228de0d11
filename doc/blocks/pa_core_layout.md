# PA cell layout

The PA cell (pa_core) is drawn by layout/pa_core.py, a klayout.db script that places copies of the kit's npn13G2 cell from sg13g2_pr.gds and IHP's rsil, rppd and cmim PCells, and wires them with plain rectangles and via arrays. `make layout` runs it through `klayout -zz` and writes build/gds/pa_core.gds, which is not committed. Every resistor's width, length and folding is a named constant at the top of the script, so the drawing follows the schematic when a value changes.

![pa_core layout](../pa_core_layout.png)

The picture is made by `make layout-png` (doc/layout_png.py) and shows the drawing layers only.

## Floorplan

The 24 unit devices sit in one row of abutted npn13G2 cells at a 6.7 um pitch. From the left edge to the axis the slots hold the p side and the n side alternately (p n p n p n p n), then four mirror units. The right half is the left half mirrored about the cell's vertical axis, instance by instance, so the p units, the n units and the eight mirror units each have their centroid on the axis. The cascode row sits 15 um above, with one cascode over each pair unit of the same side and no cascode over the mirror.

The nets that join units of one side run as horizontal lanes across the whole row, with Metal2 stubs from each device dropping onto its own lane through a via. Lanes are 3 um apart, because at 0.5 um the extracted coupling between inp and inn was 16 fF.

| lane | layer | position |
|---|---|---|
| outp, outn | TopMetal1, 3 um | above the cascode row |
| casc, cen, cep | Metal3, 1 um | between the rows |
| inp, inn, ibias | Metal3, 1 um | below the unit row |
| tail | Metal1 to Metal3, 2.4 um | under the ballasts |

Each pair unit has its 3 ohm ballast rsil directly below it, and the ballasts end on the tail band, which feeds the tail rsil at the centre. The mirror emitters leave on Metal4, pass over the tail and fan out to eight folded rsil resistors below it, four a side, mirrored like the row. Each is one PCell of five serial segments of 100 um at a 3 um pitch. The outer units jog higher than the inner ones, so no jog crosses a neighbour's drop. The collector of each mirror unit is strapped to its base on Metal1 beside the cell.

The bias bypass cmim (top plate on ibias) is at the left end and is reached from the ibias lane through TopMetal1. The base feeds sit at the lane ends, inp's on the left and inn's on the right. The cascode divider, its feed, the damping resistor and the cascode bypass cmim are at the right end, level with the casc lane, and vcc enters there on a Metal3 pad. A ground frame (Metal1 bands at top and bottom, Metal1 to Metal5 straps at the sides) carries ptap1 ties every 4 um and takes both capacitors' bottom plates.

The cell is 258.0 by 186.2 um (48,029 um2). The mirror resistors take about half of it, and their length is still a placeholder.

## Pins

| pin | layer | place |
|---|---|---|
| inp, inn | Metal3 | left end of their lanes |
| outp, outn | TopMetal1 | left end of their lanes |
| ibias | Metal3 | left end of the ibias lane |
| vcc | Metal3 | pad at the right end |
| gnd | Metal3 | bottom band |

The pair emitters (ep1 to ep16) and the mirror emitters (mire1 to mire8) carry text labels with their schematic names. Netgen then resolves the symmetric nets by name, so the extracted netlist keeps those net names and the device names (xce1, xmir1 and so on) that the benches probe.

## Checks

`signoff run signoff/pa_core.toml` at commit b6d569b passed every check (SIGNOFF PASS).

| check | result |
|---|---|
| drc | zero violations in the kit's KLayout deck (density and antenna rules not run) |
| lvs | Magic and netgen: circuits match |
| tail row, 23 to 29 mA (our own limits) | 25.05 mA at tt, 23.72 mA at ss_85c, 25.54 mA at ff_0c |
| fault layout_mirror_jogs | caught by lvs |

The same deck on the schematic (`signoff sim signoff/pa_core.toml tail --corner CORNER --schematic`, same commit) gave 24.79, 23.52 and 25.22 mA. The 1% difference is the folding of the mirror resistors. Five segments have four more contact ends than one 500 um device, and the schematic with each mirror resistor written as five 100 um segments gave 25.05 mA at tt, the extracted value.

The mirror resistors were then set to 522.5 um in the schematic for a 26.0 mA tail at tt. Drawn at that length in five segments, the extracted tail was 26.15 mA at tt, 0.6% high (`signoff run signoff/pa_core.toml` at commit 92a3cdf), which the trim does not see because the replica is not drawn. The drawn length is therefore 519.5 um (five segments of 103.9 um). The same command then passed with the extracted tail at 26.00 mA at tt, 24.56 mA at ss_85c and 26.55 mA at ff_0c.

The planted fault reverses the order of the jog levels. Three mirror emitters of each half are then shorted together. Identical units hold their emitters at the same voltage anyway, so the tail row cannot see the short and only LVS catches it.

## Wiring capacitance

The schematic carried estimated wire loads of 3 to 5 fF. The extracted cell (`signoff extract signoff/pa_core.toml pa_core` at b6d569b) has much more, nearly all of it from the lanes, which must span the whole interleaved row.

| net | total (fF) | largest parts (fF) |
|---|---|---|
| inp | 24.6 | gnd 9.9, inn 3.8 |
| inn | 27.6 | gnd 10.7, ibias 3.9, inp 3.8 |
| outp | 29.9 | gnd 19.1, outn 8.2 |
| outn | 35.5 | gnd 24.9, outp 8.2 |
| cep | 35.6 | gnd 16.2, cen 7.6, casc 5.2 |
| cen | 35.5 | gnd 15.8, cep 7.6, casc 7.4 |

With the extracted cell in place of the schematic, the branch bench at tt (`signoff sim signoff/eband_pa.toml branch --corner tt --samples 0` at b6d569b) gave an op1db of 4.38 dBm and a gain of 26.04 dB. The same command with `--schematic` at baac4cf, whose schematic is the same, gave 7.32 dBm and 28.94 dB. Both runs had two local edits that are not committed: the layout key of pa_core in signoff/eband_pa.toml, and the bench's probe of the old single mirror node changed to mire1. The input shunt coils and the collector feed coils of pa_match were tuned for the estimated loads, so they must be retuned for the drawn cell before the branch meets its 5 dBm row.

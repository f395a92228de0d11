# S-parameter operating point lost with the bandgap ready detector

With the bandgap ready detector in bias_core, the S-parameter deck's second operating point of the search (code 12 at ss_85c in the low range) failed. Dynamic gmin stepping, true gmin stepping and source stepping each failed, and the transient operating point had not finished after 30 minutes on a busy machine (`signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0` at commit 3fb052c, with the deck of 5cf25f8). The other nine runs passed. With the old detector in a scratch copy of the same tree, the same run reached every operating point.

The detector holds two collector nodes of 87 kohm and 1.75 Mohm and a comparator whose output shorts part of the vcc divider, so its solution folds as the added conductance or the sources are stepped. Gmin stepping passes through that fold when it starts from zero, and source stepping crosses the trip with its hysteresis on the way up.

Three deck settings were tried at ss_85c in the low range, each in a scratch copy: a gmin factor of 3 (the first operating points at tt then failed their stepping as well), a .nodeset that starts the detector in its "vcc good" state (the same failure as before at ss_85c), and plain Newton ahead of the stepping, that is, the deck without noopiter. Only the last reached every operating point, at tt, ss_85c and ff_85c in the low range, with the same codes and S-parameters. The deck therefore runs plain Newton first again, which costs part of the time that noopiter had saved.

## Detectors that gmin stepping can follow, tried and not taken

The cause was found on bias_core alone, with the detector of 2efcd5b, at ss_85c and 2.375 V, in a scratch deck. A B source on every node of the cell drew v(node) times a control voltage, and a DC sweep of that control from 1 mS down to zero followed the solution as gmin stepping does. The tap (143 kohm) and group a's collector (87 kohm) reached their own voltages first, and group b's collector (1.75 Mohm) and emitter node (194 kohm) a decade of conductance later. Meanwhile the pair read "vcc low", its output opened the hysteresis switch, and at about 20 nS the loop jumped back, the tap by 28 mV in one step of 0.02 decades. That fold was there at every code and corner.

Three detectors were built on a side branch, which main's history holds through a merge that keeps main's tree. Each holds the hysteresis switch's gate (nhg) low through gmin, pulled down by an NMOS on vok and up by 60 nA from a 1/400 copy of the core branch, so the switch stays on until gmin is below about 0.1 uS and the loop never changes state on the way down. Each also has a gate resistor in front of xmpa (415 kohm in the first, 1.66 Mohm in the others), so gmin pulls both gates of the pair alike, the mirror's diode on the "vcc good" side (without it ready pulsed high at 1.33 V on the slow ramp at ff_0c), and an inverter skewed to 1.5 V after the pair.

| version | front end | S-parameter deck, noopiter | kick deck | startup bench and mismatch |
|---|---|---|---|---|
| 8230930 | 40 uA divider, npn groups at four times the current | all ten runs at 6d97f18 (the same circuit), codes and figures as before, 99 to 146 s of CPU for the five runs measured | no operating point at ss_85c in the high range (KLU, every stepping failed) | rows met, 20 samples at tt 2.256 to 2.315 V |
| 192091c | the first divider and npn currents, trip set again (xrd1 35 um, xrd3 517 um) | all ten runs at ae3d941 (xrd3 513 um), same codes and figures, 45 to 133 s | all ten runs at ae3d941 | tt and ff_85c stopped where ready rises ("timestep too small" after the kit's npn thermal NaN) |
| 1bc2f65 | as 192091c, with the switch turned on over a few hundred ns by a weak pull-down and a cap to vcc | not run | not run | rows met at every corner (rise 2.263 to 2.302 V, fall 2.174 to 2.204 V); 2 of 20 mismatch samples at tt stopped on the same NaN in the target's xqvb2, one at the trip and one at 0.67 us in the fast ramp |

The kick deck's loss in the first version follows the low-impedance divider on KLU: in scratch copies cut to that operating point it converged with the 4 uA divider, and on the default solver with the 40 uA one. The stops of the last two versions come from the kit's npn thermal node, in devices of the target and the core rather than of the detector, so no size of the detector was found that removes them for certain. The system bench's 20 mismatch samples run the same detector, and one stop there fails CI, so main keeps the first detector and the decks keep plain Newton ahead of the stepping. The runs were `signoff sim signoff/eband_pa.toml sparam|kick|startup --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0` and `signoff sim corners/ready_mismatch.toml startup --corner tt --samples 20`, at the commits named.

# S-parameter operating point lost with the bandgap ready detector

With the bandgap ready detector in bias_core, the S-parameter deck's second operating point of the search (code 12 at ss_85c in the low range) failed. Dynamic gmin stepping, true gmin stepping and source stepping each failed, and the transient operating point had not finished after 30 minutes on a busy machine (`signoff sim signoff/eband_pa.toml sparam --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0` at commit 3fb052c, with the deck of 5cf25f8). The other nine runs passed. With the old detector in a scratch copy of the same tree, the same run reached every operating point.

The detector holds two collector nodes of 87 kohm and 1.75 Mohm and a comparator whose output shorts part of the vcc divider, so its solution folds as the added conductance or the sources are stepped. Gmin stepping passes through that fold when it starts from zero, and source stepping crosses the trip with its hysteresis on the way up.

Three deck settings were tried at ss_85c in the low range, each in a scratch copy: a gmin factor of 3 (the first operating points at tt then failed their stepping as well), a .nodeset that starts the detector in its "vcc good" state (the same failure as before at ss_85c), and plain Newton ahead of the stepping, that is, the deck without noopiter. Only the last reached every operating point, at tt, ss_85c and ff_85c in the low range, with the same codes and S-parameters. The deck therefore runs plain Newton first again, which costs part of the time that noopiter had saved.

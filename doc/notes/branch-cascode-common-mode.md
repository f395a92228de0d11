# Cascode common mode of the branch

The cascode base of each core is a shared node, so the differential signal sees it as a virtual ground and only the common mode depends on its impedance. The first cut bypassed it with 1 pF of cap_cmim behind 28 ohm of rppd. The scratch four-port S-parameter run of the branch at tt, converted to mixed mode, showed a common-mode output reflection of 1.13 near 80 GHz and a common-mode mu of 0.77. At ff_0c, 280 ohm in series still left mu at 0.78 near 54 GHz.

We raised the series resistor to 1.1 kohm in both cores, so the bypass now filters only below about 150 MHz and the divider sets the common-mode impedance of the cascode base. The same run then gave a common-mode mu above 1.08 from 5 to 200 GHz at tt, ff_0c and ff_85c. When the PA divider later moved to 0.86 of vcc with a lower source resistance, the common-mode mu at ff_0c fell to 1.04 near 53 GHz, so the PA cascode bases now take their bias through 200 ohm of rppd from the divider. That brings it to at least 1.17 at every corner. The differential gain and the compression did not move, because the differential mode never sees this node.

The driver's base feed was lowered to 155 ohm a side with 1 pF on its mirror node, which loads both modes at the driver input. That took the differential gain at ff_0c from 37 to 35 dB and added common-mode margin.

# Low range from a PTAT current over rsil

This is the second recorded attempt at the low range's offset at the slow and fast corners. The first, a fixed share of 10 of the 18 PMOS units (see the note on the low range missing 6% with mismatch), was exact at tt only and left the low range +2.99% off at ss_85c and -3.02% at ff_85c after the high range was trimmed (trimdc without mismatch, commit d5f09db, schematic PA cell).

The low range now keeps 8 of the 18 units of the trimmed high-range ibias and adds two units of a current that follows 1/rsil. That current comes from a Widlar stage in the bias block. One distribution unit (90 uA at code 6) feeds one npn13G2 unit, whose base drives 16 units over one 844 ohm rsil resistor, so about 86 uA flows at tt with Vt ln 17 (73 mV) across the resistor. rsil rises by 3100 ppm/K, which nearly cancels the PTAT rise of that voltage, so the current mainly follows the rsil corner. It falls at wcs and rises at bcs, as the mirror's fixed VBE offset asks for. A PMOS diode of the PA unit's size takes the current, and two units in every PA output copy it. Their gate line is switched like the high-range half (a transmission gate from the diode, and a PMOS that parks the line at vcc in the high range). The drivers, the replica and the high range are unchanged, and the high-range figures and codes below are the same as with the 10/18 share on the same PA cell.

## Results

DC trim deck without mismatch (`signoff sim corners/trim_mismatch.toml trimdc --corner C --samples 0`, circuit of commit e518f5c). The offset is the low-range mean error less the high-range mean error.

| corner | code | high range | low range | low-range offset |
|---|---|---|---|---|
| tt | 6 | +0.86% | +0.76% | -0.10% |
| ss_0c | 9 | -0.54% | -0.78% | -0.25% |
| ss_85c | 12 | +0.67% | +1.09% | +0.42% |
| ff_0c | 2 | +0.29% | +0.52% | +0.23% |
| ff_85c | 4 | +1.89% | +2.44% | +0.55% |

The mismatch runs (20 samples at tt, ss_85c and ff_85c) were not run on this circuit. A run of the deck takes 4 to 8 minutes on this machine now that the PA cell is extracted, so the 60 runs did not fit.

## How the share was set

A first sizing fed the Widlar stage from four copies of the core current (102 uA, two npn units at 51 uA and a 613 ohm resistor, 92 uA). It gave offsets of +1.48% (tt), +0.18% (ss_85c) and +2.19% (ff_85c) on the tree before commit 4af2db7. With one unit at 102 uA and 875 ohm (commit 4af2db7) the offsets were +0.31% (tt), -0.29% (ss_0c), -0.72% (ss_85c), +2.16% (ff_0c) and +1.03% (ff_85c). The core current falls with temperature and with rppd, and it enters the Widlar current through the log term at about a quarter of the weight of rsil. It was 16% high at ff_0c and 21% low at ss_85c, which moved the share by about 1% at each. Commit e518f5c therefore feeds the stage from a distribution unit, which the trim holds close to the same current at every corner, and sets the resistor for tt.

Note that the old offsets came from the schematic PA cell, while these runs simulate the drawn and extracted cell. The 10/18 share was not rerun on the extracted cell.

The PTAT current is common to the four cells, and the replica never sees it. Its own mismatch, mostly the single npn unit on the 90 uA side (about 3 mV against 73 mV), moves the low range of every cell together by an estimated 1% at one sigma. The stage adds 176 uA from vcc in both ranges (0.44 mW at 2.5 V).

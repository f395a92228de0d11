# Trim threshold sat below the half-cell target

With the half-size replica and 64 sense units, the first DC trim run at tt (trimdc, --samples 0, tree of commit cf8cf6e) ended with every tail 4% low. The target mirror's 65 outputs carried 3.0 uA each against 3.125 uA into its 16 inputs, so itgt was 198.5 uA instead of 206 uA and the threshold sat 2% under the target instead of half an LSB over it.

The target mirror now has 67 outputs, which gave -0.5% at tt. Once the DAC had its PTAT share and 24 fixed units, the runs at all five corners (commit 58b4f96 less the leg change) showed the threshold about 1% over the target, against the 1.65% that half an LSB asks for. The threshold leg now carries 0.7 of a unit rather than half. With the DAC reference then set for code 6 at tt, the final replica current is within -1.5% and +0.6% of its target at the five corners (trimdc, --samples 0, commit f29deea).

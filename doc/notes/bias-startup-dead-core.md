# Start-up figure printed for a core that never started

To check the bench we removed the start-up transistor from a scratch copy of the bias block and ran the startup deck at tt. The core stayed off and the ipa1 load carried 15 nA of leakage, yet the 100 us ramp printed settle_us = 2.26, because the leakage also crosses 95% of its own final value.

The deck now prints settle_us only when the final load current is above 0.2 mA, a quarter of the low-range ipa. With the start-up removed no figure is printed and the measurements fail, which voids the run as it should.

# Short power steps read too early gave a late 1-dB point

The branch bench steps its power every 25 cycles and reads each step over its last 10. A scratch run at tt with 12-cycle steps, read the same way over their last 10 cycles, gave a gain 0.37 dB lower than the full branch bench and a 1-dB point of 8.41 dBm against 7.83 dBm. The matching networks and the combiner delay the branch output by several cycles, so a window that opens one cycle after the step still holds part of the previous step's output.

The model bench reads each 12-cycle step over its last 4 cycles only. The same scratch run read that way gave 7.89 dBm, and the bench's own run at tt gives 7.91 dBm (commit 3c29336).

# Start-up bench stalled at the ready edge at ss_85c

The startup bench at ss_85c stopped with "timestep too small" in the core's first transistor at 80.1 us of the 100 us ramp. That is the moment the vcc detector trips. Its hysteresis device makes the edge regenerative, and the edge was fast enough to upset the integration of the core nearby.

We put a 0.5 pF cap_cmim on the detector's collector node. The edge now takes about 100 ns (a first 100 fF was not enough at ff_85c), the run completes at every corner with a 0.5 us maximum step, and the cap also filters short dips of vcc so ready does not chatter.

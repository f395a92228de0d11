# Ready rose below the vcc threshold on the fast ramp

In the startup bench at ff_85c, ready rose at 0.67 us of the 1 us ramp, with vcc at 1.75 V, while the vcc detector trips at 1.90 V at that corner. The detector's collector node is pulled up by a copy of the core current, and at the start of a fast ramp that copy is not there yet. The node sat low, so the detector reported vcc as good until the core had charged it. On a slower ramp the same race can make ready pulse high and fall again.

The filter cap on that node now goes to vcc instead of gnd. The node follows vcc up from the first millivolt, so the detector starts in the "vcc low" state. After the change ready rises at 0.86 us (2.25 V) on the fast ramp at ff_85c and makes a single clean edge on the slow ramp at ff_85c and ss_0c.

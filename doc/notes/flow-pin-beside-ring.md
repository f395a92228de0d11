# Clock pin beside the ring's via stack

The first routed runs of the controller spent 4 to 6 minutes of detailed routing on a single Metal3 spacing violation between clk and VDD, where the rest of the flow takes about a minute. The pin placer had put clk on Metal3 at the right edge, one track from the Metal3 pad of the via stack that takes a Metal1 rail up to the TopMetal1 ring. The clock net carries the clock tree's wider spacing, and the router only cleared the violation in its stubborn iterations. The same happened at a lower placement density (0.45).

The pins are now kept to the top and bottom edges (PLACE_PINS_ARGS = -exclude left:* -exclude right:*), where they are on Metal2 and no rail climbs to the ring. Detailed routing then takes about 30 s. The failure was repeated at commit 0d35db0 with `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/repro/pins PROJECT_ROOT=$PWD NUM_CORES=1 PLACE_PINS_ARGS= finish`: clk went to (99.08, 30.66) um on Metal3, and detailed routing took 268 s of CPU where one violation stayed through six iterations and was cleared only in the stubborn iteration numbered 11.

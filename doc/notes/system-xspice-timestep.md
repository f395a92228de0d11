# System bench crawled once the trim logic was in

The first system deck ran for 15 minutes without reaching 0.3 us. A bisection in scratch runs at tt, taking the blocks out one at a time, showed that any XSPICE device made the bias and replica crawl, even a lone adc_bridge on the clock. ngspice then reduces trtol from 7 to 1 for the whole circuit, and every clock edge took about a hundred time points, each costing 70 to 130 ms on the 7,300 equations of the whole amplifier.

The deck now sets `xtrtol=7`, which keeps the default truncation control for the analog part while the logic still runs through d_cosim. A 5 ns scratch run fell from 275 to 69 time points. The timeline was also shortened to 6.4 us of power-up, trim and range changes before the tone.

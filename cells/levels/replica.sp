* replica: a PA cell on its own bias output, collectors into the comparator's sense units
.subckt replica irep out en enb vcc gnd

* The replica is the drawn cell itself, so its pair, mirror and extraction match the four
* cells. Only its ibias is switched. Its cascode divider sits inside the drawn cell and stays
* on after the search (1 mA).
xsw irep ibias enb gnd rep_switch
xcore inp inn out out ibias vcc gnd pa_core

.ends replica

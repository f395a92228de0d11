* one branch: driver and PA cell with their matching
.subckt branch inp inn outp outn ibias_drv ibias_pa vcc gnd
xdrvm inp inn drvinp drvinn drvoutp drvoutn midp midn vcc gnd drv_match
xdrv drvinp drvinn drvoutp drvoutn ibias_drv vcc gnd drv_core
xpam midp midn painp painn paoutp paoutn outp outn vcc gnd pa_match
xpa painp painn paoutp paoutn ibias_pa vcc gnd pa_core
.ends branch

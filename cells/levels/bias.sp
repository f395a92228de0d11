* bias: core, trim DAC, PTAT share, one output a PA cell, driver and replica outputs, target
.subckt bias iref code0 code1 code2 code3 range ready ipa1 ipa2 ipa3 ipa4
+ idrv1 idrv2 idrv3 idrv4 irep itgt vcc vdig gnd

xcore nr nvb ready vcc vdig gnd bias_core
xdac nr code0 code1 code2 code3 dacout co vcc gnd trim_dac
xptat dacout ptg vcc gnd ptat

* PA cell outputs
xout1 ipa1 dacout ptg range vcc vdig gnd bias_out
xout2 ipa2 dacout ptg range vcc vdig gnd bias_out
xout3 ipa3 dacout ptg range vcc vdig gnd bias_out
xout4 ipa4 dacout ptg range vcc vdig gnd bias_out

* The replica's output is a PA output held in the high range
xrepout irep dacout ptg vdig vcc vdig gnd bias_out

* driver outputs
xdrv1 idrv1 dacout vcc gnd drv_out
xdrv2 idrv2 dacout vcc gnd drv_out
xdrv3 idrv3 dacout vcc gnd drv_out
xdrv4 idrv4 dacout vcc gnd drv_out

xtgt iref nvb co itgt vcc gnd target

.ends bias

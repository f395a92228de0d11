* Whole amplifier: splitter, four branches, combiner, bias and trim interface
.include $ROOT/cells/levels/branch.sp
.include $ROOT/cells/levels/bias.sp
.include $ROOT/cells/levels/replica.sp

.subckt eband_pa rfin rfout vcc vdig gnd iref code0 code1 code2 code3 range ready cmp enable

* Signal path
xsplit rfin s1p s1n s2p s2n s3p s3n s4p s4n gnd splitter
xbr1 s1p s1n p1p p1n idrv1 ipa1 vcc gnd branch
xbr2 s2p s2n p2p p2n idrv2 ipa2 vcc gnd branch
xbr3 s3p s3n p3p p3n idrv3 ipa3 vcc gnd branch
xbr4 s4p s4n p4p p4n idrv4 ipa4 vcc gnd branch
xcomb p1p p1n p2p p2n p3p p3n p4p p4n rfout vcc gnd combiner

* Bias and trim loop
xbias iref code0 code1 code2 code3 range_buf ready ipa1 ipa2 ipa3 ipa4 idrv1 idrv2 idrv3 idrv4 irep itgt vcc vdig gnd bias
* The replica and the comparator draw current only while enable is high
xrep irep repout en enb vcc gnd replica
xcmp repout itgt cmp enable en enb vcc vdig gnd comparator

* Range pin buffer on vdig
xbufr range_buf range vdig gnd sg13g2_buf_2

.ends

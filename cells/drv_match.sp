* driver matching
.subckt drv_match inp inn coreinp coreinn coreoutp coreoutn outp outn vcc gnd

* input shunt coils
* Grounding them also gives the floating splitter loop its DC level.
xlinp inp gnd drv_match_coil l=79p
xlinn inn gnd drv_match_coil l=79p

* input series coils and DC block
xlsp inp ins_p drv_match_coil l=31p
xlsn inn ins_n drv_match_coil l=31p
xcip ins_p coreinp cap_cmim w=25u l=25u
xcin ins_n coreinn cap_cmim w=25u l=25u

* collector feed, 106 pH resonates the collector and sets 200 ohm diff at the core
xlop vcc coreoutp drv_match_coil l=106p
xlon vcc coreoutn drv_match_coil l=106p

* series output caps, 37 fF steps 200 ohm down to the 100 ohm port
xcop coreoutp outp cap_cmim w=4.9u l=4.9u
xcon coreoutn outn cap_cmim w=4.9u l=4.9u

* estimated wire loads
cwinsp ins_p gnd 3f
cwinsn ins_n gnd 3f
cwoutp outp gnd 3f
cwoutn outn gnd 3f
.ends drv_match

* coil with Q = 12 at 83.5 GHz and 2 fF winding capacitance
.subckt drv_match_coil a b l=100p
lcoil a mid {l}
rcoil mid b {l*2*3.14159265*83.5e9/12}
cwind a b 2f
.ends drv_match_coil

* PA matching
.subckt pa_match inp inn coreinp coreinn coreoutp coreoutn outp outn vcc gnd

* input shunt coils, 48 pH resonates the pair's input to 50 ohm a side
* Kept at 48 pH on the drawn cell, whose 25 to 28 fF on inp and inn cost less gain than
* a smaller coil's loss would win back.
xlinp inp gnd pa_match_coil l=48p
xlinn inn gnd pa_match_coil l=48p

* input DC block
xcip inp coreinp cap_cmim w=25u l=25u
xcin inn coreinn cap_cmim w=25u l=25u

* collector feed, 70 pH with the series coils below resonates the drawn collector
* lanes (30 to 36 fF) and the devices
xlop vcc coreoutp pa_match_coil l=70p
xlon vcc coreoutn pa_match_coil l=70p

* collector damping
* 4 kohm across the collectors costs 0.2 dB of op1db and lifts the differential
* mu of the branch near 90 GHz at ff_0c from 1.05 to 1.10.
xrdamp coreoutp coreoutn gnd rppd w=1u l=15u

* series output coils
* With the collector capacitance they form a low-pass L section that raises the
* 85 ohm port of the wcs corners to about 95 ohm at the collectors, where the
* slow corners run out of current first. The 137 ohm port of bcs rises much less.
xlsp coreoutp outsp pa_match_coil l=60p
xlsn coreoutn outsn pa_match_coil l=60p

* output DC block
* The collectors sit at vcc through the feed coils, and the caps keep the combiner's
* centre-tapped loop, also at vcc, from sharing the DC current.
xcop outsp outp cap_cmim w=25u l=25u
xcon outsn outn cap_cmim w=25u l=25u

* estimated wire loads
cwinp inp gnd 3f
cwinn inn gnd 3f
cwsp outsp gnd 3f
cwsn outsn gnd 3f
cwoutp outp gnd 5f
cwoutn outn gnd 5f
.ends pa_match

* coil with Q = 12 at 83.5 GHz and 2 fF winding capacitance
.subckt pa_match_coil a b l=100p
lcoil a mid {l}
rcoil mid b {l*2*3.14159265*83.5e9/12}
cwind a b 2f
.ends pa_match_coil

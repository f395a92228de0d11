* PA matching
.subckt pa_match inp inn coreinp coreinn coreoutp coreoutn outp outn vcc gnd

* input shunt coils, 48 pH resonates the pair's input to 50 ohm a side
xlinp inp gnd pa_match_coil l=48p
xlinn inn gnd pa_match_coil l=48p

* input DC block
xcip inp coreinp cap_cmim w=25u l=25u
xcin inn coreinn cap_cmim w=25u l=25u

* collector feed, 131 pH resonates the collector capacitance
xlop vcc coreoutp pa_match_coil l=131p
xlon vcc coreoutn pa_match_coil l=131p

* collector damping
* 4 kohm across the collectors costs 0.2 dB of op1db and lifts the differential
* mu of the branch near 90 GHz at ff_0c from 1.05 to 1.10.
xrdamp coreoutp coreoutn gnd rppd w=1u l=15u

* output DC block
* The collectors sit at vcc through the feed coils, and the caps keep the combiner's
* centre-tapped loop, also at vcc, from sharing the DC current.
xcop coreoutp outp cap_cmim w=25u l=25u
xcon coreoutn outn cap_cmim w=25u l=25u

* estimated wire loads
cwinp inp gnd 3f
cwinn inn gnd 3f
cwoutp outp gnd 5f
cwoutn outn gnd 5f
.ends pa_match

* coil with Q = 12 at 83.5 GHz and 2 fF winding capacitance
.subckt pa_match_coil a b l=100p
lcoil a mid {l}
rcoil mid b {l*2*3.14159265*83.5e9/12}
cwind a b 2f
.ends pa_match_coil

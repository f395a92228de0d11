* one PA cell's bias output, with its range switches
.subckt bias_out out dacout ptg range vcc vdig gnd

* Every output is built from units of 90.3 uA at code 6 (4/9 of the distribution diode,
* its rppd 9/4). The high range takes 18 units. The low range keeps 8 of them and adds two
* units of the PTAT current, because the mirror's fixed VBE offset needs a low-range share
* that falls with wcs rsil and rises with bcs.

* eight units, both ranges
xra1 vcc sa1 gnd rppd w=4u l=33.9u
xma1 out dacout sa1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra2 vcc sa2 gnd rppd w=4u l=33.9u
xma2 out dacout sa2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra3 vcc sa3 gnd rppd w=4u l=33.9u
xma3 out dacout sa3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra4 vcc sa4 gnd rppd w=4u l=33.9u
xma4 out dacout sa4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra5 vcc sa5 gnd rppd w=4u l=33.9u
xma5 out dacout sa5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra6 vcc sa6 gnd rppd w=4u l=33.9u
xma6 out dacout sa6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra7 vcc sa7 gnd rppd w=4u l=33.9u
xma7 out dacout sa7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra8 vcc sa8 gnd rppd w=4u l=33.9u
xma8 out dacout sa8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u

* ten more units, high range
* Their gates stay on dacout in both ranges and their drains are steered instead, so the
* gate charge never moves and the return to the high range leaves dacout alone.
xrb1 vcc sb1 gnd rppd w=4u l=33.9u
xmb1 db dacout sb1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb2 vcc sb2 gnd rppd w=4u l=33.9u
xmb2 db dacout sb2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb3 vcc sb3 gnd rppd w=4u l=33.9u
xmb3 db dacout sb3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb4 vcc sb4 gnd rppd w=4u l=33.9u
xmb4 db dacout sb4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb5 vcc sb5 gnd rppd w=4u l=33.9u
xmb5 db dacout sb5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb6 vcc sb6 gnd rppd w=4u l=33.9u
xmb6 db dacout sb6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb7 vcc sb7 gnd rppd w=4u l=33.9u
xmb7 db dacout sb7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb8 vcc sb8 gnd rppd w=4u l=33.9u
xmb8 db dacout sb8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb9 vcc sb9 gnd rppd w=4u l=33.9u
xmb9 db dacout sb9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb10 vcc sb10 gnd rppd w=4u l=33.9u
xmb10 db dacout sb10 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u

* two PTAT units, low range
xrc1 vcc sc1 gnd rppd w=4u l=33.9u
xmc1 out gp sc1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrc2 vcc sc2 gnd rppd w=4u l=33.9u
xmc2 out gp sc2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwout out gnd 50f

* range to vcc level
xrgp rangeb range vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xrgn rangeb range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u
xlsa rhb range gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; wide, as range drives the gate with 1.08 V at least
xlsb rh rangeb gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xlsc rhb rh vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xlsd rh rhb vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* switch drivers, two inverters a side so each steering switch is driven from one side of the
* level shifter; the second inverter is twice the first to drive the 200 um switch gate
xpa1 pa rhb vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xpa2 pa rhb gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xpb1 pg pa vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=9.2u ps=17.2u
xpb2 pg pa gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xda1 da rh vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xda2 da rh gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xdb1 dg da vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=9.2u ps=17.2u
xdb2 dg da gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* drain steering, out in the high range, dump in the low range
* The switch whose gate falls turns on first, because the level shifter pulls one side down
* before the other rises, so db always has a path. A gap of a nanosecond let 0.9 mA charge db
* toward vcc and took the units out of saturation.
xsp out pg db db sg13_hv_pmos w=200u l=0.45u ng=20 ad=60p as=60p pd=400u ps=400u ; well on db, 90 mV at ss_85c where out sits at 1.25 V
xsd dump dg db db sg13_hv_pmos w=200u l=0.45u ng=20 ad=60p as=60p pd=400u ps=400u ; as xsp, so db sits at the same level in both ranges
xrdump dump gnd gnd rppd w=4u l=19u ; 1.2 kohm puts dump near out's high-range level, so db moves under 0.1 V
cwgate dacout gnd 40f ; gate line to the ten units

* PTAT gate switch, gp parked at vcc in the high range
* Steering these two units would cost 1.7 mW in the high range, and ptg never reaches dacout,
* so only the change to the low range waits for gp (about 23 ns at tt).
xtpn ptg rhb gp gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtpp ptg rh gp vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xgpu gp rhb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
cwgp gp gnd 25f

.ends bias_out

* one PA cell's bias output, with its range switches
.subckt bias_out out dacout ptg range vcc vdig gnd

* Every output is built from units of 90.3 uA at code 6 (4/9 of the distribution diode,
* its rppd 9/4). The high range takes 18 units. The low range keeps 8 of them and adds two
* units of the PTAT current, because the mirror's fixed VBE offset needs a low-range share
* that falls with wcs rsil and rises with bcs.

* eight units, both ranges
xra1 vcc sa1 gnd rppd w=4u l=50.8u
xma1 out dacout sa1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra2 vcc sa2 gnd rppd w=4u l=50.8u
xma2 out dacout sa2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra3 vcc sa3 gnd rppd w=4u l=50.8u
xma3 out dacout sa3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra4 vcc sa4 gnd rppd w=4u l=50.8u
xma4 out dacout sa4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra5 vcc sa5 gnd rppd w=4u l=50.8u
xma5 out dacout sa5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra6 vcc sa6 gnd rppd w=4u l=50.8u
xma6 out dacout sa6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra7 vcc sa7 gnd rppd w=4u l=50.8u
xma7 out dacout sa7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xra8 vcc sa8 gnd rppd w=4u l=50.8u
xma8 out dacout sa8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u

* ten more units, high range
xrb1 vcc sb1 gnd rppd w=4u l=50.8u
xmb1 out gb sb1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb2 vcc sb2 gnd rppd w=4u l=50.8u
xmb2 out gb sb2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb3 vcc sb3 gnd rppd w=4u l=50.8u
xmb3 out gb sb3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb4 vcc sb4 gnd rppd w=4u l=50.8u
xmb4 out gb sb4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb5 vcc sb5 gnd rppd w=4u l=50.8u
xmb5 out gb sb5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb6 vcc sb6 gnd rppd w=4u l=50.8u
xmb6 out gb sb6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb7 vcc sb7 gnd rppd w=4u l=50.8u
xmb7 out gb sb7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb8 vcc sb8 gnd rppd w=4u l=50.8u
xmb8 out gb sb8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb9 vcc sb9 gnd rppd w=4u l=50.8u
xmb9 out gb sb9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrb10 vcc sb10 gnd rppd w=4u l=50.8u
xmb10 out gb sb10 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u

* two PTAT units, low range
xrc1 vcc sc1 gnd rppd w=4u l=50.8u
xmc1 out gp sc1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrc2 vcc sc2 gnd rppd w=4u l=50.8u
xmc2 out gp sc2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwout out gnd 50f

* range to vcc level
xrgp rangeb range vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xrgn rangeb range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u
xlsa rhb range gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; wide, as range drives the gate with 1.08 V at least
xlsb rh rangeb gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xlsc rhb rh vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xlsd rh rhb vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* gate switches
xtgn dacout rh gb gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtgp dacout rhb gb vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xgbu gb rh vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; parks gb at vcc in the low range
cwgb gb gnd 40f
xtpn ptg rhb gp gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtpp ptg rh gp vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xgpu gp rhb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; parks gp at vcc in the high range
cwgp gp gnd 25f

.ends bias_out

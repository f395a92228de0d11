* bias core, trim DAC and distribution
.subckt bias iref code0 code1 code2 code3 range ready ipa1 ipa2 ipa3 ipa4
+ idrv1 idrv2 idrv3 idrv4 irep itgt vcc vdig gnd

* Tail error of each PA cell after trim, one sigma, N = 8 mirror units and a half-cell
* replica (architecture, bias and trim). Quantisation adds up to half an LSB. The trim only
* sees the high range, so the low range relies on its PTAT share to stay within about 1%
* at the corners. The PTAT current is common to the four cells, and its own mismatch adds
* an estimated 1% at one sigma (3 mV on its 73 mV) to the low range of all of them at once.
*
*   part                                        high range   low range
*   cell: 16 pair devices, 8 mirror units          0.66         0.88
*   replica: 8 pair devices, 4 mirror units        0.93         0.93
*   target mirror, comparator, sense, PMOS units   0.39         0.39

* Every npn here has its thermal resistance scaled down by a million (selft=1e-6), so none
* heats. None dissipates more than 50 uW, under 0.6 K, and the kit's thermal node turned NaN
* when they started from zero current with the full rth. selft=0 is not used: in ngspice 45
* an npn with rth = 0 takes the temperature of the last self-heating npn evaluated, which
* moved the core current by 3% when the replica was switched off.

* self-biased VBE/rppd core, 25 uA a branch
xmc1 na nc vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=6p as=6p pd=40.6u ps=40.6u ; 0.35 V overdrive at 25 uA
xmc2 nc nc vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=6p as=6p pd=40.6u ps=40.6u
xqc1 na nb gnd gnd npn13G2 Nx=1 selft=1e-6
xqc2 nc na nb gnd npn13G2 Nx=1 selft=1e-6
xrc1 nb gnd gnd rppd w=0.5u l=56.3u ; 29.6k, 25 uA from one VBE
xcc na gnd cap_cmim w=12u l=12u ; loop compensation

* start-up, off once na reaches two VBE
xmsp ns gnd vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; about 2 uA pull-up
xmsk ns na gnd gnd sg13_hv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmss nc ns gnd gnd sg13_hv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long, to limit the kick to about 50 uA

* core copies
xmcd1 nr nc vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=6p as=6p pd=40.6u ps=40.6u
xmcd2 nr nc vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=6p as=6p pd=40.6u ps=40.6u
xmcd3 nr nc vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=6p as=6p pd=40.6u ps=40.6u
xmcd4 nr nc vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=6p as=6p pd=40.6u ps=40.6u
xmcr1 rc nc vcc vcc sg13_hv_pmos w=5u l=2u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xmcr2 nw nc vcc vcc sg13_hv_pmos w=5u l=2u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xmcv nvb nc vcc vcc sg13_hv_pmos w=5u l=2u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u

* ready: core running and vcc above about 2.1 V
xrrc rc gnd gnd rppd w=0.5u l=380u
xcrc rc gnd cap_cmim w=18u l=18u ; ready delay, about 100 ns
xrd1 vcc nv gnd rppd w=0.5u l=240u
xrd2 nv gnd gnd rppd w=0.5u l=160u ; divider sets the trip point
xqv nw nv ne gnd npn13G2 Nx=1 selft=1e-6
xre1 ne ne2 gnd rppd w=0.5u l=23u
xre2 ne2 gnd gnd rppd w=0.5u l=15u
xcnw nw vcc cap_cmim w=18u l=18u ; to vcc, so vok starts low on a fast ramp, and it slows the regenerative edge
xmh ne2 vok gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; hysteresis, about 0.15 V
xmvp vok nw vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmvn vok nw gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* ready output on vdig
xmyp ny gnd vdig vdig sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak pull-up, under 1 uA
xmy1 ny rc nm gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmy2 nm vok gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmyi ready ny vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xmyn ready ny gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u
cwready ready gnd 20f ; wire to the trim logic

* DAC reference, one unit at 16 times the density of a DAC unit
* The DAC units sit Vt ln 16 (72 mV) below it in VBE, so a quarter of their 0.3 V of
* degeneration is PTAT and offsets most of the core's fall with temperature.
xqr1 nr nd er1 gnd npn13G2 Nx=1 selft=1e-6
xrr1 er1 gnd gnd rppd w=2u l=17.4u ; 0.235 V at 102 uA, for code 6 at tt
xqf vcc nr nd gnd npn13G2 Nx=1 selft=1e-6
xrf nd gnd gnd rppd w=0.5u l=96u ; 20 uA for the helper
xcnr nr gnd cap_cmim w=8u l=8u
cwnd nd gnd 100f ; base line along the DAC

* DAC fixed part, 24 units
* With the PTAT share the codes at the five corners spread over about 10 LSB. 24 fixed
* units put them between 2 and 12, inside the window with a code to spare at each end.
xqa1 dacout nd ea1 gnd npn13G2 Nx=1 selft=1e-6
xra1 ea1 gnd gnd rppd w=0.5u l=91.2u
xqa2 dacout nd ea2 gnd npn13G2 Nx=1 selft=1e-6
xra2 ea2 gnd gnd rppd w=0.5u l=91.2u
xqa3 dacout nd ea3 gnd npn13G2 Nx=1 selft=1e-6
xra3 ea3 gnd gnd rppd w=0.5u l=91.2u
xqa4 dacout nd ea4 gnd npn13G2 Nx=1 selft=1e-6
xra4 ea4 gnd gnd rppd w=0.5u l=91.2u
xqa5 dacout nd ea5 gnd npn13G2 Nx=1 selft=1e-6
xra5 ea5 gnd gnd rppd w=0.5u l=91.2u
xqa6 dacout nd ea6 gnd npn13G2 Nx=1 selft=1e-6
xra6 ea6 gnd gnd rppd w=0.5u l=91.2u
xqa7 dacout nd ea7 gnd npn13G2 Nx=1 selft=1e-6
xra7 ea7 gnd gnd rppd w=0.5u l=91.2u
xqa8 dacout nd ea8 gnd npn13G2 Nx=1 selft=1e-6
xra8 ea8 gnd gnd rppd w=0.5u l=91.2u
xqa9 dacout nd ea9 gnd npn13G2 Nx=1 selft=1e-6
xra9 ea9 gnd gnd rppd w=0.5u l=91.2u
xqa10 dacout nd ea10 gnd npn13G2 Nx=1 selft=1e-6
xra10 ea10 gnd gnd rppd w=0.5u l=91.2u
xqa11 dacout nd ea11 gnd npn13G2 Nx=1 selft=1e-6
xra11 ea11 gnd gnd rppd w=0.5u l=91.2u
xqa12 dacout nd ea12 gnd npn13G2 Nx=1 selft=1e-6
xra12 ea12 gnd gnd rppd w=0.5u l=91.2u
xqa13 dacout nd ea13 gnd npn13G2 Nx=1 selft=1e-6
xra13 ea13 gnd gnd rppd w=0.5u l=91.2u
xqa14 dacout nd ea14 gnd npn13G2 Nx=1 selft=1e-6
xra14 ea14 gnd gnd rppd w=0.5u l=91.2u
xqa15 dacout nd ea15 gnd npn13G2 Nx=1 selft=1e-6
xra15 ea15 gnd gnd rppd w=0.5u l=91.2u
xqa16 dacout nd ea16 gnd npn13G2 Nx=1 selft=1e-6
xra16 ea16 gnd gnd rppd w=0.5u l=91.2u
xqa17 dacout nd ea17 gnd npn13G2 Nx=1 selft=1e-6
xra17 ea17 gnd gnd rppd w=0.5u l=91.2u
xqa18 dacout nd ea18 gnd npn13G2 Nx=1 selft=1e-6
xra18 ea18 gnd gnd rppd w=0.5u l=91.2u
xqa19 dacout nd ea19 gnd npn13G2 Nx=1 selft=1e-6
xra19 ea19 gnd gnd rppd w=0.5u l=91.2u
xqa20 dacout nd ea20 gnd npn13G2 Nx=1 selft=1e-6
xra20 ea20 gnd gnd rppd w=0.5u l=91.2u
xqa21 dacout nd ea21 gnd npn13G2 Nx=1 selft=1e-6
xra21 ea21 gnd gnd rppd w=0.5u l=91.2u
xqa22 dacout nd ea22 gnd npn13G2 Nx=1 selft=1e-6
xra22 ea22 gnd gnd rppd w=0.5u l=91.2u
xqa23 dacout nd ea23 gnd npn13G2 Nx=1 selft=1e-6
xra23 ea23 gnd gnd rppd w=0.5u l=91.2u
xqa24 dacout nd ea24 gnd npn13G2 Nx=1 selft=1e-6
xra24 ea24 gnd gnd rppd w=0.5u l=91.2u

* DAC coded legs, one switch a unit
* code0
xqb0_1 dacout nd eb0_1 gnd npn13G2 Nx=1 selft=1e-6
xrb0_1 eb0_1 sb0_1 gnd rppd w=0.5u l=91.2u
xsb0_1 sb0_1 code0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u ; under 5 mV drop
* code1
xqb1_1 dacout nd eb1_1 gnd npn13G2 Nx=1 selft=1e-6
xrb1_1 eb1_1 sb1_1 gnd rppd w=0.5u l=91.2u
xsb1_1 sb1_1 code1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb1_2 dacout nd eb1_2 gnd npn13G2 Nx=1 selft=1e-6
xrb1_2 eb1_2 sb1_2 gnd rppd w=0.5u l=91.2u
xsb1_2 sb1_2 code1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
* code2
xqb2_1 dacout nd eb2_1 gnd npn13G2 Nx=1 selft=1e-6
xrb2_1 eb2_1 sb2_1 gnd rppd w=0.5u l=91.2u
xsb2_1 sb2_1 code2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb2_2 dacout nd eb2_2 gnd npn13G2 Nx=1 selft=1e-6
xrb2_2 eb2_2 sb2_2 gnd rppd w=0.5u l=91.2u
xsb2_2 sb2_2 code2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb2_3 dacout nd eb2_3 gnd npn13G2 Nx=1 selft=1e-6
xrb2_3 eb2_3 sb2_3 gnd rppd w=0.5u l=91.2u
xsb2_3 sb2_3 code2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb2_4 dacout nd eb2_4 gnd npn13G2 Nx=1 selft=1e-6
xrb2_4 eb2_4 sb2_4 gnd rppd w=0.5u l=91.2u
xsb2_4 sb2_4 code2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
* code3
xqb3_1 dacout nd eb3_1 gnd npn13G2 Nx=1 selft=1e-6
xrb3_1 eb3_1 sb3_1 gnd rppd w=0.5u l=91.2u
xsb3_1 sb3_1 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb3_2 dacout nd eb3_2 gnd npn13G2 Nx=1 selft=1e-6
xrb3_2 eb3_2 sb3_2 gnd rppd w=0.5u l=91.2u
xsb3_2 sb3_2 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb3_3 dacout nd eb3_3 gnd npn13G2 Nx=1 selft=1e-6
xrb3_3 eb3_3 sb3_3 gnd rppd w=0.5u l=91.2u
xsb3_3 sb3_3 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb3_4 dacout nd eb3_4 gnd npn13G2 Nx=1 selft=1e-6
xrb3_4 eb3_4 sb3_4 gnd rppd w=0.5u l=91.2u
xsb3_4 sb3_4 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb3_5 dacout nd eb3_5 gnd npn13G2 Nx=1 selft=1e-6
xrb3_5 eb3_5 sb3_5 gnd rppd w=0.5u l=91.2u
xsb3_5 sb3_5 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb3_6 dacout nd eb3_6 gnd npn13G2 Nx=1 selft=1e-6
xrb3_6 eb3_6 sb3_6 gnd rppd w=0.5u l=91.2u
xsb3_6 sb3_6 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb3_7 dacout nd eb3_7 gnd npn13G2 Nx=1 selft=1e-6
xrb3_7 eb3_7 sb3_7 gnd rppd w=0.5u l=91.2u
xsb3_7 sb3_7 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xqb3_8 dacout nd eb3_8 gnd npn13G2 Nx=1 selft=1e-6
xrb3_8 eb3_8 sb3_8 gnd rppd w=0.5u l=91.2u
xsb3_8 sb3_8 code3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
cwcode code0 gnd 10f
cwcode1 code1 gnd 10f
cwcode2 code2 gnd 10f
cwcode3 code3 gnd 10f

* half-unit leg for the comparator threshold
xqh co nd eh gnd npn13G2 Nx=1 selft=1e-6
xrh eh gnd gnd rppd w=0.5u l=193u ; 2.1 units of resistance give half the current

* distribution diode, one unit of 203 uA at code 6
xrdd vcc sdd gnd rppd w=4u l=22.5u
xmdd dacout dacout sdd vcc sg13_hv_pmos w=80u l=1u ng=8 ad=24p as=24p pd=161u ps=161u ; 0.35 V overdrive, 0.5 mV sigma
cwdac dacout gnd 300f ; gate line across the distribution

* Every PA output and irep is built from one unit of 90.3 uA at code 6 (4/9 of the diode,
* its rppd 9/4). A PA output has 18 units in the high range. The low range keeps 8 of them
* and adds two units of the PTAT current below, because the mirror's fixed VBE offset needs
* a low-range share that falls with wcs rsil and rises with bcs.
* ipa1: eight units always, ten more in the high range, two PTAT units in the low range
xrpa1a1 vcc spa1a1 gnd rppd w=4u l=50.8u
xmpa1a1 ipa1 dacout spa1a1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1a2 vcc spa1a2 gnd rppd w=4u l=50.8u
xmpa1a2 ipa1 dacout spa1a2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1a3 vcc spa1a3 gnd rppd w=4u l=50.8u
xmpa1a3 ipa1 dacout spa1a3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1a4 vcc spa1a4 gnd rppd w=4u l=50.8u
xmpa1a4 ipa1 dacout spa1a4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1a5 vcc spa1a5 gnd rppd w=4u l=50.8u
xmpa1a5 ipa1 dacout spa1a5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1a6 vcc spa1a6 gnd rppd w=4u l=50.8u
xmpa1a6 ipa1 dacout spa1a6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1a7 vcc spa1a7 gnd rppd w=4u l=50.8u
xmpa1a7 ipa1 dacout spa1a7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1a8 vcc spa1a8 gnd rppd w=4u l=50.8u
xmpa1a8 ipa1 dacout spa1a8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b1 vcc spa1b1 gnd rppd w=4u l=50.8u
xmpa1b1 ipa1 gb spa1b1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b2 vcc spa1b2 gnd rppd w=4u l=50.8u
xmpa1b2 ipa1 gb spa1b2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b3 vcc spa1b3 gnd rppd w=4u l=50.8u
xmpa1b3 ipa1 gb spa1b3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b4 vcc spa1b4 gnd rppd w=4u l=50.8u
xmpa1b4 ipa1 gb spa1b4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b5 vcc spa1b5 gnd rppd w=4u l=50.8u
xmpa1b5 ipa1 gb spa1b5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b6 vcc spa1b6 gnd rppd w=4u l=50.8u
xmpa1b6 ipa1 gb spa1b6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b7 vcc spa1b7 gnd rppd w=4u l=50.8u
xmpa1b7 ipa1 gb spa1b7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b8 vcc spa1b8 gnd rppd w=4u l=50.8u
xmpa1b8 ipa1 gb spa1b8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b9 vcc spa1b9 gnd rppd w=4u l=50.8u
xmpa1b9 ipa1 gb spa1b9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1b10 vcc spa1b10 gnd rppd w=4u l=50.8u
xmpa1b10 ipa1 gb spa1b10 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1c1 vcc spa1c1 gnd rppd w=4u l=50.8u
xmpa1c1 ipa1 gp spa1c1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa1c2 vcc spa1c2 gnd rppd w=4u l=50.8u
xmpa1c2 ipa1 gp spa1c2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwpa1 ipa1 gnd 50f

* ipa2: eight units always, ten more in the high range, two PTAT units in the low range
xrpa2a1 vcc spa2a1 gnd rppd w=4u l=50.8u
xmpa2a1 ipa2 dacout spa2a1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2a2 vcc spa2a2 gnd rppd w=4u l=50.8u
xmpa2a2 ipa2 dacout spa2a2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2a3 vcc spa2a3 gnd rppd w=4u l=50.8u
xmpa2a3 ipa2 dacout spa2a3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2a4 vcc spa2a4 gnd rppd w=4u l=50.8u
xmpa2a4 ipa2 dacout spa2a4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2a5 vcc spa2a5 gnd rppd w=4u l=50.8u
xmpa2a5 ipa2 dacout spa2a5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2a6 vcc spa2a6 gnd rppd w=4u l=50.8u
xmpa2a6 ipa2 dacout spa2a6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2a7 vcc spa2a7 gnd rppd w=4u l=50.8u
xmpa2a7 ipa2 dacout spa2a7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2a8 vcc spa2a8 gnd rppd w=4u l=50.8u
xmpa2a8 ipa2 dacout spa2a8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b1 vcc spa2b1 gnd rppd w=4u l=50.8u
xmpa2b1 ipa2 gb spa2b1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b2 vcc spa2b2 gnd rppd w=4u l=50.8u
xmpa2b2 ipa2 gb spa2b2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b3 vcc spa2b3 gnd rppd w=4u l=50.8u
xmpa2b3 ipa2 gb spa2b3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b4 vcc spa2b4 gnd rppd w=4u l=50.8u
xmpa2b4 ipa2 gb spa2b4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b5 vcc spa2b5 gnd rppd w=4u l=50.8u
xmpa2b5 ipa2 gb spa2b5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b6 vcc spa2b6 gnd rppd w=4u l=50.8u
xmpa2b6 ipa2 gb spa2b6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b7 vcc spa2b7 gnd rppd w=4u l=50.8u
xmpa2b7 ipa2 gb spa2b7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b8 vcc spa2b8 gnd rppd w=4u l=50.8u
xmpa2b8 ipa2 gb spa2b8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b9 vcc spa2b9 gnd rppd w=4u l=50.8u
xmpa2b9 ipa2 gb spa2b9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2b10 vcc spa2b10 gnd rppd w=4u l=50.8u
xmpa2b10 ipa2 gb spa2b10 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2c1 vcc spa2c1 gnd rppd w=4u l=50.8u
xmpa2c1 ipa2 gp spa2c1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa2c2 vcc spa2c2 gnd rppd w=4u l=50.8u
xmpa2c2 ipa2 gp spa2c2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwpa2 ipa2 gnd 50f

* ipa3: eight units always, ten more in the high range, two PTAT units in the low range
xrpa3a1 vcc spa3a1 gnd rppd w=4u l=50.8u
xmpa3a1 ipa3 dacout spa3a1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3a2 vcc spa3a2 gnd rppd w=4u l=50.8u
xmpa3a2 ipa3 dacout spa3a2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3a3 vcc spa3a3 gnd rppd w=4u l=50.8u
xmpa3a3 ipa3 dacout spa3a3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3a4 vcc spa3a4 gnd rppd w=4u l=50.8u
xmpa3a4 ipa3 dacout spa3a4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3a5 vcc spa3a5 gnd rppd w=4u l=50.8u
xmpa3a5 ipa3 dacout spa3a5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3a6 vcc spa3a6 gnd rppd w=4u l=50.8u
xmpa3a6 ipa3 dacout spa3a6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3a7 vcc spa3a7 gnd rppd w=4u l=50.8u
xmpa3a7 ipa3 dacout spa3a7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3a8 vcc spa3a8 gnd rppd w=4u l=50.8u
xmpa3a8 ipa3 dacout spa3a8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b1 vcc spa3b1 gnd rppd w=4u l=50.8u
xmpa3b1 ipa3 gb spa3b1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b2 vcc spa3b2 gnd rppd w=4u l=50.8u
xmpa3b2 ipa3 gb spa3b2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b3 vcc spa3b3 gnd rppd w=4u l=50.8u
xmpa3b3 ipa3 gb spa3b3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b4 vcc spa3b4 gnd rppd w=4u l=50.8u
xmpa3b4 ipa3 gb spa3b4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b5 vcc spa3b5 gnd rppd w=4u l=50.8u
xmpa3b5 ipa3 gb spa3b5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b6 vcc spa3b6 gnd rppd w=4u l=50.8u
xmpa3b6 ipa3 gb spa3b6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b7 vcc spa3b7 gnd rppd w=4u l=50.8u
xmpa3b7 ipa3 gb spa3b7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b8 vcc spa3b8 gnd rppd w=4u l=50.8u
xmpa3b8 ipa3 gb spa3b8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b9 vcc spa3b9 gnd rppd w=4u l=50.8u
xmpa3b9 ipa3 gb spa3b9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3b10 vcc spa3b10 gnd rppd w=4u l=50.8u
xmpa3b10 ipa3 gb spa3b10 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3c1 vcc spa3c1 gnd rppd w=4u l=50.8u
xmpa3c1 ipa3 gp spa3c1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa3c2 vcc spa3c2 gnd rppd w=4u l=50.8u
xmpa3c2 ipa3 gp spa3c2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwpa3 ipa3 gnd 50f

* ipa4: eight units always, ten more in the high range, two PTAT units in the low range
xrpa4a1 vcc spa4a1 gnd rppd w=4u l=50.8u
xmpa4a1 ipa4 dacout spa4a1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4a2 vcc spa4a2 gnd rppd w=4u l=50.8u
xmpa4a2 ipa4 dacout spa4a2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4a3 vcc spa4a3 gnd rppd w=4u l=50.8u
xmpa4a3 ipa4 dacout spa4a3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4a4 vcc spa4a4 gnd rppd w=4u l=50.8u
xmpa4a4 ipa4 dacout spa4a4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4a5 vcc spa4a5 gnd rppd w=4u l=50.8u
xmpa4a5 ipa4 dacout spa4a5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4a6 vcc spa4a6 gnd rppd w=4u l=50.8u
xmpa4a6 ipa4 dacout spa4a6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4a7 vcc spa4a7 gnd rppd w=4u l=50.8u
xmpa4a7 ipa4 dacout spa4a7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4a8 vcc spa4a8 gnd rppd w=4u l=50.8u
xmpa4a8 ipa4 dacout spa4a8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b1 vcc spa4b1 gnd rppd w=4u l=50.8u
xmpa4b1 ipa4 gb spa4b1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b2 vcc spa4b2 gnd rppd w=4u l=50.8u
xmpa4b2 ipa4 gb spa4b2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b3 vcc spa4b3 gnd rppd w=4u l=50.8u
xmpa4b3 ipa4 gb spa4b3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b4 vcc spa4b4 gnd rppd w=4u l=50.8u
xmpa4b4 ipa4 gb spa4b4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b5 vcc spa4b5 gnd rppd w=4u l=50.8u
xmpa4b5 ipa4 gb spa4b5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b6 vcc spa4b6 gnd rppd w=4u l=50.8u
xmpa4b6 ipa4 gb spa4b6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b7 vcc spa4b7 gnd rppd w=4u l=50.8u
xmpa4b7 ipa4 gb spa4b7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b8 vcc spa4b8 gnd rppd w=4u l=50.8u
xmpa4b8 ipa4 gb spa4b8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b9 vcc spa4b9 gnd rppd w=4u l=50.8u
xmpa4b9 ipa4 gb spa4b9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4b10 vcc spa4b10 gnd rppd w=4u l=50.8u
xmpa4b10 ipa4 gb spa4b10 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4c1 vcc spa4c1 gnd rppd w=4u l=50.8u
xmpa4c1 ipa4 gp spa4c1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrpa4c2 vcc spa4c2 gnd rppd w=4u l=50.8u
xmpa4c2 ipa4 gp spa4c2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwpa4 ipa4 gnd 50f

* irep, nine units, half a PA output in the high range
xrrep1 vcc srep1 gnd rppd w=4u l=50.8u
xmrep1 irep dacout srep1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep2 vcc srep2 gnd rppd w=4u l=50.8u
xmrep2 irep dacout srep2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep3 vcc srep3 gnd rppd w=4u l=50.8u
xmrep3 irep dacout srep3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep4 vcc srep4 gnd rppd w=4u l=50.8u
xmrep4 irep dacout srep4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep5 vcc srep5 gnd rppd w=4u l=50.8u
xmrep5 irep dacout srep5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep6 vcc srep6 gnd rppd w=4u l=50.8u
xmrep6 irep dacout srep6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep7 vcc srep7 gnd rppd w=4u l=50.8u
xmrep7 irep dacout srep7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep8 vcc srep8 gnd rppd w=4u l=50.8u
xmrep8 irep dacout srep8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xrrep9 vcc srep9 gnd rppd w=4u l=50.8u
xmrep9 irep dacout srep9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwrep irep gnd 50f

* idrv1
xrdr1u1 vcc sdr1u1 gnd rppd w=4u l=24.4u
xmdr1u1 idrv1 dacout sdr1u1 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u ; 12/13 of a unit, its rppd 13/12
xrdr1u2 vcc sdr1u2 gnd rppd w=4u l=24.4u
xmdr1u2 idrv1 dacout sdr1u2 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr1u3 vcc sdr1u3 gnd rppd w=4u l=24.4u
xmdr1u3 idrv1 dacout sdr1u3 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr1u4 vcc sdr1u4 gnd rppd w=4u l=24.4u
xmdr1u4 idrv1 dacout sdr1u4 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
cwdr1 idrv1 gnd 50f

* idrv2
xrdr2u1 vcc sdr2u1 gnd rppd w=4u l=24.4u
xmdr2u1 idrv2 dacout sdr2u1 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u ; 12/13 of a unit, its rppd 13/12
xrdr2u2 vcc sdr2u2 gnd rppd w=4u l=24.4u
xmdr2u2 idrv2 dacout sdr2u2 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr2u3 vcc sdr2u3 gnd rppd w=4u l=24.4u
xmdr2u3 idrv2 dacout sdr2u3 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr2u4 vcc sdr2u4 gnd rppd w=4u l=24.4u
xmdr2u4 idrv2 dacout sdr2u4 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
cwdr2 idrv2 gnd 50f

* idrv3
xrdr3u1 vcc sdr3u1 gnd rppd w=4u l=24.4u
xmdr3u1 idrv3 dacout sdr3u1 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u ; 12/13 of a unit, its rppd 13/12
xrdr3u2 vcc sdr3u2 gnd rppd w=4u l=24.4u
xmdr3u2 idrv3 dacout sdr3u2 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr3u3 vcc sdr3u3 gnd rppd w=4u l=24.4u
xmdr3u3 idrv3 dacout sdr3u3 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr3u4 vcc sdr3u4 gnd rppd w=4u l=24.4u
xmdr3u4 idrv3 dacout sdr3u4 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
cwdr3 idrv3 gnd 50f

* idrv4
xrdr4u1 vcc sdr4u1 gnd rppd w=4u l=24.4u
xmdr4u1 idrv4 dacout sdr4u1 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u ; 12/13 of a unit, its rppd 13/12
xrdr4u2 vcc sdr4u2 gnd rppd w=4u l=24.4u
xmdr4u2 idrv4 dacout sdr4u2 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr4u3 vcc sdr4u3 gnd rppd w=4u l=24.4u
xmdr4u3 idrv4 dacout sdr4u3 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xrdr4u4 vcc sdr4u4 gnd rppd w=4u l=24.4u
xmdr4u4 idrv4 dacout sdr4u4 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
cwdr4 idrv4 gnd 50f

* PTAT current for the low range
* A Widlar stage fed from one distribution unit: one npn unit at 90 uA against 16 units at
* 5.4 uA over one rsil resistor, so the current is Vt ln 17 over rsil. rsil's +3100 ppm/K
* nearly cancels the PTAT rise, and the current follows 1/rsil across the corners.
* The feed enters through the log term at a quarter of the weight of rsil. It is taken from
* the trimmed distribution, because the core current moved the share by another 1% at
* ff_0c and ss_85c.
xrpf vcc spf gnd rppd w=4u l=50.8u
xmpf np dacout spf vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xqp1 np np gnd gnd npn13G2 Nx=1 selft=1e-6
xqp2_1 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_2 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_3 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_4 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_5 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_6 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_7 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_8 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_9 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_10 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_11 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_12 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_13 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_14 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_15 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_16 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xrp pe gnd gnd rsil w=4u l=482u ; 844 ohm, 86 uA at tt into one PMOS unit
cwnp np gnd 50f
xrpd vcc spd gnd rppd w=4u l=50.8u
xmpd ptg ptg spd vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u

* range switches: the second half of each PA output in the high range, the PTAT units in the low
xrgp rangeb range vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xrgn rangeb range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u
xlsa rhb range gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; wide, as range drives the gate with 1.08 V at least
xlsb rh rangeb gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xlsc rhb rh vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xlsd rh rhb vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtgn dacout rh gb gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtgp dacout rhb gb vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xgbu gb rh vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; parks gb at vcc in the low range
cwgb gb gnd 150f
xtpn ptg rhb gp gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtpp ptg rh gp vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xgpu gp rhb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; parks gp at vcc in the high range
cwgp gp gnd 100f

* target mirror of iref, 16 in and 65 out at 3.125 uA
xqti1 iref tb eti1 gnd npn13G2 Nx=1 selft=1e-6
xrti1 eti1 gnd gnd rppd w=0.5u l=249u ; 0.4 V at 3.125 uA
xqti2 iref tb eti2 gnd npn13G2 Nx=1 selft=1e-6
xrti2 eti2 gnd gnd rppd w=0.5u l=249u
xqti3 iref tb eti3 gnd npn13G2 Nx=1 selft=1e-6
xrti3 eti3 gnd gnd rppd w=0.5u l=249u
xqti4 iref tb eti4 gnd npn13G2 Nx=1 selft=1e-6
xrti4 eti4 gnd gnd rppd w=0.5u l=249u
xqti5 iref tb eti5 gnd npn13G2 Nx=1 selft=1e-6
xrti5 eti5 gnd gnd rppd w=0.5u l=249u
xqti6 iref tb eti6 gnd npn13G2 Nx=1 selft=1e-6
xrti6 eti6 gnd gnd rppd w=0.5u l=249u
xqti7 iref tb eti7 gnd npn13G2 Nx=1 selft=1e-6
xrti7 eti7 gnd gnd rppd w=0.5u l=249u
xqti8 iref tb eti8 gnd npn13G2 Nx=1 selft=1e-6
xrti8 eti8 gnd gnd rppd w=0.5u l=249u
xqti9 iref tb eti9 gnd npn13G2 Nx=1 selft=1e-6
xrti9 eti9 gnd gnd rppd w=0.5u l=249u
xqti10 iref tb eti10 gnd npn13G2 Nx=1 selft=1e-6
xrti10 eti10 gnd gnd rppd w=0.5u l=249u
xqti11 iref tb eti11 gnd npn13G2 Nx=1 selft=1e-6
xrti11 eti11 gnd gnd rppd w=0.5u l=249u
xqti12 iref tb eti12 gnd npn13G2 Nx=1 selft=1e-6
xrti12 eti12 gnd gnd rppd w=0.5u l=249u
xqti13 iref tb eti13 gnd npn13G2 Nx=1 selft=1e-6
xrti13 eti13 gnd gnd rppd w=0.5u l=249u
xqti14 iref tb eti14 gnd npn13G2 Nx=1 selft=1e-6
xrti14 eti14 gnd gnd rppd w=0.5u l=249u
xqti15 iref tb eti15 gnd npn13G2 Nx=1 selft=1e-6
xrti15 eti15 gnd gnd rppd w=0.5u l=249u
xqti16 iref tb eti16 gnd npn13G2 Nx=1 selft=1e-6
xrti16 eti16 gnd gnd rppd w=0.5u l=249u
xqtf vcc iref tb gnd npn13G2 Nx=1 selft=1e-6
xrtf tb gnd gnd rppd w=0.5u l=104u ; 10 uA for the helper
xciref iref gnd cap_cmim w=10u l=10u
xqto1 co tb eto1 gnd npn13G2 Nx=1 selft=1e-6
xrto1 eto1 gnd gnd rppd w=0.5u l=249u
xqto2 co tb eto2 gnd npn13G2 Nx=1 selft=1e-6
xrto2 eto2 gnd gnd rppd w=0.5u l=249u
xqto3 co tb eto3 gnd npn13G2 Nx=1 selft=1e-6
xrto3 eto3 gnd gnd rppd w=0.5u l=249u
xqto4 co tb eto4 gnd npn13G2 Nx=1 selft=1e-6
xrto4 eto4 gnd gnd rppd w=0.5u l=249u
xqto5 co tb eto5 gnd npn13G2 Nx=1 selft=1e-6
xrto5 eto5 gnd gnd rppd w=0.5u l=249u
xqto6 co tb eto6 gnd npn13G2 Nx=1 selft=1e-6
xrto6 eto6 gnd gnd rppd w=0.5u l=249u
xqto7 co tb eto7 gnd npn13G2 Nx=1 selft=1e-6
xrto7 eto7 gnd gnd rppd w=0.5u l=249u
xqto8 co tb eto8 gnd npn13G2 Nx=1 selft=1e-6
xrto8 eto8 gnd gnd rppd w=0.5u l=249u
xqto9 co tb eto9 gnd npn13G2 Nx=1 selft=1e-6
xrto9 eto9 gnd gnd rppd w=0.5u l=249u
xqto10 co tb eto10 gnd npn13G2 Nx=1 selft=1e-6
xrto10 eto10 gnd gnd rppd w=0.5u l=249u
xqto11 co tb eto11 gnd npn13G2 Nx=1 selft=1e-6
xrto11 eto11 gnd gnd rppd w=0.5u l=249u
xqto12 co tb eto12 gnd npn13G2 Nx=1 selft=1e-6
xrto12 eto12 gnd gnd rppd w=0.5u l=249u
xqto13 co tb eto13 gnd npn13G2 Nx=1 selft=1e-6
xrto13 eto13 gnd gnd rppd w=0.5u l=249u
xqto14 co tb eto14 gnd npn13G2 Nx=1 selft=1e-6
xrto14 eto14 gnd gnd rppd w=0.5u l=249u
xqto15 co tb eto15 gnd npn13G2 Nx=1 selft=1e-6
xrto15 eto15 gnd gnd rppd w=0.5u l=249u
xqto16 co tb eto16 gnd npn13G2 Nx=1 selft=1e-6
xrto16 eto16 gnd gnd rppd w=0.5u l=249u
xqto17 co tb eto17 gnd npn13G2 Nx=1 selft=1e-6
xrto17 eto17 gnd gnd rppd w=0.5u l=249u
xqto18 co tb eto18 gnd npn13G2 Nx=1 selft=1e-6
xrto18 eto18 gnd gnd rppd w=0.5u l=249u
xqto19 co tb eto19 gnd npn13G2 Nx=1 selft=1e-6
xrto19 eto19 gnd gnd rppd w=0.5u l=249u
xqto20 co tb eto20 gnd npn13G2 Nx=1 selft=1e-6
xrto20 eto20 gnd gnd rppd w=0.5u l=249u
xqto21 co tb eto21 gnd npn13G2 Nx=1 selft=1e-6
xrto21 eto21 gnd gnd rppd w=0.5u l=249u
xqto22 co tb eto22 gnd npn13G2 Nx=1 selft=1e-6
xrto22 eto22 gnd gnd rppd w=0.5u l=249u
xqto23 co tb eto23 gnd npn13G2 Nx=1 selft=1e-6
xrto23 eto23 gnd gnd rppd w=0.5u l=249u
xqto24 co tb eto24 gnd npn13G2 Nx=1 selft=1e-6
xrto24 eto24 gnd gnd rppd w=0.5u l=249u
xqto25 co tb eto25 gnd npn13G2 Nx=1 selft=1e-6
xrto25 eto25 gnd gnd rppd w=0.5u l=249u
xqto26 co tb eto26 gnd npn13G2 Nx=1 selft=1e-6
xrto26 eto26 gnd gnd rppd w=0.5u l=249u
xqto27 co tb eto27 gnd npn13G2 Nx=1 selft=1e-6
xrto27 eto27 gnd gnd rppd w=0.5u l=249u
xqto28 co tb eto28 gnd npn13G2 Nx=1 selft=1e-6
xrto28 eto28 gnd gnd rppd w=0.5u l=249u
xqto29 co tb eto29 gnd npn13G2 Nx=1 selft=1e-6
xrto29 eto29 gnd gnd rppd w=0.5u l=249u
xqto30 co tb eto30 gnd npn13G2 Nx=1 selft=1e-6
xrto30 eto30 gnd gnd rppd w=0.5u l=249u
xqto31 co tb eto31 gnd npn13G2 Nx=1 selft=1e-6
xrto31 eto31 gnd gnd rppd w=0.5u l=249u
xqto32 co tb eto32 gnd npn13G2 Nx=1 selft=1e-6
xrto32 eto32 gnd gnd rppd w=0.5u l=249u
xqto33 co tb eto33 gnd npn13G2 Nx=1 selft=1e-6
xrto33 eto33 gnd gnd rppd w=0.5u l=249u
xqto34 co tb eto34 gnd npn13G2 Nx=1 selft=1e-6
xrto34 eto34 gnd gnd rppd w=0.5u l=249u
xqto35 co tb eto35 gnd npn13G2 Nx=1 selft=1e-6
xrto35 eto35 gnd gnd rppd w=0.5u l=249u
xqto36 co tb eto36 gnd npn13G2 Nx=1 selft=1e-6
xrto36 eto36 gnd gnd rppd w=0.5u l=249u
xqto37 co tb eto37 gnd npn13G2 Nx=1 selft=1e-6
xrto37 eto37 gnd gnd rppd w=0.5u l=249u
xqto38 co tb eto38 gnd npn13G2 Nx=1 selft=1e-6
xrto38 eto38 gnd gnd rppd w=0.5u l=249u
xqto39 co tb eto39 gnd npn13G2 Nx=1 selft=1e-6
xrto39 eto39 gnd gnd rppd w=0.5u l=249u
xqto40 co tb eto40 gnd npn13G2 Nx=1 selft=1e-6
xrto40 eto40 gnd gnd rppd w=0.5u l=249u
xqto41 co tb eto41 gnd npn13G2 Nx=1 selft=1e-6
xrto41 eto41 gnd gnd rppd w=0.5u l=249u
xqto42 co tb eto42 gnd npn13G2 Nx=1 selft=1e-6
xrto42 eto42 gnd gnd rppd w=0.5u l=249u
xqto43 co tb eto43 gnd npn13G2 Nx=1 selft=1e-6
xrto43 eto43 gnd gnd rppd w=0.5u l=249u
xqto44 co tb eto44 gnd npn13G2 Nx=1 selft=1e-6
xrto44 eto44 gnd gnd rppd w=0.5u l=249u
xqto45 co tb eto45 gnd npn13G2 Nx=1 selft=1e-6
xrto45 eto45 gnd gnd rppd w=0.5u l=249u
xqto46 co tb eto46 gnd npn13G2 Nx=1 selft=1e-6
xrto46 eto46 gnd gnd rppd w=0.5u l=249u
xqto47 co tb eto47 gnd npn13G2 Nx=1 selft=1e-6
xrto47 eto47 gnd gnd rppd w=0.5u l=249u
xqto48 co tb eto48 gnd npn13G2 Nx=1 selft=1e-6
xrto48 eto48 gnd gnd rppd w=0.5u l=249u
xqto49 co tb eto49 gnd npn13G2 Nx=1 selft=1e-6
xrto49 eto49 gnd gnd rppd w=0.5u l=249u
xqto50 co tb eto50 gnd npn13G2 Nx=1 selft=1e-6
xrto50 eto50 gnd gnd rppd w=0.5u l=249u
xqto51 co tb eto51 gnd npn13G2 Nx=1 selft=1e-6
xrto51 eto51 gnd gnd rppd w=0.5u l=249u
xqto52 co tb eto52 gnd npn13G2 Nx=1 selft=1e-6
xrto52 eto52 gnd gnd rppd w=0.5u l=249u
xqto53 co tb eto53 gnd npn13G2 Nx=1 selft=1e-6
xrto53 eto53 gnd gnd rppd w=0.5u l=249u
xqto54 co tb eto54 gnd npn13G2 Nx=1 selft=1e-6
xrto54 eto54 gnd gnd rppd w=0.5u l=249u
xqto55 co tb eto55 gnd npn13G2 Nx=1 selft=1e-6
xrto55 eto55 gnd gnd rppd w=0.5u l=249u
xqto56 co tb eto56 gnd npn13G2 Nx=1 selft=1e-6
xrto56 eto56 gnd gnd rppd w=0.5u l=249u
xqto57 co tb eto57 gnd npn13G2 Nx=1 selft=1e-6
xrto57 eto57 gnd gnd rppd w=0.5u l=249u
xqto58 co tb eto58 gnd npn13G2 Nx=1 selft=1e-6
xrto58 eto58 gnd gnd rppd w=0.5u l=249u
xqto59 co tb eto59 gnd npn13G2 Nx=1 selft=1e-6
xrto59 eto59 gnd gnd rppd w=0.5u l=249u
xqto60 co tb eto60 gnd npn13G2 Nx=1 selft=1e-6
xrto60 eto60 gnd gnd rppd w=0.5u l=249u
xqto61 co tb eto61 gnd npn13G2 Nx=1 selft=1e-6
xrto61 eto61 gnd gnd rppd w=0.5u l=249u
xqto62 co tb eto62 gnd npn13G2 Nx=1 selft=1e-6
xrto62 eto62 gnd gnd rppd w=0.5u l=249u
xqto63 co tb eto63 gnd npn13G2 Nx=1 selft=1e-6
xrto63 eto63 gnd gnd rppd w=0.5u l=249u
xqto64 co tb eto64 gnd npn13G2 Nx=1 selft=1e-6
xrto64 eto64 gnd gnd rppd w=0.5u l=249u
xqto65 co tb eto65 gnd npn13G2 Nx=1 selft=1e-6
xrto65 eto65 gnd gnd rppd w=0.5u l=249u
xqtco1 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6 ; cascode against BVCEO at the high supply
xqtco2 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6
xqtco3 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6
xqtco4 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6
cwtgt itgt gnd 50f

* cascode base, two VBE plus 0.4 V
xqvb1 nvb nvb nvb1 gnd npn13G2 Nx=1 selft=1e-6
xqvb2 nvb1 nvb1 nvb2 gnd npn13G2 Nx=1 selft=1e-6
xrvb nvb2 gnd gnd rppd w=0.5u l=180u
xcvb nvb gnd cap_cmim w=10u l=10u

.ends bias

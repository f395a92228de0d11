* trim DAC: reference, fixed and coded units, half-unit threshold leg, distribution diode
.subckt trim_dac nr code0 code1 code2 code3 dacout co vcc gnd

* Every npn here runs with its thermal resistance scaled down (selft=1e-6), as in bias_core.

* DAC reference, one unit at 15 times the density of a DAC unit
* The DAC units sit Vt ln 15 (70 mV) below it in VBE, so half of their 0.14 V of
* degeneration is PTAT. That half cancels the core's fall of 0.2%/K and the PA mirror's
* 0.02%/K, so at a fixed code the tails move under 2% over 0 to 85 C.
* The reference is a plain diode. A beta helper stacked its VBE on nr and put the core
* copies' knee at 2.1 to 2.35 V; the 40 units' base current (0.3% of the feed) is trimmed out.
xqr1 nr nr er1 gnd npn13G2 Nx=1 selft=1e-6
xrr1 er1 gnd gnd rppd w=2u l=4.35u ; 62 mV at 105 uA at tt, the core's share of the degeneration
xcnr nr gnd cap_cmim w=8u l=8u
cwnr nr gnd 100f ; base line along the DAC

* DAC fixed part, 24 units
* The codes at the five corners spread over about 7 LSB. 24 fixed units put them
* between 3 and 10, inside the window with a code to spare at each end.
xqa1 dacout nr ea1 gnd npn13G2 Nx=1 selft=1e-6
xra1 ea1 gnd gnd rppd w=0.5u l=40u ; 20.7k, 0.14 V at 6.8 uA, for code 6 at tt
xqa2 dacout nr ea2 gnd npn13G2 Nx=1 selft=1e-6
xra2 ea2 gnd gnd rppd w=0.5u l=40u
xqa3 dacout nr ea3 gnd npn13G2 Nx=1 selft=1e-6
xra3 ea3 gnd gnd rppd w=0.5u l=40u
xqa4 dacout nr ea4 gnd npn13G2 Nx=1 selft=1e-6
xra4 ea4 gnd gnd rppd w=0.5u l=40u
xqa5 dacout nr ea5 gnd npn13G2 Nx=1 selft=1e-6
xra5 ea5 gnd gnd rppd w=0.5u l=40u
xqa6 dacout nr ea6 gnd npn13G2 Nx=1 selft=1e-6
xra6 ea6 gnd gnd rppd w=0.5u l=40u
xqa7 dacout nr ea7 gnd npn13G2 Nx=1 selft=1e-6
xra7 ea7 gnd gnd rppd w=0.5u l=40u
xqa8 dacout nr ea8 gnd npn13G2 Nx=1 selft=1e-6
xra8 ea8 gnd gnd rppd w=0.5u l=40u
xqa9 dacout nr ea9 gnd npn13G2 Nx=1 selft=1e-6
xra9 ea9 gnd gnd rppd w=0.5u l=40u
xqa10 dacout nr ea10 gnd npn13G2 Nx=1 selft=1e-6
xra10 ea10 gnd gnd rppd w=0.5u l=40u
xqa11 dacout nr ea11 gnd npn13G2 Nx=1 selft=1e-6
xra11 ea11 gnd gnd rppd w=0.5u l=40u
xqa12 dacout nr ea12 gnd npn13G2 Nx=1 selft=1e-6
xra12 ea12 gnd gnd rppd w=0.5u l=40u
xqa13 dacout nr ea13 gnd npn13G2 Nx=1 selft=1e-6
xra13 ea13 gnd gnd rppd w=0.5u l=40u
xqa14 dacout nr ea14 gnd npn13G2 Nx=1 selft=1e-6
xra14 ea14 gnd gnd rppd w=0.5u l=40u
xqa15 dacout nr ea15 gnd npn13G2 Nx=1 selft=1e-6
xra15 ea15 gnd gnd rppd w=0.5u l=40u
xqa16 dacout nr ea16 gnd npn13G2 Nx=1 selft=1e-6
xra16 ea16 gnd gnd rppd w=0.5u l=40u
xqa17 dacout nr ea17 gnd npn13G2 Nx=1 selft=1e-6
xra17 ea17 gnd gnd rppd w=0.5u l=40u
xqa18 dacout nr ea18 gnd npn13G2 Nx=1 selft=1e-6
xra18 ea18 gnd gnd rppd w=0.5u l=40u
xqa19 dacout nr ea19 gnd npn13G2 Nx=1 selft=1e-6
xra19 ea19 gnd gnd rppd w=0.5u l=40u
xqa20 dacout nr ea20 gnd npn13G2 Nx=1 selft=1e-6
xra20 ea20 gnd gnd rppd w=0.5u l=40u
xqa21 dacout nr ea21 gnd npn13G2 Nx=1 selft=1e-6
xra21 ea21 gnd gnd rppd w=0.5u l=40u
xqa22 dacout nr ea22 gnd npn13G2 Nx=1 selft=1e-6
xra22 ea22 gnd gnd rppd w=0.5u l=40u
xqa23 dacout nr ea23 gnd npn13G2 Nx=1 selft=1e-6
xra23 ea23 gnd gnd rppd w=0.5u l=40u
xqa24 dacout nr ea24 gnd npn13G2 Nx=1 selft=1e-6
xra24 ea24 gnd gnd rppd w=0.5u l=40u

* DAC coded legs, one switch a unit
* code0
xqb0_1 dacout nr eb0_1 gnd npn13G2 Nx=1 selft=1e-6
xrb0_1 eb0_1 sb0_1 gnd rppd w=0.5u l=40u
xsb0_1 sb0_1 code0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u ; under 3 mV, 2% of the degeneration
* code1
xqb1_1 dacout nr eb1_1 gnd npn13G2 Nx=1 selft=1e-6
xrb1_1 eb1_1 sb1_1 gnd rppd w=0.5u l=40u
xsb1_1 sb1_1 code1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb1_2 dacout nr eb1_2 gnd npn13G2 Nx=1 selft=1e-6
xrb1_2 eb1_2 sb1_2 gnd rppd w=0.5u l=40u
xsb1_2 sb1_2 code1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
* code2
xqb2_1 dacout nr eb2_1 gnd npn13G2 Nx=1 selft=1e-6
xrb2_1 eb2_1 sb2_1 gnd rppd w=0.5u l=40u
xsb2_1 sb2_1 code2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb2_2 dacout nr eb2_2 gnd npn13G2 Nx=1 selft=1e-6
xrb2_2 eb2_2 sb2_2 gnd rppd w=0.5u l=40u
xsb2_2 sb2_2 code2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb2_3 dacout nr eb2_3 gnd npn13G2 Nx=1 selft=1e-6
xrb2_3 eb2_3 sb2_3 gnd rppd w=0.5u l=40u
xsb2_3 sb2_3 code2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb2_4 dacout nr eb2_4 gnd npn13G2 Nx=1 selft=1e-6
xrb2_4 eb2_4 sb2_4 gnd rppd w=0.5u l=40u
xsb2_4 sb2_4 code2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
* code3
xqb3_1 dacout nr eb3_1 gnd npn13G2 Nx=1 selft=1e-6
xrb3_1 eb3_1 sb3_1 gnd rppd w=0.5u l=40u
xsb3_1 sb3_1 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb3_2 dacout nr eb3_2 gnd npn13G2 Nx=1 selft=1e-6
xrb3_2 eb3_2 sb3_2 gnd rppd w=0.5u l=40u
xsb3_2 sb3_2 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb3_3 dacout nr eb3_3 gnd npn13G2 Nx=1 selft=1e-6
xrb3_3 eb3_3 sb3_3 gnd rppd w=0.5u l=40u
xsb3_3 sb3_3 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb3_4 dacout nr eb3_4 gnd npn13G2 Nx=1 selft=1e-6
xrb3_4 eb3_4 sb3_4 gnd rppd w=0.5u l=40u
xsb3_4 sb3_4 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb3_5 dacout nr eb3_5 gnd npn13G2 Nx=1 selft=1e-6
xrb3_5 eb3_5 sb3_5 gnd rppd w=0.5u l=40u
xsb3_5 sb3_5 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb3_6 dacout nr eb3_6 gnd npn13G2 Nx=1 selft=1e-6
xrb3_6 eb3_6 sb3_6 gnd rppd w=0.5u l=40u
xsb3_6 sb3_6 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb3_7 dacout nr eb3_7 gnd npn13G2 Nx=1 selft=1e-6
xrb3_7 eb3_7 sb3_7 gnd rppd w=0.5u l=40u
xsb3_7 sb3_7 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xqb3_8 dacout nr eb3_8 gnd npn13G2 Nx=1 selft=1e-6
xrb3_8 eb3_8 sb3_8 gnd rppd w=0.5u l=40u
xsb3_8 sb3_8 code3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
cwcode code0 gnd 10f
cwcode1 code1 gnd 10f
cwcode2 code2 gnd 10f
cwcode3 code3 gnd 10f

* half-unit leg for the comparator threshold
xqh co nr eh gnd npn13G2 Nx=1 selft=1e-6
xrh eh gnd gnd rppd w=0.5u l=91u ; 2.28 units of resistance give half the current

* distribution diode, one unit of 203 uA at code 6
xrdd vcc sdd gnd rppd w=4u l=15u
xmdd dacout dacout sdd vcc sg13_hv_pmos w=80u l=1u ng=8 ad=24p as=24p pd=161u ps=161u ; 0.35 V overdrive, 0.5 mV sigma
cwdac dacout gnd 300f ; gate line across the distribution

.ends trim_dac

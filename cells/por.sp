* power-on reset on vdig
.subckt por por_n vdig gnd

* vdig divider
xrdt vdig sense gnd rhigh w=0.5u l=272u ; 0.8 Mohm, sets the trip near 0.9 V with xrdb
xrdb sense gnd gnd rhigh w=0.5u l=676u ; 2 Mohm, 0.4 uA through the divider at 1.2 V

* level detector
* The trip is one VBE over the divider ratio, so it follows the bipolar process and not the
* MOS corners: 0.91 V at tt, 0.97 V at 0 C and 0.79 V at 85 C.
xrpu vdig vlow gnd rhigh w=0.5u l=340u ; 1 Mohm, keeps vlow at vdig down to 0 V
xqdet vlow sense gnd gnd npn13G2 Nx=1 selft=0 ; unit device, self-heating off at 1 uA
xmg1p good vlow vdig vdig sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; long, vlow moves slowly near the trip
xmg1n good vlow gnd gnd sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; as xmg1p
xmg2p bad good vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u ; drives xmchg and xmdis
xmg2n bad good gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u

* delay, about 0.45 us at tt (0.3 us at ff and 1.32 V, 0.8 us at ss and 1.08 V)
* A dip below the trip empties the cap through xmdis within about 100 ns.
xmchg ramp bad vdig vdig sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u ; about 0.5 uA into the cap
xmdis ramp bad gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u ; empties 0.2 pF in under 1 ns
xcramp ramp gnd cap_cmim w=12u l=12u ; 0.2 pF, sets the delay with xmchg

* output
xmo1p mid ramp vdig vdig sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; long, the ramp crosses slowly
xmo1n mid ramp gnd gnd sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; as xmo1p
xmo2p por_n mid vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u ; drives the wire to the controller
xmo2n por_n mid gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u

* estimated wire loads
cwsense sense gnd 2f
cwvlow vlow gnd 2f
cwbad bad gnd 2f
cwramp ramp gnd 2f
cwpor por_n gnd 10f ; wire to the trim logic

.ends por

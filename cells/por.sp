* power-on reset on vdig
.subckt por por_n vdig gnd

* vdig divider, 0.5 uA at 1.2 V
xrdt vdig sense gnd rhigh w=0.5u l=272u
xrdb sense gnd gnd rhigh w=0.5u l=676u

* level detector
* The trip is one VBE over the divider, so it follows the bipolar process and not the MOS threshold.
xrpu vdig vlow gnd rhigh w=0.5u l=340u ; 1 Mohm pull-up, linear in vdig down to 0 V
xqdet vlow sense gnd gnd npn13G2 Nx=1 selft=0
xmg1p good vlow vdig vdig sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; long, to limit the crossbar current
xmg1n good vlow gnd gnd sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmg2p bad good vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xmg2n bad good gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u

* delay: a weak current charges the ramp cap, and bad empties it at once
xmchg ramp bad vdig vdig sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xmdis ramp bad gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xcramp ramp gnd cap_cmim w=18u l=18u

* output
xmo1p mid ramp vdig vdig sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmo1n mid ramp gnd gnd sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmo2p por_n mid vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xmo2n por_n mid gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u
cwpor por_n gnd 10f ; wire to the trim logic

.ends por

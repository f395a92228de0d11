* bias core: VBE/rppd reference, start-up and ready
.subckt bias_core nr nvb ready vcc vdig gnd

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
xrc1 nb gnd gnd rppd w=0.5u l=52.7u ; 27.7k, 25 uA from one VBE less the feed-forward
xrff vcc nb gnd rhigh w=0.5u l=300u ; 0.8 Mohm, takes 4.5%/V off the core to cancel the PA cells' own rise with vcc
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

.ends bias_core

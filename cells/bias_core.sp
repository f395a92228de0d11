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
xmcv nvb nc vcc vcc sg13_hv_pmos w=5u l=2u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u

* ready: core running and vcc above about 2.28 V
xrrc rc gnd gnd rppd w=0.5u l=380u
xcrc rc gnd cap_cmim w=18u l=18u ; ready delay, about 100 ns

* vcc divider, 0.46 at the rising trip
* The divider stays near 4 uA. At 40 uA the kick bench lost its operating point at ss_85c
* on KLU, although the same deck converged on the default solver.
xrd1 vcc nh gnd rppd w=0.5u l=35u ; 3% of the divider, shorted once vcc is good
xrd2 nh nv gnd rppd w=0.5u l=564u ; with xrd3, sets the rising trip
xrd3 nv gnd gnd rppd w=0.5u l=517u ; about 4 uA, 143 kohm at the tap
xmh nh nhg vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; on-resistance small beside xrd1

* hysteresis switch drive
* The switch turns on slowly, because its regenerative step at the trip stopped the startup
* bench on the kit's npn thermal NaN at tt and ff_85c.
* The switch's gate is held low by gmin and pulled up only by 60 nA, less than any
* comparator node carries. Gmin stepping therefore keeps the switch on until the comparator
* has settled, and never crosses the fold of the hysteresis loop.
xmhp nhg nc vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; a 1/400 copy of the core branch
xmhn nhg vok gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak, with xchg turns xmh on over a few hundred ns
xchg nhg vcc cap_cmim w=20u l=20u ; to vcc, so the switch starts off on a fast ramp

* vcc comparator on the bandgap level
* Both sides have the same twelve units and the collector loads set a 20:1 current ratio,
* because the kit draws a 10% area on each npn instance, and an area ratio of units would
* need several times as many units for the same trip spread.
xqa1 nca nv ne gnd npn13G2 Nx=1 selft=1e-6 ; 0.7 uA a unit at the trip
xqa2 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa3 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa4 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa5 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa6 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa7 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa8 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa9 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa10 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa11 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqa12 nca nv ne gnd npn13G2 Nx=1 selft=1e-6
xqb1 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6 ; 36 nA a unit at the trip
xqb2 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb3 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb4 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb5 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb6 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb7 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb8 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb9 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb10 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb11 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xqb12 ncb nv nes gnd npn13G2 Nx=1 selft=1e-6
xr1 nes ne gnd rppd w=0.5u l=373u ; Vt ln 20 at 0.4 uA
xr2 ne gnd gnd rppd w=0.5u l=76u ; 9 uA at the trip, sized for a trip flat in temperature

* collector loads at 20:1
xrla vcc nca gnd rhigh w=1u l=64u ; 87 kohm, 0.75 V at the trip
xrlb vcc ncb gnd rhigh w=0.5u l=643u ; 1.75 Mohm, 20 times xrla
xrg nca ncg gnd rhigh w=0.5u l=611u ; 1.66 Mohm, so gmin pulls both gates of the pair alike

* second stage on the collector difference
* An NMOS pair compares the two collectors instead of a mirror load on one of them,
* because an npn saturated on the divider tap draws enough base current to move the trip.
xmpa ngood ncg nt gnd sg13_hv_nmos w=4u l=2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2.5 mV offset, 0.1 mV at the npn pair
xmpb npd ncb nt gnd sg13_hv_nmos w=4u l=2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; matches xmpa
xmpc npd npd vcc vcc sg13_hv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 0.85 uA a side, its offset divided by the first gain
xmpd ngood npd vcc vcc sg13_hv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; matches xmpc
xrt nt gnd gnd rhigh w=0.5u l=110u ; tail, about 1.7 uA
xcng ngood gnd cap_cmim w=5u l=5u ; so vok starts low on a fast ramp

* output, ngood high once vcc is good
* The mirror's diode is on the side that conducts when vcc is good. Below about 1.5 V the
* diode leaves its own side of the pair no headroom, so ngood then reads "vcc low".
xmwp nw ngood vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; threshold near 1.5 V, between the two levels of ngood
xmwn nw ngood gnd gnd sg13_hv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long, ngood rests near 0.9 V when vcc is low
xmvp vok nw vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; small inverter, drives two gates
xmvn vok nw gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* ready output on vdig
xmyp ny gnd vdig vdig sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak pull-up, under 1 uA
xmy1 ny rc nm gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmy2 nm vok gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmyi ready ny vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xmyn ready ny gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u
cwready ready gnd 20f ; wire to the trim logic

.ends bias_core

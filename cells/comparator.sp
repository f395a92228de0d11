* replica against target current comparator, with the enable level shifter
.subckt comparator irep itgt cmp enable en enb vcc vdig gnd

* enable to vcc level, en high while a search can run
xeni enableb enable vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
xenn enableb enable gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.54u ps=1.54u
xlsa enb enable gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; wide, as enable drives the gate with 1.08 V at least
xlsb en enableb gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xlsc enb en vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xlsd en enb vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
cwen en gnd 100f ; route to the replica's switches
cwenb enb gnd 100f

* sense resistors, 128 units against one
xrs1 vcc irep gnd rppd w=4u l=37.1u ; 0.5 V at 26 mA, 128 units against the one target unit
xrs2 vcc irep gnd rppd w=4u l=37.1u
xrs3 vcc irep gnd rppd w=4u l=37.1u
xrs4 vcc irep gnd rppd w=4u l=37.1u
xrs5 vcc irep gnd rppd w=4u l=37.1u
xrs6 vcc irep gnd rppd w=4u l=37.1u
xrs7 vcc irep gnd rppd w=4u l=37.1u
xrs8 vcc irep gnd rppd w=4u l=37.1u
xrs9 vcc irep gnd rppd w=4u l=37.1u
xrs10 vcc irep gnd rppd w=4u l=37.1u
xrs11 vcc irep gnd rppd w=4u l=37.1u
xrs12 vcc irep gnd rppd w=4u l=37.1u
xrs13 vcc irep gnd rppd w=4u l=37.1u
xrs14 vcc irep gnd rppd w=4u l=37.1u
xrs15 vcc irep gnd rppd w=4u l=37.1u
xrs16 vcc irep gnd rppd w=4u l=37.1u
xrs17 vcc irep gnd rppd w=4u l=37.1u
xrs18 vcc irep gnd rppd w=4u l=37.1u
xrs19 vcc irep gnd rppd w=4u l=37.1u
xrs20 vcc irep gnd rppd w=4u l=37.1u
xrs21 vcc irep gnd rppd w=4u l=37.1u
xrs22 vcc irep gnd rppd w=4u l=37.1u
xrs23 vcc irep gnd rppd w=4u l=37.1u
xrs24 vcc irep gnd rppd w=4u l=37.1u
xrs25 vcc irep gnd rppd w=4u l=37.1u
xrs26 vcc irep gnd rppd w=4u l=37.1u
xrs27 vcc irep gnd rppd w=4u l=37.1u
xrs28 vcc irep gnd rppd w=4u l=37.1u
xrs29 vcc irep gnd rppd w=4u l=37.1u
xrs30 vcc irep gnd rppd w=4u l=37.1u
xrs31 vcc irep gnd rppd w=4u l=37.1u
xrs32 vcc irep gnd rppd w=4u l=37.1u
xrs33 vcc irep gnd rppd w=4u l=37.1u
xrs34 vcc irep gnd rppd w=4u l=37.1u
xrs35 vcc irep gnd rppd w=4u l=37.1u
xrs36 vcc irep gnd rppd w=4u l=37.1u
xrs37 vcc irep gnd rppd w=4u l=37.1u
xrs38 vcc irep gnd rppd w=4u l=37.1u
xrs39 vcc irep gnd rppd w=4u l=37.1u
xrs40 vcc irep gnd rppd w=4u l=37.1u
xrs41 vcc irep gnd rppd w=4u l=37.1u
xrs42 vcc irep gnd rppd w=4u l=37.1u
xrs43 vcc irep gnd rppd w=4u l=37.1u
xrs44 vcc irep gnd rppd w=4u l=37.1u
xrs45 vcc irep gnd rppd w=4u l=37.1u
xrs46 vcc irep gnd rppd w=4u l=37.1u
xrs47 vcc irep gnd rppd w=4u l=37.1u
xrs48 vcc irep gnd rppd w=4u l=37.1u
xrs49 vcc irep gnd rppd w=4u l=37.1u
xrs50 vcc irep gnd rppd w=4u l=37.1u
xrs51 vcc irep gnd rppd w=4u l=37.1u
xrs52 vcc irep gnd rppd w=4u l=37.1u
xrs53 vcc irep gnd rppd w=4u l=37.1u
xrs54 vcc irep gnd rppd w=4u l=37.1u
xrs55 vcc irep gnd rppd w=4u l=37.1u
xrs56 vcc irep gnd rppd w=4u l=37.1u
xrs57 vcc irep gnd rppd w=4u l=37.1u
xrs58 vcc irep gnd rppd w=4u l=37.1u
xrs59 vcc irep gnd rppd w=4u l=37.1u
xrs60 vcc irep gnd rppd w=4u l=37.1u
xrs61 vcc irep gnd rppd w=4u l=37.1u
xrs62 vcc irep gnd rppd w=4u l=37.1u
xrs63 vcc irep gnd rppd w=4u l=37.1u
xrs64 vcc irep gnd rppd w=4u l=37.1u
xrs65 vcc irep gnd rppd w=4u l=37.1u
xrs66 vcc irep gnd rppd w=4u l=37.1u
xrs67 vcc irep gnd rppd w=4u l=37.1u
xrs68 vcc irep gnd rppd w=4u l=37.1u
xrs69 vcc irep gnd rppd w=4u l=37.1u
xrs70 vcc irep gnd rppd w=4u l=37.1u
xrs71 vcc irep gnd rppd w=4u l=37.1u
xrs72 vcc irep gnd rppd w=4u l=37.1u
xrs73 vcc irep gnd rppd w=4u l=37.1u
xrs74 vcc irep gnd rppd w=4u l=37.1u
xrs75 vcc irep gnd rppd w=4u l=37.1u
xrs76 vcc irep gnd rppd w=4u l=37.1u
xrs77 vcc irep gnd rppd w=4u l=37.1u
xrs78 vcc irep gnd rppd w=4u l=37.1u
xrs79 vcc irep gnd rppd w=4u l=37.1u
xrs80 vcc irep gnd rppd w=4u l=37.1u
xrs81 vcc irep gnd rppd w=4u l=37.1u
xrs82 vcc irep gnd rppd w=4u l=37.1u
xrs83 vcc irep gnd rppd w=4u l=37.1u
xrs84 vcc irep gnd rppd w=4u l=37.1u
xrs85 vcc irep gnd rppd w=4u l=37.1u
xrs86 vcc irep gnd rppd w=4u l=37.1u
xrs87 vcc irep gnd rppd w=4u l=37.1u
xrs88 vcc irep gnd rppd w=4u l=37.1u
xrs89 vcc irep gnd rppd w=4u l=37.1u
xrs90 vcc irep gnd rppd w=4u l=37.1u
xrs91 vcc irep gnd rppd w=4u l=37.1u
xrs92 vcc irep gnd rppd w=4u l=37.1u
xrs93 vcc irep gnd rppd w=4u l=37.1u
xrs94 vcc irep gnd rppd w=4u l=37.1u
xrs95 vcc irep gnd rppd w=4u l=37.1u
xrs96 vcc irep gnd rppd w=4u l=37.1u
xrs97 vcc irep gnd rppd w=4u l=37.1u
xrs98 vcc irep gnd rppd w=4u l=37.1u
xrs99 vcc irep gnd rppd w=4u l=37.1u
xrs100 vcc irep gnd rppd w=4u l=37.1u
xrs101 vcc irep gnd rppd w=4u l=37.1u
xrs102 vcc irep gnd rppd w=4u l=37.1u
xrs103 vcc irep gnd rppd w=4u l=37.1u
xrs104 vcc irep gnd rppd w=4u l=37.1u
xrs105 vcc irep gnd rppd w=4u l=37.1u
xrs106 vcc irep gnd rppd w=4u l=37.1u
xrs107 vcc irep gnd rppd w=4u l=37.1u
xrs108 vcc irep gnd rppd w=4u l=37.1u
xrs109 vcc irep gnd rppd w=4u l=37.1u
xrs110 vcc irep gnd rppd w=4u l=37.1u
xrs111 vcc irep gnd rppd w=4u l=37.1u
xrs112 vcc irep gnd rppd w=4u l=37.1u
xrs113 vcc irep gnd rppd w=4u l=37.1u
xrs114 vcc irep gnd rppd w=4u l=37.1u
xrs115 vcc irep gnd rppd w=4u l=37.1u
xrs116 vcc irep gnd rppd w=4u l=37.1u
xrs117 vcc irep gnd rppd w=4u l=37.1u
xrs118 vcc irep gnd rppd w=4u l=37.1u
xrs119 vcc irep gnd rppd w=4u l=37.1u
xrs120 vcc irep gnd rppd w=4u l=37.1u
xrs121 vcc irep gnd rppd w=4u l=37.1u
xrs122 vcc irep gnd rppd w=4u l=37.1u
xrs123 vcc irep gnd rppd w=4u l=37.1u
xrs124 vcc irep gnd rppd w=4u l=37.1u
xrs125 vcc irep gnd rppd w=4u l=37.1u
xrs126 vcc irep gnd rppd w=4u l=37.1u
xrs127 vcc irep gnd rppd w=4u l=37.1u
xrs128 vcc irep gnd rppd w=4u l=37.1u
xrt vcc itgt gnd rppd w=4u l=37.1u
cwrep irep gnd 50f ; route from the replica

* bias, cut while en is low
xrbias vcc nbs gnd rppd w=0.5u l=31u
xmbs nbs en nbias gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmbo nbias enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmb nbias nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmt tail nbias gnd gnd sg13_hv_nmos w=16u l=2u ng=2 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* input pair, 0.9 mV of offset at one sigma, and the load adds 1.0 mV more (1.35 mV together)
xm1 o1a irep tail gnd sg13_hv_nmos w=40u l=3u ng=4 ad=12p as=12p pd=80.6u ps=80.6u
xm2 o1b itgt tail gnd sg13_hv_nmos w=40u l=3u ng=4 ad=12p as=12p pd=80.6u ps=80.6u
xm3 o1a o1a vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=80.6u ps=80.6u
xm4 o1b o1a vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=80.6u ps=80.6u

* second stage
xm5 o2 o1b vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=80.6u ps=80.6u
xm6 o2 nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* o2 is held low while off, so cmp rests low instead of floating
xmoo o2 enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* level shift to vdig
* The PMOS source sits at vdig, so a high o2 turns it off even with 2.5 V on its gate.
xm7 y o2 vdig vdig sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm8 y o2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm9 cmp y vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.54u ps=4.54u
xm10 cmp y gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.54u ps=2.54u
cwcmp cmp gnd 20f ; wire to the trim logic

.ends comparator

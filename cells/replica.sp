* replica, half a PA cell
.subckt replica irep out en enb vcc gnd

* Built as pa_core with half of everything that carries current: 4 unit devices a side,
* 4 mirror units with pa_core's own emitter resistors, the same ballast, twice the tail,
* base-feed and divider resistance. Its tail per device then follows the cells at every
* corner, and its collectors carry 13 mA at the target.

* power switch, on while enb is low
* An NMOS here lost 1 V at ss_85c to its body effect with its source at 1.1 V. The PMOS has
* its own well tied to its source, and irep has 0.5 V of headroom left for its drop.
xsw ibias enb irep irep sg13_hv_pmos w=120u l=0.5u ng=12 ad=36p as=36p pd=242u ps=242u

* common-emitter pair, 4 unit devices a side at 1.625 mA
xce1 cep basep ep1 gnd npn13G2 Nx=1
xce2 cep basep ep2 gnd npn13G2 Nx=1
xce3 cep basep ep3 gnd npn13G2 Nx=1
xce4 cep basep ep4 gnd npn13G2 Nx=1
xce5 cen basen ep5 gnd npn13G2 Nx=1
xce6 cen basen ep6 gnd npn13G2 Nx=1
xce7 cen basen ep7 gnd npn13G2 Nx=1
xce8 cen basen ep8 gnd npn13G2 Nx=1

* emitter ballast, 3 ohm each
xrb1 ep1 tail gnd rsil w=4u l=0.5u
xrb2 ep2 tail gnd rsil w=4u l=0.5u
xrb3 ep3 tail gnd rsil w=4u l=0.5u
xrb4 ep4 tail gnd rsil w=4u l=0.5u
xrb5 ep5 tail gnd rsil w=4u l=0.5u
xrb6 ep6 tail gnd rsil w=4u l=0.5u
xrb7 ep7 tail gnd rsil w=4u l=0.5u
xrb8 ep8 tail gnd rsil w=4u l=0.5u

* tail degeneration, two pa_core tail resistors in series
xrtail1 tail tmid gnd rsil w=10u l=12.3u
xrtail2 tmid gnd gnd rsil w=10u l=12.3u

* cascode devices
xcb1 out casc cep gnd npn13G2 Nx=1
xcb2 out casc cep gnd npn13G2 Nx=1
xcb3 out casc cep gnd npn13G2 Nx=1
xcb4 out casc cep gnd npn13G2 Nx=1
xcb5 out casc cen gnd npn13G2 Nx=1
xcb6 out casc cen gnd npn13G2 Nx=1
xcb7 out casc cen gnd npn13G2 Nx=1
xcb8 out casc cen gnd npn13G2 Nx=1

* bias mirror, 4 units as in pa_core
xmir1 ibias ibias mire1 gnd npn13G2 Nx=1
xmir2 ibias ibias mire2 gnd npn13G2 Nx=1
xmir3 ibias ibias mire3 gnd npn13G2 Nx=1
xmir4 ibias ibias mire4 gnd npn13G2 Nx=1
xrmir1 mire1 gnd gnd rsil w=2u l=522.5u
xrmir2 mire2 gnd gnd rsil w=2u l=522.5u
xrmir3 mire3 gnd gnd rsil w=2u l=522.5u
xrmir4 mire4 gnd gnd rsil w=2u l=522.5u

* base feed, two pa_core feed resistors in series a side
xrbasep1 ibias bfp gnd rppd w=1u l=1.35u
xrbasep2 bfp basep gnd rppd w=1u l=1.35u
xrbasen1 ibias bfn gnd rppd w=1u l=1.35u
xrbasen2 bfn basen gnd rppd w=1u l=1.35u
xcbias ibias gnd cap_cmim w=17.7u l=17.7u ; half of pa_core's

* cascode base divider at half of pa_core's current, cut with the replica
xrctop vcc cascdiv gnd rppd w=1u l=1.9u
xrcbot cascdiv cbot gnd rppd w=1u l=16.3u ; shortened by the switch's 25 ohm
xswdiv cbot en gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2 ad=6p as=6p pd=40.6u ps=40.6u

* cascode base bypass and feed, as pa_core at half size
xrcdamp cascdiv cascd gnd rppd w=0.5u l=4u
xccasc cascd gnd cap_cmim w=18.2u l=18.2u
xrcfeed cascdiv casc gnd rppd w=1u l=1.4u

* estimated wire loads
cwirep irep gnd 50f ; route from the bias block
cwbasep basep gnd 3f
cwbasen basen gnd 3f
cwcep cep gnd 3f
cwcen cen gnd 3f
cwtail tail gnd 3f
cwcasc casc gnd 3f
cwout out gnd 50f ; route to the comparator
.ends replica

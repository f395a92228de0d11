* replica of a quarter PA cell
.subckt replica ibias out vcc gnd

* Built as pa_core with a quarter of its pair: the same unit devices at the same density,
* the same ballast and per-device tail and base-feed drops, so the replica tracks the
* cells in VBE, degeneration and self-heating.

* mirror, one unit at the pair's density, ratio 4
xqm1 ibias ibias em1 gnd npn13G2 Nx=1
xrm1 em1 gnd gnd rsil w=2u l=45.5u ; 163 ohm, set to match the pa_core tail at tt
cwib ibias gnd 50f ; route from the bias block

* base feed, 1.6 kohm a side for two devices
xrbp ibias basep gnd rppd w=0.5u l=2.7u
xrbn ibias basen gnd rppd w=0.5u l=2.7u

* common-emitter devices, two a side
xqp1 q1 basep e1 gnd npn13G2 Nx=1
xre1 e1 tail gnd rsil w=4u l=0.5u ; ballast
xqp2 q2 basep e2 gnd npn13G2 Nx=1
xre2 e2 tail gnd rsil w=4u l=0.5u
xqp3 q3 basen e3 gnd npn13G2 Nx=1
xre3 e3 tail gnd rsil w=4u l=0.5u
xqp4 q4 basen e4 gnd npn13G2 Nx=1
xre4 e4 tail gnd rsil w=4u l=0.5u

* tail degeneration, four pa_core tail resistors in series
xrt1 tail tmid1 gnd rsil w=10u l=12.3u
xrt2 tmid1 tmid2 gnd rsil w=10u l=12.3u
xrt3 tmid2 tmid3 gnd rsil w=10u l=12.3u
xrt4 tmid3 gnd gnd rsil w=10u l=12.3u

* cascode devices
xqc1 out casc q1 gnd npn13G2 Nx=1
xqc2 out casc q2 gnd npn13G2 Nx=1
xqc3 out casc q3 gnd npn13G2 Nx=1
xqc4 out casc q4 gnd npn13G2 Nx=1

* cascode base at 0.86 of vcc, a quarter of the divider current of pa_core
xrca vcc cascdiv gnd rppd w=0.5u l=2.2u
xrcb cascdiv gnd gnd rppd w=0.5u l=16.5u
xrcd cascdiv cascd gnd rppd w=1u l=4u
xccd cascd gnd cap_cmim w=18u l=18u
xrcf cascdiv casc gnd rppd w=1u l=2.8u ; 800 ohm feed for four bases
cwout out gnd 50f ; route to the comparator

.ends replica

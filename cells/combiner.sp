* 4-way transformer combiner, T4 to T6

.subckt combiner i1p i1n i2p i2n i3p i3n i4p i4n out vcc gnd

* input routes, 80 um, 25 degree L-C sections with the T4 and T5 primary caps
xr1p i1p a1p gnd combiner_line l=40p c=6f
xr1n i1n a1n gnd combiner_line l=40p c=6f
xr2p i2p a2p gnd combiner_line l=40p c=6f
xr2n i2n a2n gnd combiner_line l=40p c=6f
xr3p i3p a3p gnd combiner_line l=40p c=6f
xr3n i3n a3n gnd combiner_line l=40p c=6f
xr4p i4p a4p gnd combiner_line l=40p c=6f
xr4n i4n a4n gnd combiner_line l=40p c=6f

* primary resonators, 21 fF
xc1 a1p a1n cap_cmim w=3.72u l=3.72u
xc2 a2p a2n cap_cmim w=3.72u l=3.72u
xc3 a3p a3n cap_cmim w=3.72u l=3.72u
xc4 a4p a4n cap_cmim w=3.72u l=3.72u

* RF ground at the input centre taps, 1.36 pF
xcv1 vcc gnd cap_cmim w=30u l=30u
xcv2 vcc gnd cap_cmim w=30u l=30u
xcv3 vcc gnd cap_cmim w=30u l=30u
xcv4 vcc gnd cap_cmim w=30u l=30u

* T4 and T5, each loop grounded at its centre for a DC reference
xt4a a1p vcc a1n t4p gnd gnd combiner_xfmr lw=120p ls=44p
xt4b a2p vcc a2n gnd t4n gnd combiner_xfmr lw=120p ls=44p
xt5a a3p vcc a3n t5p gnd gnd combiner_xfmr lw=120p ls=44p
xt5b a4p vcc a4n gnd t5n gnd combiner_xfmr lw=120p ls=44p

* secondary resonators, 28 fF
xc4s t4p t4n cap_cmim w=4.3u l=4.3u
xc5s t5p t5n cap_cmim w=4.3u l=4.3u

* interstage routes, 90 um, 28 degree C-L-C sections
xq4p t4p u4p gnd combiner_line l=45p c=6.8f
xq4n t4n u4n gnd combiner_line l=45p c=6.8f
xq5p t5p u5p gnd combiner_line l=45p c=6.8f
xq5n t5n u5n gnd combiner_line l=45p c=6.8f

* T6 primary resonators, 30 fF
xc6a u4p u4n cap_cmim w=4.45u l=4.45u
xc6b u5p u5n cap_cmim w=4.45u l=4.45u

* T6 output balun
* The port and the grounded end sit on opposite sides of the output loop, so both halves run
* from out to gnd in parallel and T4 and T5 see the same hot end. With the halves in series the
* winding capacitance left the two inputs of each pair about 2 dB apart. The winding centre
* taps go to gnd to give the interstage common mode a low impedance.
xt6a u4p gnd u4n out gnd gnd combiner_xfmr lw=90p ls=100p
xt6b u5p gnd u5n out gnd gnd combiner_xfmr lw=90p ls=100p

* output resonator, 31 fF
xc6s out gnd cap_cmim w=4.52u l=4.52u

.ends combiner


* One half of a single-loop transformer, Q of 12 at 83.5 GHz on every coil.
* The winding is split at its centre tap into two halves with no mutual between them, each
* coupled to the half loop at 0.559, so the whole winding couples at 0.79 (stacked TopMetal2
* winding over a TopMetal1 half loop).
.subckt combiner_xfmr wa ct wb sa sb gnd lw=120p ls=44p
.param qr={2*3.14159265*83.5e9/12}
lwa wa nwa {lw/2}
rwa nwa ct {qr*lw/2}
lwb ct nwb {lw/2}
rwb nwb wb {qr*lw/2}
ls sa nsa {ls}
rs nsa sb {qr*ls}
kwa lwa ls 0.5586
kwb lwb ls 0.5586
kab lwa lwb 0

* winding capacitance, 12 fF between windings, split at both ends
cwa wa sa 6f
cwb wb sb 6f
cga wa gnd 2f
cgb wb gnd 2f
cgsa sa gnd 4f
cgsb sb gnd 4f
.ends combiner_xfmr


* TopMetal2 route, one side, 0.5 pH and 0.075 fF per um, Q of 12
.subckt combiner_line a b gnd l=40p c=6f
.param qr={2*3.14159265*83.5e9/12}
l1 a n1 {l}
r1 n1 b {qr*l}
ca a gnd {c/2}
cb b gnd {c/2}
.ends combiner_line

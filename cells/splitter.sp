* 4-way transformer splitter, T1 to T3

.subckt splitter in o1p o1n o2p o2n o3p o3n o4p o4n gnd

* input resonator, 31 fF
xcin in gnd cap_cmim w=4.52u l=4.52u

* T1 input balun
* The port and the grounded end sit on opposite sides of the input loop, so both halves run
* from in to gnd in parallel and T2 and T3 get the same drive. The winding centre taps go to
* gnd to give the interstage common mode a low impedance. The loop holds in at 0 V DC.
xt1a u2p gnd u2n in gnd gnd splitter_xfmr_tap lw=90p ls=100p
xt1b u3p gnd u3n in gnd gnd splitter_xfmr_tap lw=90p ls=100p

* T1 secondary resonators, 30 fF
xc1a u2p u2n cap_cmim w=4.45u l=4.45u
xc1b u3p u3n cap_cmim w=4.45u l=4.45u

* interstage routes, 90 um, 28 degree C-L-C sections
xq2p u2p t2p gnd splitter_line l=45p c=6.8f
xq2n u2n t2n gnd splitter_line l=45p c=6.8f
xq3p u3p t3p gnd splitter_line l=45p c=6.8f
xq3n u3n t3n gnd splitter_line l=45p c=6.8f

* T2 and T3 primary resonators, 28 fF
xc2p t2p t2n cap_cmim w=4.3u l=4.3u
xc3p t3p t3n cap_cmim w=4.3u l=4.3u

* T2 and T3, each loop grounded at its centre for a DC reference
* The output windings have no centre tap, so the outputs float at DC and take the driver bias.
xt2a a1p a1n t2p gnd gnd splitter_xfmr lw=120p ls=44p
xt2b a2p a2n gnd t2n gnd splitter_xfmr lw=120p ls=44p
xt3a a3p a3n t3p gnd gnd splitter_xfmr lw=120p ls=44p
xt3b a4p a4n gnd t3n gnd splitter_xfmr lw=120p ls=44p

* output resonators, 21 fF
xc1 a1p a1n cap_cmim w=3.72u l=3.72u
xc2 a2p a2n cap_cmim w=3.72u l=3.72u
xc3 a3p a3n cap_cmim w=3.72u l=3.72u
xc4 a4p a4n cap_cmim w=3.72u l=3.72u

* output routes, 80 um, 25 degree L-C sections with the output resonators
xr1p a1p o1p gnd splitter_line l=40p c=6f
xr1n a1n o1n gnd splitter_line l=40p c=6f
xr2p a2p o2p gnd splitter_line l=40p c=6f
xr2n a2n o2n gnd splitter_line l=40p c=6f
xr3p a3p o3p gnd splitter_line l=40p c=6f
xr3n a3n o3n gnd splitter_line l=40p c=6f
xr4p a4p o4p gnd splitter_line l=40p c=6f
xr4n a4n o4n gnd splitter_line l=40p c=6f

.ends splitter


* One half of a single-loop transformer, Q of 12 at 83.5 GHz on every coil
* TopMetal2 winding over a TopMetal1 half loop, k = 0.79
.subckt splitter_xfmr wa wb sa sb gnd lw=120p ls=44p
.param qr={2*3.14159265*83.5e9/12}
lw wa nw {lw}
rw nw wb {qr*lw}
ls sa ns {ls}
rs ns sb {qr*ls}
kw lw ls 0.79

* winding capacitance, 12 fF between windings, split at both ends
cwa wa sa 6f
cwb wb sb 6f
cga wa gnd 2f
cgb wb gnd 2f
cgsa sa gnd 4f
cgsb sb gnd 4f
.ends splitter_xfmr


* As splitter_xfmr with a centre tap on the winding.
* The winding is split at its tap into two halves with no mutual between them, each coupled
* to the half loop at 0.559, so the whole winding couples at 0.79.
.subckt splitter_xfmr_tap wa ct wb sa sb gnd lw=90p ls=100p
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
.ends splitter_xfmr_tap


* TopMetal2 route, one side, 0.5 pH and 0.075 fF per um, Q of 12
.subckt splitter_line a b gnd l=40p c=6f
.param qr={2*3.14159265*83.5e9/12}
l1 a n1 {l}
r1 n1 b {qr*l}
ca a gnd {c/2}
cb b gnd {c/2}
.ends splitter_line

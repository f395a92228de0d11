* driver core
.subckt drv_core inp inn outp outn ibias vcc gnd

* common-emitter pair, 4 unit devices a side at 1.5 mA
xce1 cep inp ep1 gnd npn13G2 Nx=1
xce2 cep inp ep2 gnd npn13G2 Nx=1
xce3 cep inp ep3 gnd npn13G2 Nx=1
xce4 cep inp ep4 gnd npn13G2 Nx=1
xce5 cen inn ep5 gnd npn13G2 Nx=1
xce6 cen inn ep6 gnd npn13G2 Nx=1
xce7 cen inn ep7 gnd npn13G2 Nx=1
xce8 cen inn ep8 gnd npn13G2 Nx=1

* emitter ballast, 3 ohm each
xrb1 ep1 tail gnd rsil w=4u l=0.5u
xrb2 ep2 tail gnd rsil w=4u l=0.5u
xrb3 ep3 tail gnd rsil w=4u l=0.5u
xrb4 ep4 tail gnd rsil w=4u l=0.5u
xrb5 ep5 tail gnd rsil w=4u l=0.5u
xrb6 ep6 tail gnd rsil w=4u l=0.5u
xrb7 ep7 tail gnd rsil w=4u l=0.5u
xrb8 ep8 tail gnd rsil w=4u l=0.5u

* tail degeneration, 20 ohm for 0.24 V at 12 mA
xrtail tail gnd gnd rsil w=5u l=13u

* cascode devices
xcb1 outp casc cep gnd npn13G2 Nx=1
xcb2 outp casc cep gnd npn13G2 Nx=1
xcb3 outp casc cep gnd npn13G2 Nx=1
xcb4 outp casc cep gnd npn13G2 Nx=1
xcb5 outn casc cen gnd npn13G2 Nx=1
xcb6 outn casc cen gnd npn13G2 Nx=1
xcb7 outn casc cen gnd npn13G2 Nx=1
xcb8 outn casc cen gnd npn13G2 Nx=1

* bias mirror
* Eight unit devices at 94 uA, 1/16 of the pair's density. The driver current never halves,
* so the fixed VBE offset between the two sides is simply taken up by the degeneration.
* Mismatch: 10% x sqrt(1/8 + 1/8) x 26 mV / (0.245 V + 26 mV) = 0.48% at one sigma, 1.4% at 3 sigma.
xmir1 ibias ibias mire gnd npn13G2 Nx=1
xmir2 ibias ibias mire gnd npn13G2 Nx=1
xmir3 ibias ibias mire gnd npn13G2 Nx=1
xmir4 ibias ibias mire gnd npn13G2 Nx=1
xmir5 ibias ibias mire gnd npn13G2 Nx=1
xmir6 ibias ibias mire gnd npn13G2 Nx=1
xmir7 ibias ibias mire gnd npn13G2 Nx=1
xmir8 ibias ibias mire gnd npn13G2 Nx=1
* 500 ohm, the tail drop plus Vt ln 16 at 0.75 mA
xrmir mire gnd gnd rsil w=2u l=142u

* base feed
* 155 ohm a side to the bypassed mirror node, so the feed also loads both modes at the
* input. It costs 1.8 dB of gain, which the branch has to spare, and damps the common mode.
xrbasep ibias inp gnd rppd w=2u l=1u
xrbasen ibias inn gnd rppd w=2u l=1u
xcbias ibias gnd cap_cmim w=25u l=25u

* cascode base divider
* 0.5 mA sets 0.79 vcc, with the same damped bypass as in pa_core.
xrctop vcc casc gnd rppd w=1u l=3.65u
xrcbot casc gnd gnd rppd w=1u l=15.2u
xrcdamp casc cascd gnd rppd w=1u l=4u
xccasc cascd gnd cap_cmim w=20u l=20u

* estimated wire loads
cwinp inp gnd 3f
cwinn inn gnd 3f
cwcep cep gnd 2f
cwcen cen gnd 2f
cwoutp outp gnd 4f
cwoutn outn gnd 4f
cwtail tail gnd 2f
cwcasc casc gnd 3f
.ends drv_core

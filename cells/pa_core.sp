* PA cell core
.subckt pa_core inp inn outp outn ibias vcc gnd

* common-emitter pair, 8 unit devices a side at 1.625 mA
xce1 cep inp ep1 gnd npn13G2 Nx=1
xce2 cep inp ep2 gnd npn13G2 Nx=1
xce3 cep inp ep3 gnd npn13G2 Nx=1
xce4 cep inp ep4 gnd npn13G2 Nx=1
xce5 cep inp ep5 gnd npn13G2 Nx=1
xce6 cep inp ep6 gnd npn13G2 Nx=1
xce7 cep inp ep7 gnd npn13G2 Nx=1
xce8 cep inp ep8 gnd npn13G2 Nx=1
xce9 cen inn ep9 gnd npn13G2 Nx=1
xce10 cen inn ep10 gnd npn13G2 Nx=1
xce11 cen inn ep11 gnd npn13G2 Nx=1
xce12 cen inn ep12 gnd npn13G2 Nx=1
xce13 cen inn ep13 gnd npn13G2 Nx=1
xce14 cen inn ep14 gnd npn13G2 Nx=1
xce15 cen inn ep15 gnd npn13G2 Nx=1
xce16 cen inn ep16 gnd npn13G2 Nx=1

* emitter ballast, 3 ohm each
xrb1 ep1 tail gnd rsil w=4u l=0.5u
xrb2 ep2 tail gnd rsil w=4u l=0.5u
xrb3 ep3 tail gnd rsil w=4u l=0.5u
xrb4 ep4 tail gnd rsil w=4u l=0.5u
xrb5 ep5 tail gnd rsil w=4u l=0.5u
xrb6 ep6 tail gnd rsil w=4u l=0.5u
xrb7 ep7 tail gnd rsil w=4u l=0.5u
xrb8 ep8 tail gnd rsil w=4u l=0.5u
xrb9 ep9 tail gnd rsil w=4u l=0.5u
xrb10 ep10 tail gnd rsil w=4u l=0.5u
xrb11 ep11 tail gnd rsil w=4u l=0.5u
xrb12 ep12 tail gnd rsil w=4u l=0.5u
xrb13 ep13 tail gnd rsil w=4u l=0.5u
xrb14 ep14 tail gnd rsil w=4u l=0.5u
xrb15 ep15 tail gnd rsil w=4u l=0.5u
xrb16 ep16 tail gnd rsil w=4u l=0.5u

* tail degeneration, 9.5 ohm for 0.25 V at 26 mA
xrtail tail gnd gnd rsil w=10u l=12.3u

* cascode devices
xcb1 outp casc cep gnd npn13G2 Nx=1
xcb2 outp casc cep gnd npn13G2 Nx=1
xcb3 outp casc cep gnd npn13G2 Nx=1
xcb4 outp casc cep gnd npn13G2 Nx=1
xcb5 outp casc cep gnd npn13G2 Nx=1
xcb6 outp casc cep gnd npn13G2 Nx=1
xcb7 outp casc cep gnd npn13G2 Nx=1
xcb8 outp casc cep gnd npn13G2 Nx=1
xcb9 outn casc cen gnd npn13G2 Nx=1
xcb10 outn casc cen gnd npn13G2 Nx=1
xcb11 outn casc cen gnd npn13G2 Nx=1
xcb12 outn casc cen gnd npn13G2 Nx=1
xcb13 outn casc cen gnd npn13G2 Nx=1
xcb14 outn casc cen gnd npn13G2 Nx=1
xcb15 outn casc cen gnd npn13G2 Nx=1
xcb16 outn casc cen gnd npn13G2 Nx=1

* bias mirror, 8 units at 1/8 of the pair's density
* A single unit at the pair's 1.625 mA sits near its knee, where a 10% area draw moves VBE
* by 7.7 mV. Eight units at 0.2 mA move 3.2 mV each and average over eight draws.
* Each unit carries its own resistor, which takes up the 107 mV that the mirror sits below
* the pair (Vt ln 8 and the pair's high injection) on top of the 0.25 V tail drop.
xmir1 ibias ibias mire1 gnd npn13G2 Nx=1
xmir2 ibias ibias mire2 gnd npn13G2 Nx=1
xmir3 ibias ibias mire3 gnd npn13G2 Nx=1
xmir4 ibias ibias mire4 gnd npn13G2 Nx=1
xmir5 ibias ibias mire5 gnd npn13G2 Nx=1
xmir6 ibias ibias mire6 gnd npn13G2 Nx=1
xmir7 ibias ibias mire7 gnd npn13G2 Nx=1
xmir8 ibias ibias mire8 gnd npn13G2 Nx=1
xrmir1 mire1 gnd gnd rsil w=2u l=522.5u ; 1.83 kohm, 26.0 mA tail at 1.625 mA (tt)
xrmir2 mire2 gnd gnd rsil w=2u l=522.5u
xrmir3 mire3 gnd gnd rsil w=2u l=522.5u
xrmir4 mire4 gnd gnd rsil w=2u l=522.5u
xrmir5 mire5 gnd gnd rsil w=2u l=522.5u
xrmir6 mire6 gnd gnd rsil w=2u l=522.5u
xrmir7 mire7 gnd gnd rsil w=2u l=522.5u
xrmir8 mire8 gnd gnd rsil w=2u l=522.5u

* base feed, 400 ohm to the bypassed mirror node
xrbasep ibias inp gnd rppd w=1u l=1.35u
xrbasen ibias inn gnd rppd w=1u l=1.35u
xcbias ibias gnd cap_cmim w=25u l=25u

* cascode base divider
* 1 mA through 2.4 kohm sets 0.88 vcc, higher than the usual 0.78, because the pair
* saturated first at the slow corners, where the tail node reaches 0.31 V at ss_85c.
* The divider also sinks the reversed base current of the cascode devices under avalanche
* at ff_85c.
xrctop vcc cascdiv gnd rppd w=2u l=1.9u
xrcbot cascdiv gnd gnd rppd w=2u l=16.5u

* cascode base bypass and feed
* The common mode of the cascode needs a resistive base. With less than about 1 kohm in
* series with the 1 pF bypass its mu fell below 1 between 50 and 90 GHz at ff_0c, and with
* the bases tied straight to the divider it was 1.04. The 200 ohm feed brings it to 1.18.
* The bypass filters only below 150 MHz.
xrcdamp cascdiv cascd gnd rppd w=1u l=4u
xccasc cascd gnd cap_cmim w=25.8u l=25.8u
xrcfeed cascdiv casc gnd rppd w=2u l=1.4u

.ends pa_core

* kick: ring-down of the modes that S-parameters cannot see, and of the bias core loop
.include $ROOT/cells/levels/eband_pa.sp

.param hirange=1

* Supplies and reference
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}
iiref 0 iref 50u
rirefp iref 0 1meg

* Code 6, enable low and range, driven as the controller's output buffers drive them
vlo lo 0 0
vhi hi 0 {vdig}
xb0 code0 lo vdig 0 sg13g2_buf_2
xb1 code1 hi vdig 0 sg13g2_buf_2
xb2 code2 hi vdig 0 sg13g2_buf_2
xb3 code3 lo vdig 0 sg13g2_buf_2
xben enable lo vdig 0 sg13g2_buf_2
vrange range 0 {hirange*vdig}

* 50 ohm ports, no signal
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vdig 0 iref code0 code1 code2 code3 range ready cmp enable eband_pa

* Kicks: 1 mA, 10 ps wide with 3 ps edges, 250 ps apart
* Common mode on the cascode base of branch 1 alone
ikcm 0 xdut.xbr1.xpa.casc pulse(0 1m 100p 3p 3p 10p 1)
* Anti-phase between the two branches of T4
ikt4a xdut.p1n xdut.p1p pulse(0 1m 350p 3p 3p 10p 1)
ikt4b xdut.p2p xdut.p2n pulse(0 1m 350p 3p 3p 10p 1)
* Anti-phase between the T4 and T5 halves
ikh1 xdut.p1n xdut.p1p pulse(0 1m 600p 3p 3p 10p 1)
ikh2 xdut.p2n xdut.p2p pulse(0 1m 600p 3p 3p 10p 1)
ikh3 xdut.p3p xdut.p3n pulse(0 1m 600p 3p 3p 10p 1)
ikh4 xdut.p4p xdut.p4n pulse(0 1m 600p 3p 3p 10p 1)
* Bias core: 20 uA for 2 ns into the node that carries its compensation cap, in a run of its own
ikbias 0 xdut.xbias.xcore.na pulse(0 20u 30n 0.5n 0.5n 2n 1)

* Trapezoidal integration adds no damping of its own to a ring-down. With gear the RF run
* also stopped at ss_85c in the low range, at the T4 kick.
* The default solver, because on KLU whether the operating point is found moved with any change
* of the netlist. A run takes about three times as long as on KLU.
.options method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* name, data file, kick time, read time and window end after the kick, high-pass width
echo "cm kick_rf.dat 100e-12 100e-12 175e-12 100e-12" > kicks.txt
echo "t4 kick_rf.dat 350e-12 100e-12 175e-12 100e-12" >> kicks.txt
echo "halves kick_rf.dat 600e-12 100e-12 175e-12 100e-12" >> kicks.txt
echo "bias kick_bias.dat 30e-9 150e-9 250e-9 0" >> kicks.txt

* RF kicks
save xdut.xbr1.xpa.casc xdut.xbr2.xpa.casc xdut.xbr3.xpa.casc xdut.xbr4.xpa.casc
save xdut.p1p xdut.p1n xdut.p2p xdut.p2n xdut.p3p xdut.p3n xdut.p4p xdut.p4n
tran 1p 0.83n 0 1p
let cm_casc1 = v(xdut.xbr1.xpa.casc)
let cm_casc2 = v(xdut.xbr2.xpa.casc)
let cm_casc3 = v(xdut.xbr3.xpa.casc)
let cm_casc4 = v(xdut.xbr4.xpa.casc)
let d1 = v(xdut.p1p) - v(xdut.p1n)
let d2 = v(xdut.p2p) - v(xdut.p2n)
let d3 = v(xdut.p3p) - v(xdut.p3n)
let d4 = v(xdut.p4p) - v(xdut.p4n)
let t4_pair12 = d1 - d2
let halves_pair = d1 + d2 - d3 - d4
wrdata kick_rf.dat cm_casc1 cm_casc2 cm_casc3 cm_casc4 t4_pair12 halves_pair

* Bias core kick, with the RF kicks off
alter @ikcm[pulse] = [ 0 0 100p 3p 3p 10p 1 ]
alter @ikt4a[pulse] = [ 0 0 350p 3p 3p 10p 1 ]
alter @ikt4b[pulse] = [ 0 0 350p 3p 3p 10p 1 ]
alter @ikh1[pulse] = [ 0 0 600p 3p 3p 10p 1 ]
alter @ikh2[pulse] = [ 0 0 600p 3p 3p 10p 1 ]
alter @ikh3[pulse] = [ 0 0 600p 3p 3p 10p 1 ]
alter @ikh4[pulse] = [ 0 0 600p 3p 3p 10p 1 ]
save xdut.xbias.xcore.nc xdut.xbias.dacout
tran 2n 285n 0 2n
let bias_core = v(xdut.xbias.xcore.nc)
let bias_dac = v(xdut.xbias.dacout)
wrdata kick_bias.dat bias_core bias_dac
.endc
.end

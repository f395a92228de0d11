Combiner loss, four in-phase 100 ohm differential sources into 50 ohm

.param hirange=1

vcc vcc 0 {vdd}

* sources at vcc so no DC current flows, 1 V differential EMF each
vs1p s1p 0 dc {vdd} ac 0.5
vs1n s1n 0 dc {vdd} ac 0.5 180
vs2p s2p 0 dc {vdd} ac 0.5
vs2n s2n 0 dc {vdd} ac 0.5 180
vs3p s3p 0 dc {vdd} ac 0.5
vs3n s3n 0 dc {vdd} ac 0.5 180
vs4p s4p 0 dc {vdd} ac 0.5
vs4n s4n 0 dc {vdd} ac 0.5 180
r1p s1p i1p 50
r1n s1n i1n 50
r2p s2p i2p 50
r2n s2n i2n 50
r3p s3p i3p 50
r3n s3n i3n 50
r4p s4p i4p 50
r4n s4n i4n 50

xdut i1p i1n i2p i2n i3p i3n i4p i4n out vcc 0 combiner
rload out 0 50

.save v(out) v(i1p) v(i1n)
.ac lin 51 81g 86g

.control
set num_threads=1
run

* loss against the available power of four 1 V sources in 100 ohm
let pout = mag(v(out))^2/100
let loss = 10*log10((4/800)/pout)
let loss_max = vecmax(loss)
echo "loss_db = $&loss_max"

* port 1 with all four driven, 83.5 GHz is point 25 of the sweep
let iport = ((0.5 - v(i1p)) - (-0.5 - v(i1n)))/100
let zport = (v(i1p) - v(i1n))/iport
let zport_re = real(zport[25])
let zport_im = imag(zport[25])
echo "zport_re_ohm = $&zport_re"
echo "zport_im_ohm = $&zport_im"
.endc

.end

* splitter and combiner losses at 83.5 GHz for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vcc vcc 0 {vdd}

* splitter from a 50 ohm source into four 100 ohm differential loads
vsin sin 0 dc 0 ac 1
rsin sin in 50
xsplit in o1p o1n o2p o2n o3p o3n o4p o4n 0 splitter
rl1p o1p 0 50
rl1n o1n 0 50
rl2p o2p 0 50
rl2n o2n 0 50
rl3p o3p 0 50
rl3n o3n 0 50
rl4p o4p 0 50
rl4n o4n 0 50

* combiner from four in-phase 100 ohm differential sources into 50 ohm
* The sources sit at vcc so that no DC current flows through the centre taps.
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
xcomb i1p i1n i2p i2n i3p i3n i4p i4n out vcc 0 combiner
rload out 0 50

.ac lin 1 83.5g 83.5g

.control
set num_threads=1
run

* splitter: available power of a 1 V source in 50 ohm against the four outputs
let psplit = (mag(v(o1p) - v(o1n))^2 + mag(v(o2p) - v(o2n))^2 + mag(v(o3p) - v(o3n))^2 + mag(v(o4p) - v(o4n))^2)/200
let splitter_loss = 10*log10((1/400)/psplit)
echo "splitter_loss_db = $&splitter_loss"

* combiner: power delivered into the four inputs against the output power
let vd1 = v(i1p) - v(i1n)
let id1 = ((0.5 - v(i1p)) - (-0.5 - v(i1n)))/100
let vd2 = v(i2p) - v(i2n)
let id2 = ((0.5 - v(i2p)) - (-0.5 - v(i2n)))/100
let vd3 = v(i3p) - v(i3n)
let id3 = ((0.5 - v(i3p)) - (-0.5 - v(i3n)))/100
let vd4 = v(i4p) - v(i4n)
let id4 = ((0.5 - v(i4p)) - (-0.5 - v(i4n)))/100
let pcomb = (real(vd1*conj(id1)) + real(vd2*conj(id2)) + real(vd3*conj(id3)) + real(vd4*conj(id4)))/2
let pout = (real(v(out))^2 + imag(v(out))^2)/100
let combiner_loss = 10*log10(pcomb/pout)
let transducer_loss = 10*log10((4/800)/pout)
echo "combiner_loss_db = $&combiner_loss"
echo "combiner_transducer_loss_db = $&transducer_loss"
.endc
.end

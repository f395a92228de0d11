* short stepped-power branch run for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/levels/branch.sp

.param hirange=$HIRANGE
.param rsource=100
.param f0=83.5e9
.param ncyc=$CYCLES
.param nstep=$STEPS
.param tmax=$TIMESTEP
.csparam tstop_v={(nstep*ncyc + 1)/f0}
.csparam tmax_v={tmax}

* supply and bias, as in the branch bench
vcc vcc 0 {vdd}
ibdrv vcc ibdrv 0.75m
ibpa vcc ibpa {0.8125m*(1 + hirange)}

xbr inp inn outp outn ibdrv ibpa vcc 0 branch

* stepped source
* The plan node carries the available power in dBm, stepping at every ncyc cycles with a
* one-cycle ramp.
vplan plan 0 pwl($POWER_PLAN)
bsrcp srcp 0 v = 0.5*sqrt(8*rsource*1e-3*pow(10, v(plan)/10))*sin(2*pi*f0*time)
bsrcn srcn 0 v = -v(srcp)
rsrcp srcp inp {rsource/2}
rsrcn srcn inn {rsource/2}

* load: the combiner with all four inputs driven in phase, as in the branch bench
vip outp i1p dc 0
vin outn i1n dc 0
e2p i2p 0 outp 0 1
e2n i2n 0 outn 0 1
e3p i3p 0 outp 0 1
e3n i3n 0 outn 0 1
e4p i4p 0 outp 0 1
e4n i4n 0 outn 0 1
xcomb i1p i1n i2p i2n i3p i3n i4p i4n rfout vcc 0 combiner
rrfout rfout 0 50

.save v(srcp) v(srcn) v(outp) v(outn) i(vip) i(vin)
.options klu

.control
set num_threads=1
tran $&tmax_v $&tstop_v 0 $&tmax_v
let vsrc = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let iout = (i(vip) - i(vin))/2
set wr_singlescale
set wr_vecnames
wrdata $WAVE_FILE vsrc vout iout
.endc
.end

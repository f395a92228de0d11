* branch compression at 83.5 GHz
.include $ROOT/cells/levels/branch.sp

.param hirange=1
.param rsource=100
.param f0=83.5e9
.param ncyc=25
.param nstep=34
.param pstart=-32
.param pstep=1
.param tstep={ncyc/f0}
.param tramp={1/f0}
.param tstop={(nstep*ncyc + 1)/f0}
.csparam f0_v={f0}
.csparam ncyc_v={ncyc}
.csparam nstep_v={nstep}
.csparam pstart_v={pstart}
.csparam pstep_v={pstep}
.csparam rsource_v={rsource}
.csparam tstop_v={tstop}

* supply and bias
vcc vcc 0 {vdd}
ibdrv vcc ibdrv 0.75m
ibpa vcc ibpa {0.8125m*(1 + hirange)}

xbr inp inn outp outn ibdrv ibpa vcc 0 branch

* stepped source
* The open-circuit differential amplitude is sqrt(8 rsource P) for an available power P,
* and each step ramps in over one cycle.
bsrcp srcp 0 v = 0.5*sqrt(8*rsource*1e-3*pow(10, (pstart + pstep*max(floor(time/tstep) - 1 + min((time - floor(time/tstep)*tstep)/tramp, 1), 0))/10))*sin(2*pi*f0*time)
bsrcn srcn 0 v = -v(srcp)
rsrcp srcp inp {rsource/2}
rsrcn srcn inn {rsource/2}

* load: the combiner with all four inputs driven in phase
* Inputs 2 to 4 copy the branch output through controlled sources, so input 1 shows the
* port impedance of the corner at the tone and its harmonics, and the PA is fed through it.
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

* probes
.save v(srcp) v(srcn) v(outp) v(outn) i(vip) i(vin) v(ibdrv) v(ibpa) v(xbr.drvinp) v(xbr.drvinn) v(xbr.drvoutp)
+ v(xbr.drvoutn) v(xbr.xdrv.cep) v(xbr.xdrv.cen) v(xbr.xdrv.casc) v(xbr.xdrv.mire) v(xbr.xdrv.ep1)
+ v(xbr.xdrv.ep2) v(xbr.xdrv.ep3) v(xbr.xdrv.ep4) v(xbr.xdrv.ep5) v(xbr.xdrv.ep6) v(xbr.xdrv.ep7)
+ v(xbr.xdrv.ep8) v(xbr.painp) v(xbr.painn) v(xbr.paoutp) v(xbr.paoutn) v(xbr.xpa.cep)
+ v(xbr.xpa.cen) v(xbr.xpa.casc) v(xbr.xpa.mire1) v(xbr.xpa.ep1) v(xbr.xpa.ep2) v(xbr.xpa.ep3)
+ v(xbr.xpa.ep4) v(xbr.xpa.ep5) v(xbr.xpa.ep6) v(xbr.xpa.ep7) v(xbr.xpa.ep8) v(xbr.xpa.ep9)
+ v(xbr.xpa.ep10) v(xbr.xpa.ep11) v(xbr.xpa.ep12) v(xbr.xpa.ep13) v(xbr.xpa.ep14) v(xbr.xpa.ep15)
+ v(xbr.xpa.ep16)

* KLU, because the extracted PA cell made the run 2.4 times slower on the default solver
.options klu

.control
set num_threads=1
tran 0.25p $&tstop_v 0 0.25p

* worst junction voltages over every device
let vcemax = v(ibdrv) - v(xbr.xdrv.mire)
let vcbmax = 0*vcemax

* driver
let vce = v(xbr.drvoutp) - v(xbr.xdrv.cep)
let vcemax = (vcemax + vce + abs(vcemax - vce))/2
let vcb = v(xbr.drvoutp) - v(xbr.xdrv.casc)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
let vcb = v(xbr.xdrv.cep) - v(xbr.drvinp)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
foreach k 1 2 3 4
  let vce = v(xbr.xdrv.cep) - v(xbr.xdrv.ep$k)
  let vcemax = (vcemax + vce + abs(vcemax - vce))/2
end
let vce = v(xbr.drvoutn) - v(xbr.xdrv.cen)
let vcemax = (vcemax + vce + abs(vcemax - vce))/2
let vcb = v(xbr.drvoutn) - v(xbr.xdrv.casc)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
let vcb = v(xbr.xdrv.cen) - v(xbr.drvinn)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
foreach k 5 6 7 8
  let vce = v(xbr.xdrv.cen) - v(xbr.xdrv.ep$k)
  let vcemax = (vcemax + vce + abs(vcemax - vce))/2
end
* PA cell
let vce = v(ibpa) - v(xbr.xpa.mire1)
let vcemax = (vcemax + vce + abs(vcemax - vce))/2
let vce = v(xbr.paoutp) - v(xbr.xpa.cep)
let vcemax = (vcemax + vce + abs(vcemax - vce))/2
let vcb = v(xbr.paoutp) - v(xbr.xpa.casc)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
let vcb = v(xbr.xpa.cep) - v(xbr.painp)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
foreach k 1 2 3 4 5 6 7 8
  let vce = v(xbr.xpa.cep) - v(xbr.xpa.ep$k)
  let vcemax = (vcemax + vce + abs(vcemax - vce))/2
end
let vce = v(xbr.paoutn) - v(xbr.xpa.cen)
let vcemax = (vcemax + vce + abs(vcemax - vce))/2
let vcb = v(xbr.paoutn) - v(xbr.xpa.casc)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
let vcb = v(xbr.xpa.cen) - v(xbr.painn)
let vcbmax = (vcbmax + vcb + abs(vcbmax - vcb))/2
foreach k 9 10 11 12 13 14 15 16
  let vce = v(xbr.xpa.cen) - v(xbr.xpa.ep$k)
  let vcemax = (vcemax + vce + abs(vcemax - vce))/2
end

* waveforms and step plan for meas/compression.py
let vsrc = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let iout = (i(vip) - i(vin))/2
let vcasc = v(xbr.xpa.casc)
set wr_singlescale
set wr_vecnames
wrdata branch_wave.txt vsrc vout iout vcemax vcbmax vcasc
echo "f0 $&f0_v" > branch_meta.txt
echo "ncyc $&ncyc_v" >> branch_meta.txt
echo "nstep $&nstep_v" >> branch_meta.txt
echo "pstart $&pstart_v" >> branch_meta.txt
echo "pstep $&pstep_v" >> branch_meta.txt
echo "rsource $&rsource_v" >> branch_meta.txt
.endc
.end

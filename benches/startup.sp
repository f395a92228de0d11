* bias core start-up under fast and slow supply ramps
.include $ROOT/cells/levels/bias.sp
.param hirange=1
.param ramp=1u
.param tfall=1

* stand-in of a core's ibias input: four diode-connected units over rsil
* Self-heating is off in the stand-ins, because diodes that jump from zero to 1.6 mA
* in a few ns give the kit's thermal node a NaN.
.subckt startup_load pin gnd rdeg=123
vm pin p 0
xq1 p p e gnd npn13G2 Nx=1 selft=0
xq2 p p e gnd npn13G2 Nx=1 selft=0
xq3 p p e gnd npn13G2 Nx=1 selft=0
xq4 p p e gnd npn13G2 Nx=1 selft=0
xr e gnd gnd rsil w=1u l={(rdeg-9)*1.01e-6/7}
.ends startup_load

* supplies through source resistance
vsup sup 0 pwl(0 0 {ramp} {vdd} {tfall} {vdd} {tfall+70u} 2.0)
rsup sup vcc 0.5
cdec vcc 0 100p
vdsup dsup 0 {vdig}
rdsup dsup vdig 2
cddec vdig 0 20p

* reference current, 50 uA with 20 Mohm across it
iref 0 iref 50u
rref iref 0 20meg

* code 6 and range from vdig-level drivers
rc0 code0 0 1k
rc1 code1 vdig 1k
rc2 code2 vdig 1k
rc3 code3 0 1k
vrange rsrc 0 {hirange*vdig}
rrange rsrc range 1k

xbias iref code0 code1 code2 code3 range ready ipa1 ipa2 ipa3 ipa4 idrv1 idrv2 idrv3 idrv4 irep itgt vcc vdig 0 bias

* loads, and the comparator's target resistor on itgt
xl1 ipa1 0 startup_load rdeg=123
xl2 ipa2 0 startup_load rdeg=123
xl3 ipa3 0 startup_load rdeg=123
xl4 ipa4 0 startup_load rdeg=123
xd1 idrv1 0 startup_load rdeg=267
xd2 idrv2 0 startup_load rdeg=267
xd3 idrv3 0 startup_load rdeg=267
xd4 idrv4 0 startup_load rdeg=267
xlr irep 0 startup_load rdeg=123
xrtgt vcc itgt 0 rppd w=4u l=37.1u

.save v(vcc) v(vdig) v(ready) i(v.xl1.vm)
.options method=gear reltol=1e-4

.control
set num_threads=1

* 1 us ramp
alterparam ramp=1u
reset
* A 100 ns step ceiling stopped this ramp at ss_85c with a timestep too small in the core.
tran 10n 10u 0 50n
let t90 = -1
let t95 = -1
let tready = -1
meas tran vfinal find v(vcc) at=10u
meas tran ifinal find i(v.xl1.vm) at=10u
meas tran vdfinal find v(vdig) at=10u
let v90 = 0.9*vfinal
let i95 = 0.95*ifinal
let vhalf = 0.5*vdfinal
meas tran t90 when v(vcc)=$&v90 rise=1
meas tran t95 when i(v.xl1.vm)=$&i95 rise=last
meas tran tready when v(ready)=$&vhalf rise=1

* A core already within 5% when vcc reaches 90% has no settling time left. One that
* never starts leaves only leakage in the load, so under 0.2 mA there is no figure.
if t90 > 0 and t95 > 0 and ifinal > 2e-4
  let settle = (t95 - t90)*1e6
  if settle < 0
    let settle = 0
  end
  echo settle_us = $&settle
end
if tready > 0
  let ready_us = tready*1e6
  echo ready_us = $&ready_us
end

* 100 us ramp, held, then down to 2.0 V over 70 us
alterparam ramp=100u
alterparam tfall=115u
reset
tran 50n 190u 0 500n
let t90 = -1
let t95 = -1
let tready = -1
meas tran vfinal find v(vcc) at=110u
meas tran ifinal find i(v.xl1.vm) at=110u
meas tran vdfinal find v(vdig) at=110u
let v90 = 0.9*vfinal
let i95 = 0.95*ifinal
let vhalf = 0.5*vdfinal
meas tran t90 when v(vcc)=$&v90 rise=1
meas tran t95 when i(v.xl1.vm)=$&i95 rise=last to=115u
meas tran tready when v(ready)=$&vhalf rise=1

* A core already within 5% when vcc reaches 90% has no settling time left. One that
* never starts leaves only leakage in the load, so under 0.2 mA there is no figure.
if t90 > 0 and t95 > 0 and ifinal > 2e-4
  let settle = (t95 - t90)*1e6
  if settle < 0
    let settle = 0
  end
  echo settle_us = $&settle
end
if tready > 0
  let ready_us = tready*1e6
  echo ready_us = $&ready_us
end

* vcc trips, at the die
let trise = -1
let tdrop = -1
meas tran trise when v(ready)=$&vhalf rise=1 to=115u
meas tran tdrop when v(ready)=$&vhalf fall=1 from=115u
if trise > 0
  meas tran ready_rise_v find v(vcc) at=$&trise
end
if tdrop > 0
  meas tran ready_fall_v find v(vcc) at=$&tdrop
end
.endc
.end

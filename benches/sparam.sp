* sparam: whole amplifier at its trimmed code, S-parameters from 1 to 200 GHz
.include $ROOT/cells/levels/eband_pa.sp

.param hirange=1

* Supplies and reference
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}
iiref 0 iref 50u
rirefp iref 0 100meg

* Code, range and enable pins, driven as the controller's output buffers drive them
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xb0 code0 c0 vdig 0 sg13g2_buf_2
xb1 code1 c1 vdig 0 sg13g2_buf_2
xb2 code2 c2 vdig 0 sg13g2_buf_2
xb3 code3 c3 vdig 0 sg13g2_buf_2
ven en_src 0 0
xben enable en_src vdig 0 sg13g2_buf_2
vrange range 0 {hirange*vdig}

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vcc vdig 0 iref code0 code1 code2 code3 range ready cmp enable eband_pa

* The default solver, because KLU lost the operating point of one trial code at ss_85c.
* noopiter skips plain Newton, which never converges here (the npn13G2 thermal nodes blow
* up on its first steps) and whose failed iterations were most of each op.
.options method=gear reltol=1e-4 noopiter

.csparam vdig_level = {vdig}

.control
set num_threads=1

* Trim by the controller's own search, one operating point a step
* Each op opens a new plot, so the running code is kept in variables.
let high = vdig_level
set high = "$&high"
set code = 0
set weight = 8
alter ven dc = $high
foreach bit 3 2 1 0
  alter vc$bit dc = $high
  op
  let level = v(cmp)
  if level > $high / 2
    alter vc$bit dc = 0
  else
    let sum = $code + $weight
    set code = "$&sum"
  end
  let half = $weight / 2
  set weight = "$&half"
end
echo "trim_code = $code"

* Replica and comparator off for the amplifier's own figures, as after a search
* sp finds its own operating point.
alter ven dc = 0
sp lin 399 1e9 200e9
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

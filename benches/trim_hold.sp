* trim_hold: whole amplifier in DC, trim search at one end of 0 to 85 C, tails and DC power at the other
.include $ROOT/cells/levels/eband_pa.sp

* Supplies through their source resistance, as in the system bench
vvcc vcc_src 0 {vdd}
rvcc vcc_src vcc 0.1
vvdig vdig_src 0 {vdig}
rvdig vdig_src vdig 1

* Reference current with its source resistance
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
vrange range 0 {vdig}

* RF ports on 50 ohm
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vdig 0 iref code0 code1 code2 code3 range ready cmp enable eband_pa

* Die temperature, read back after each change
btemp tdie 0 v = temper
rtemp tdie 0 1k

* As in the S-parameter deck: the default solver, plain Newton first
.options method=gear reltol=1e-4

.csparam vdig_level = {vdig}

.control
set num_threads=1

* Trim by the controller's own search, one operating point a step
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

* The search ran at the corner's temperature, and the code is held at the other end
let trim_temp = v(tdie)
set trim_temp = "$&trim_temp"
if $trim_temp < 42.5
  set hold_temp = 85
else
  set hold_temp = 0
end
echo "trim_temp_c = $trim_temp"

* Replica and comparator off, as after the search, then the die moves to the other end
alter ven dc = 0
option temp=$hold_temp
set cells = ( 1 2 3 4 )
set units = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )

* Held code, high range
op
let held = v(tdie)
echo "hold_temp_c = $&held"
let pdc = -(v(vcc) * i(vvcc) + v(vdig) * i(vvdig)) * 1000
echo "pdc_mw = $&pdc"
foreach k $cells
  let t = 0
  foreach j $units
    let t = t - @q.xdut.xbr{$k}.xpa.xce{$j}.qnpn13g2[ie]
  end
  let e = 100 * (t - 26e-3) / 26e-3
  let a = abs(e)
  echo "tail_error_pct = $&a"
  echo "cell $k high $&t A, $&e %"
end

* Held code, low range
alter vrange dc = 0
op
foreach k $cells
  let t = 0
  foreach j $units
    let t = t - @q.xdut.xbr{$k}.xpa.xce{$j}.qnpn13g2[ie]
  end
  let e = 100 * (t - 13e-3) / 13e-3
  let a = abs(e)
  echo "tail_error_pct = $&a"
  echo "cell $k low $&t A, $&e %"
end
.endc
.end

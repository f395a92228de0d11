* trim_dc: bias, replica, comparator and four PA cells at their operating points, the trim search in DC steps
.include $ROOT/cells/levels/bias.sp
.include $ROOT/cells/levels/replica.sp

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
vrange rng 0 {vdig}
venable en_src 0 {vdig}
xb0 code0 c0 vdig 0 sg13g2_buf_2
xb1 code1 c1 vdig 0 sg13g2_buf_2
xb2 code2 c2 vdig 0 sg13g2_buf_2
xb3 code3 c3 vdig 0 sg13g2_buf_2
xbr range rng vdig 0 sg13g2_buf_2
xbe enable en_src vdig 0 sg13g2_buf_2

* Bias, replica and comparator as in the whole amplifier
xbias iref code0 code1 code2 code3 range ready bpa1 bpa2 bpa3 bpa4 idrv1 idrv2 idrv3 idrv4 brep itgt vcc vdig 0 bias
xrep irep repcol en enb vcc 0 replica
vmro repout repcol 0
xcmp repout itgt cmp enable en enb vcc vdig 0 comparator

* ammeters on the PA and replica bias lines
vmpa1 bpa1 ipa1 0
vmpa2 bpa2 ipa2 0
vmpa3 bpa3 ipa3 0
vmpa4 bpa4 ipa4 0
vmrep brep irep 0

* PA cells, collectors fed through the 5.7 ohm of pa_match's coils
xpa1 in1p in1n out1p out1n ipa1 vcc 0 pa_core
xpa2 in2p in2n out2p out2n ipa2 vcc 0 pa_core
xpa3 in3p in3n out3p out3n ipa3 vcc 0 pa_core
xpa4 in4p in4n out4p out4n ipa4 vcc 0 pa_core
rf1p vcc out1p 5.7
rf1n vcc out1n 5.7
rf2p vcc out2p 5.7
rf2n vcc out2n 5.7
rf3p vcc out3p 5.7
rf3n vcc out3n 5.7
rf4p vcc out4p 5.7
rf4n vcc out4n 5.7

* Driver mirrors stand in as resistors, at about their 1.1 V
rd1 idrv1 0 1.5k
rd2 idrv2 0 1.5k
rd3 idrv3 0 1.5k
rd4 idrv4 0 1.5k

* Straight to gmin stepping, as in the S-parameter deck, because plain Newton never
* converges here (the npn13G2 thermal nodes blow up on its first steps).
.options method=gear reltol=1e-4 noopiter

.control
set num_threads=1


op
let high = v(vdig)
set high = "$&high"

* Untrimmed, code 6
alter vc1 dc = $high
alter vc2 dc = $high
op
set cells = ( 1 2 3 4 )
set units = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )
let worst = 0
foreach k $cells
  let t = 0
  foreach j $units
    let t = t - @q.xpa{$k}.xce{$j}.qnpn13g2[ie]
  end
  let e = 100 * (t - 26e-3) / 26e-3
  if abs(e) > abs(worst)
    let worst = e
  end
end
echo "untrimmed_error_pct = $&worst"
alter vc1 dc = 0
alter vc2 dc = 0

* Search from the MSB, one operating point a bit
set code = 0
set weight = 8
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

* Replica at the final code
op
let r = 0
foreach j $units
  let r = r - @q.xrep.xcore.xce{$j}.qnpn13g2[ie]
end
let rep = 100 * (r - 26e-3) / 26e-3
echo "replica_error_pct = $&rep"

* Error terms of the loop at this point, each against its design value, so that
* 1 + tail error = (1 + residual)(1 + threshold)(1 + collector)(1 + outputs)(1 + cells) / (1 + replica)
let ro = i(vmro)
let trip = ro * (v(vcc) - v(itgt)) / (v(vcc) - v(repout))
let term = 100 * (trip / 26e-3 - 1)
echo "term_threshold_pct = $&term"
let it = @q.xbias.xtgt.xqtco1.qnpn13g2[ic] + @q.xbias.xtgt.xqtco2.qnpn13g2[ic] + @q.xbias.xtgt.xqtco3.qnpn13g2[ic] + @q.xbias.xtgt.xqtco4.qnpn13g2[ic]
let term = 100 * (128 * it / 26e-3 - 1)
echo "term_target_pct = $&term"
let term = 100 * (trip / (128 * it) - 1)
echo "term_sense_pct = $&term"
let term = 100 * (ro / trip - 1)
echo "term_residual_pct = $&term"
let term = 100 * (r / ro - 1)
echo "term_collector_pct = $&term"
let term = 100 * (r / i(vmrep) / 16 - 1)
echo "term_replica_pct = $&term"
let gains = 0
let ratios = 0
foreach k $cells
  let t = 0
  foreach j $units
    let t = t - @q.xpa{$k}.xce{$j}.qnpn13g2[ie]
  end
  let g = 100 * (t / i(vmpa{$k}) / 16 - 1)
  let p = 100 * (i(vmpa{$k}) / i(vmrep) - 1)
  echo "cell $k gain $&g %, output ratio $&p %"
  let gains = gains + g / 4
  let ratios = ratios + p / 4
end
echo "term_cells_pct = $&gains"
echo "term_outputs_pct = $&ratios"
let pon = -v(vcc) * i(vvcc) * 1000
set pon = "$&pon"
echo "pvcc_enabled_mw = $pon"

* One LSB at the final code, from the replica's step to the neighbouring code
set rfinal = "$&r"
let half = floor($code / 2)
let odd = $code - 2 * half
set odd = "$&odd"
if $odd > 0
  alter vc0 dc = 0
else
  alter vc0 dc = $high
end
op
let r2 = 0
foreach j $units
  let r2 = r2 - @q.xrep.xcore.xce{$j}.qnpn13g2[ie]
end
let lsb = 100 * abs(r2 - $rfinal) / 26e-3
echo "lsb_pct = $&lsb"
if $odd > 0
  alter vc0 dc = $high
else
  alter vc0 dc = 0
end

* Enable low from here on, as after the search
alter venable dc = 0
op
let poff = -v(vcc) * i(vvcc) * 1000
echo "pvcc_disabled_mw = $&poff"
let saving = $pon - poff
echo "enable_saving_mw = $&saving"

* Trimmed tails, high range
let sum = 0
foreach k $cells
  let t = 0
  foreach j $units
    let t = t - @q.xpa{$k}.xce{$j}.qnpn13g2[ie]
  end
  let e = 100 * (t - 26e-3) / 26e-3
  let sum = sum + e
  let a = abs(e)
  echo "tail_error_pct = $&a"
  echo "cell $k high $&t A, $&e %"
  let thigh{$k} = t
  let bhigh{$k} = i(vmpa{$k})
end
let mean = sum / 4
echo "high_mean_error_pct = $&mean"
set highplot = $curplot

* Trimmed tails, low range
alter vrange dc = 0
op
let sum = 0
let shares = 0
let gains = 0
foreach k $cells
  let t = 0
  foreach j $units
    let t = t - @q.xpa{$k}.xce{$j}.qnpn13g2[ie]
  end
  let e = 100 * (t - 13e-3) / 13e-3
  let sum = sum + e
  let a = abs(e)
  echo "tail_error_pct = $&a"
  echo "cell $k low $&t A, $&e %"
  let bh = {$highplot}.bhigh{$k}
  let th = {$highplot}.thigh{$k}
  let shares = shares + 100 * (i(vmpa{$k}) / bh / 0.5 - 1) / 4
  let gains = gains + 100 * ((t / i(vmpa{$k})) / (th / bh) - 1) / 4
end
let mean = sum / 4
echo "low_mean_error_pct = $&mean"

* Low range against high: the output's low-range share and the cells' gain at half the current
echo "term_low_share_pct = $&shares"
echo "term_low_gain_pct = $&gains"

* Tails at the trimmed code over the specified supply, high range, enable low
alter vrange dc = $high
alter vvcc dc = 2.375
op
let sum = 0
foreach k $cells
  foreach j $units
    let sum = sum - @q.xpa{$k}.xce{$j}.qnpn13g2[ie]
  end
end
set tlow = "$&sum"
alter vvcc dc = 2.625
op
let sum = 0
foreach k $cells
  foreach j $units
    let sum = sum - @q.xpa{$k}.xce{$j}.qnpn13g2[ie]
  end
end
let move = 100 * (sum - $tlow) / $tlow
echo "tail_supply_move_pct = $&move"
.endc
.end

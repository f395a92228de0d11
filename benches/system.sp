* system: power-up, trim, tail currents in both ranges, then an 83.5 GHz tone
.include $ROOT/cells/levels/eband_pa.sp
.include $ROOT/cells/levels/trim_logic.sp

.param hirange=1
.param ftone=83.5e9
* -30 dBm available from 50 ohm, far below compression
.param atone=0.02

* Supplies through their source resistance
vvcc vcc_src 0 pwl(0 0 1u {vdd})
rvcc vcc_src vcc 0.1
vvdig vdig_src 0 pwl(0 0 0.2u 0 1.2u {vdig})
rvdig vdig_src vdig 1

* Reference current with its source resistance
iiref 0 iref 50u
rirefp iref 0 100meg

* Logic pins, 1 ns edges through series resistors
vclk clk_src 0 pulse(0 {vdig} 0 1n 1n 49n 100n)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 1.5u 0 1.501u {vdig})
rstart start_src trim_start 1k
* high range, low from 4.9 to 5.3 us, high again for the tone
vrange range_src 0 pwl(0 {vdig} 4.9u {vdig} 4.901u 0 5.3u 0 5.301u {vdig})
rrange range_src range 1k

* RF ports: 50 ohm source and load, the tone from 5.6 us
vrf rf_src 0 dc 0 sin(0 {atone} {ftone} 5.6u)
rsrc rf_src rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdig 0 iref code0 code1 code2 code3 range ready cmp eband_pa
xlogic clk trim_start ready cmp code0 code1 code2 code3 done vdig 0 trim_logic

* ngspice drops trtol to 1 once XSPICE devices are present, which took the run from
* minutes to hours. The analog part needs no tighter control than its own default.
.options method=gear reltol=1e-4 xtrtol=7

.control
set num_threads=1
save v(vcc) v(vdig) v(vcc_src) v(vdig_src) v(rfout) v(rf_src) v(done) v(ready)
save v(code0) v(code1) v(code2) v(code3) i(vvcc) i(vvdig)
save @q.xdut.xbr1.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr1.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce16.qnpn13g2[ie]
save @q.xdut.xbr2.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr2.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce16.qnpn13g2[ie]
save @q.xdut.xbr3.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr3.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce16.qnpn13g2[ie]
save @q.xdut.xbr4.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr4.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce16.qnpn13g2[ie]
* A 5 ns step ceiling halves the points between clock edges; at 10 ns the run stopped during the supply ramp
tran 5n 5.60032u

let itail1 = -(@q.xdut.xbr1.xpa.xce1.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce2.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce3.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce4.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce5.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce6.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce7.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce8.qnpn13g2[ie])
let itail1 = itail1 - (@q.xdut.xbr1.xpa.xce9.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce10.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce11.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce12.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce13.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce14.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce15.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce16.qnpn13g2[ie])
let itail2 = -(@q.xdut.xbr2.xpa.xce1.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce2.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce3.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce4.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce5.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce6.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce7.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce8.qnpn13g2[ie])
let itail2 = itail2 - (@q.xdut.xbr2.xpa.xce9.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce10.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce11.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce12.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce13.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce14.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce15.qnpn13g2[ie] + @q.xdut.xbr2.xpa.xce16.qnpn13g2[ie])
let itail3 = -(@q.xdut.xbr3.xpa.xce1.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce2.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce3.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce4.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce5.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce6.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce7.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce8.qnpn13g2[ie])
let itail3 = itail3 - (@q.xdut.xbr3.xpa.xce9.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce10.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce11.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce12.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce13.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce14.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce15.qnpn13g2[ie] + @q.xdut.xbr3.xpa.xce16.qnpn13g2[ie])
let itail4 = -(@q.xdut.xbr4.xpa.xce1.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce2.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce3.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce4.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce5.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce6.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce7.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce8.qnpn13g2[ie])
let itail4 = itail4 - (@q.xdut.xbr4.xpa.xce9.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce10.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce11.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce12.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce13.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce14.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce15.qnpn13g2[ie] + @q.xdut.xbr4.xpa.xce16.qnpn13g2[ie])
let code = (v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)) / v(vdig)

* Untrimmed: code 6 while trim_start is low
meas tran iu1 avg itail1 from=1.3u to=1.5u
meas tran iu2 avg itail2 from=1.3u to=1.5u
meas tran iu3 avg itail3 from=1.3u to=1.5u
meas tran iu4 avg itail4 from=1.3u to=1.5u
meas tran code_untrimmed find code at=1.5u

* Trimmed, high range
meas tran ih1 avg itail1 from=4.7u to=4.9u
meas tran ih2 avg itail2 from=4.7u to=4.9u
meas tran ih3 avg itail3 from=4.7u to=4.9u
meas tran ih4 avg itail4 from=4.7u to=4.9u
meas tran trim_code find code at=4.9u
meas tran done_high find v(done) at=4.7u
meas tran vdig_high find v(vdig) at=4.7u

* DC power into both supply pins, high range after trim
* Taken at the pins, so the loss in the bench's source resistance is not counted.
let psupply = -(v(vcc) * i(vvcc) + v(vdig) * i(vvdig))
meas tran psupply_avg avg psupply from=4.7u to=4.9u

* Trimmed, low range
meas tran il1 avg itail1 from=5.1u to=5.3u
meas tran il2 avg itail2 from=5.1u to=5.3u
meas tran il3 avg itail3 from=5.1u to=5.3u
meas tran il4 avg itail4 from=5.1u to=5.3u

* Gain over the last ten cycles of the tone, high range
meas tran vout_pp pp v(rfout) from=5.6002u to=5.60031976u
meas tran done_tone find v(done) at=5.6u

echo "untrimmed 1 $&iu1" > tails.dat
echo "untrimmed 2 $&iu2" >> tails.dat
echo "untrimmed 3 $&iu3" >> tails.dat
echo "untrimmed 4 $&iu4" >> tails.dat
echo "code_untrimmed = $&code_untrimmed"
echo "trim_code = $&trim_code"

* Trimmed figures only once trim_done has risen
if done_high > vdig_high / 2
  let pdc = psupply_avg * 1000
  echo "pdc_mw = $&pdc"
  echo "high 1 $&ih1" >> tails.dat
  echo "high 2 $&ih2" >> tails.dat
  echo "high 3 $&ih3" >> tails.dat
  echo "high 4 $&ih4" >> tails.dat
  echo "low 1 $&il1" >> tails.dat
  echo "low 2 $&il2" >> tails.dat
  echo "low 3 $&il3" >> tails.dat
  echo "low 4 $&il4" >> tails.dat
else
  echo "trim_done still low at 4.7 us"
end
if done_tone > vdig_high / 2
  let gain = 20 * log10(vout_pp / 0.02)
  echo "gain_db = $&gain"
else
  echo "trim_done still low at the tone"
end
.endc
.end

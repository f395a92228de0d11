* system: power-up, trim, tail currents in both ranges, then an 83.5 GHz tone
.include $ROOT/cells/levels/eband_pa.sp
.include $ROOT/cells/levels/trim_logic.sp

.param hirange=1
.param ftone=83.5e9
* -30 dBm available from 50 ohm, far below compression
.param atone=0.02

* Supplies through their source resistance
vvcc vcc_src 0 pwl(0 0 0.3u {vdd})
rvcc vcc_src vcc 0.1
vvdig vdig_src 0 pwl(0 0 0.2u {vdig})
rvdig vdig_src vdig 1

* Reference current with its source resistance
iiref 0 iref 50u
rirefp iref 0 100meg

* Logic pins, 1 ns edges through series resistors
* The clock runs only from just before trim_start until the search is over, because its
* edges cost most of the run's time points. The power-on reset sets code 6 without it.
* 23 pulses cover 2 synchroniser clocks, 4 of hold, 16 of search and 1 spare.
* The edges are a tanh of a sine, about 1 ns from 10 to 90%, centred where the 1 ns pulse edges
* were. A pulse's corners are breakpoints, each of which cuts the next step to a tenth.
bclk clk_src 0 v = {vdig}*0.5*(1 + tanh(35*sin(2*pi*(time - 1.0005e-6)/100e-9)))*(time > 0.975e-6)*(time < 3.275e-6)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 0.95u 0 0.951u {vdig})
rstart start_src trim_start 1k
* High range, with a low pulse from 1.6 to 2.1 us inside the search that the controller
* must hold off, its rise 100 ns before cmp is sampled for the second bit (2.2 us), then low
* from 3.4 to 3.7 us and high again for the tone
vrange range_src 0 pwl(0 {vdig} 1.6u {vdig} 1.601u 0 2.1u 0 2.101u {vdig} 3.4u {vdig} 3.401u 0 3.7u 0 3.701u {vdig})
rrange range_src range 1k

* RF ports: 50 ohm source and load, the tone from 4 us
vrf rf_src 0 dc 0 sin(0 {atone} {ftone} 4u)
rsrc rf_src rfin 50
rload rfout 0 50

* Time marks for the step control
* The tick keeps the step at 5 ns during power-up, where a 10 ns ceiling once stopped the run.
* The mark makes the tone start from steps as short as before, after the 20 ns steps of the quiet windows.
vtick tick 0 pulse(0 1 0 5n 5n 0 10n 50)
rtick tick 0 1k
vmark mark 0 pwl(0 0 3.99u 0 3.99999u 0 4u 1)
rmark mark 0 1k

xdut rfin rfout vcc vdig 0 iref code0 code1 code2 code3 range_hold ready cmp enable eband_pa
xlogic clk trim_start ready cmp range code0 code1 code2 code3 done enable range_hold vdig 0 trim_logic

* ngspice drops trtol to 1 once XSPICE devices are present, which took the run from
* minutes to hours. The analog part needs no tighter control than its own default.
* KLU factors the 7,300 equations faster than the default solver, and the deck runs no .noise.
.options method=gear reltol=1e-4 xtrtol=7 klu

.control
set num_threads=1
save v(vcc) v(vdig) v(vcc_src) v(vdig_src) v(rfout) v(rf_src) v(done) v(ready) v(enable) v(clk) v(range) v(range_hold)
save v(code0) v(code1) v(code2) v(code3) i(vvcc) i(vvdig)
save @q.xdut.xbr1.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr1.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce16.qnpn13g2[ie]
save @q.xdut.xbr2.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr2.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr2.xpa.xce16.qnpn13g2[ie]
save @q.xdut.xbr3.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr3.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr3.xpa.xce16.qnpn13g2[ie]
save @q.xdut.xbr4.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr4.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr4.xpa.xce16.qnpn13g2[ie]
tran 5n 4.00024u 0 20n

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
meas tran iu1 avg itail1 from=0.75u to=0.95u
meas tran iu2 avg itail2 from=0.75u to=0.95u
meas tran iu3 avg itail3 from=0.75u to=0.95u
meas tran iu4 avg itail4 from=0.75u to=0.95u
meas tran code_untrimmed find code at=0.95u

* DC power into both supply pins
* Taken at the pins, so the loss in the bench's source resistance is not counted.
let psupply = -(v(vcc) * i(vvcc) + v(vdig) * i(vvdig))
meas tran psupply_idle avg psupply from=0.75u to=0.95u

* Trimmed, high range
meas tran ih1 avg itail1 from=3.25u to=3.4u
meas tran ih2 avg itail2 from=3.25u to=3.4u
meas tran ih3 avg itail3 from=3.25u to=3.4u
meas tran ih4 avg itail4 from=3.25u to=3.4u
meas tran trim_code find code at=3.4u
meas tran done_high find v(done) at=3.25u
meas tran vdig_high find v(vdig) at=3.25u
meas tran psupply_avg avg psupply from=3.25u to=3.4u

* During the search, from enable to trim_done
let threshold = vdig_high / 2
meas tran search_start when v(enable)=$&threshold rise=1
meas tran search_end when v(done)=$&threshold rise=1
meas tran psupply_search avg psupply from=$&search_start to=$&search_end

* Trimmed, low range
meas tran il1 avg itail1 from=3.55u to=3.7u
meas tran il2 avg itail2 from=3.55u to=3.7u
meas tran il3 avg itail3 from=3.55u to=3.7u
meas tran il4 avg itail4 from=3.55u to=3.7u

* Gain over the last ten cycles of the tone, high range, after ten cycles of settling
meas tran vout_pp pp v(rfout) from=4.00011976u to=4.00023952u
meas tran done_tone find v(done) at=4u

echo "untrimmed 1 $&iu1" > tails.dat
echo "untrimmed 2 $&iu2" >> tails.dat
echo "untrimmed 3 $&iu3" >> tails.dat
echo "untrimmed 4 $&iu4" >> tails.dat
echo "code_untrimmed = $&code_untrimmed"
echo "trim_code = $&trim_code"
let pidle = psupply_idle * 1000
echo "pdc_idle_mw = $&pidle"

* Trimmed figures only once trim_done has risen
if done_high > vdig_high / 2
  let pdc = psupply_avg * 1000
  echo "pdc_mw = $&pdc"
  let psearch = psupply_search * 1000
  echo "pdc_search_mw = $&psearch"
  echo "high 1 $&ih1" >> tails.dat
  echo "high 2 $&ih2" >> tails.dat
  echo "high 3 $&ih3" >> tails.dat
  echo "high 4 $&ih4" >> tails.dat
  echo "low 1 $&il1" >> tails.dat
  echo "low 2 $&il2" >> tails.dat
  echo "low 3 $&il3" >> tails.dat
  echo "low 4 $&il4" >> tails.dat

  * Return to the high range: last time point with any tail more than 2% off its trimmed value
  let outside1 = abs(itail1 - ih1) gt 0.02 * ih1
  let outside2 = abs(itail2 - ih2) gt 0.02 * ih2
  let outside3 = abs(itail3 - ih3) gt 0.02 * ih3
  let outside4 = abs(itail4 - ih4) gt 0.02 * ih4
  let outside = (time gt 3.701e-6) * (time lt 4e-6) * ((outside1 + outside2 + outside3 + outside4) gt 0)
  let settle = vecmax(outside * time) - 3.701e-6
  let settle_ns = 1e9 * settle * (settle gt 0)
  echo "range_settle_ns = $&settle_ns"
else
  echo "trim_done still low at 3.25 us"
end
if done_tone > vdig_high / 2
  let gain = 20 * log10(vout_pp / 0.02)
  echo "gain_db = $&gain"
else
  echo "trim_done still low at the tone"
end
.endc
.end

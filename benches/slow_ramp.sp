* slow_ramp: vcc over 1 ms with vdig up and trim_start high from the start
.include $ROOT/cells/levels/eband_pa.sp
.include $ROOT/cells/levels/trim_logic.sp

.param hirange=1

vvcc vcc_src 0 pwl(0 0 1m {vdd})
rvcc vcc_src vcc 0.1
vvdig vdig_src 0 pwl(0 0 0.2u {vdig})
rvdig vdig_src vdig 1

* The reference comes up with the supply, as a bench reference on the same supply would. A
* full 50 uA into the pin with vcc at zero stalled the run at 1 ns at ss_0c.
iiref 0 iref pwl(0 0 0.8m 50u)
rirefp iref 0 100meg

* A clock over the whole millisecond would cost some 20,000 edges. It runs from vcc at 2.20 V,
* below the lowest ready trip of the corners, to vcc at 2.36 V and 5 us more, past the highest,
* and every rise of ready over the whole ramp is counted, so a search that a glitch would start
* earlier shows.
.param tclk = {2.2/vdd*1m}
.param nclk = {floor(((2.36 - 2.2)/vdd*1m + 5u)/100n)}
vclk clk_src 0 pulse(0 {vdig} {tclk} 1n 1n 49n 100n {nclk})
rclk clk_src clk 100
rstart vdig trim_start 1k
rrange vdig range 1k

rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vdig 0 iref code0 code1 code2 code3 range_hold ready cmp enable eband_pa
xlogic clk trim_start ready cmp range code0 code1 code2 code3 done enable range_hold vdig 0 trim_logic

.options method=gear reltol=1e-4 xtrtol=7 klu

.control
set num_threads=1
save v(vcc) v(vdig) v(ready) v(done) v(enable) v(code0) v(code1) v(code2) v(code3)
save @q.xdut.xbr1.xpa.xce1.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce2.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce3.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce4.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce5.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce6.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce7.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce8.qnpn13g2[ie]
save @q.xdut.xbr1.xpa.xce9.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce10.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce11.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce12.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce13.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce14.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce15.qnpn13g2[ie] @q.xdut.xbr1.xpa.xce16.qnpn13g2[ie]
tran 100n 1.02m

let itail1 = -(@q.xdut.xbr1.xpa.xce1.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce2.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce3.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce4.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce5.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce6.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce7.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce8.qnpn13g2[ie])
let itail1 = itail1 - (@q.xdut.xbr1.xpa.xce9.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce10.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce11.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce12.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce13.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce14.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce15.qnpn13g2[ie] + @q.xdut.xbr1.xpa.xce16.qnpn13g2[ie])
meas tran vdig_end find v(vdig) at=1.01m
let code = (v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)) / vdig_end
let threshold = vdig_end / 2

meas tran ready_rise when v(ready)=$&threshold rise=1
meas tran vcc_at_ready find v(vcc) when v(ready)=$&threshold rise=1
meas tran ready_fall when v(ready)=$&threshold fall=1
meas tran ready_last when v(ready)=$&threshold rise=last
meas tran vcc_at_last find v(vcc) when v(ready)=$&threshold rise=last
meas tran vcc_at_enable find v(vcc) when v(enable)=$&threshold rise=1
meas tran done_rise when v(done)=$&threshold rise=1
meas tran vcc_at_done find v(vcc) when v(done)=$&threshold rise=1
meas tran code_end find code at=1.01m
meas tran done_end find v(done) at=1.01m
meas tran itail_end avg itail1 from=1.0m to=1.02m

let ready_ms = ready_rise * 1e3
let fall_ms = ready_fall * 1e3
let last_ms = ready_last * 1e3
let done_ms = done_rise * 1e3
let tail_error = 100 * (itail_end - 26e-3) / 26e-3
echo "ready_rise_ms = $&ready_ms"
echo "vcc_at_ready = $&vcc_at_ready"
echo "ready_fall_ms = $&fall_ms"
echo "ready_last_rise_ms = $&last_ms"
echo "vcc_at_last_rise = $&vcc_at_last"
echo "vcc_at_enable = $&vcc_at_enable"
echo "done_rise_ms = $&done_ms"
echo "vcc_at_done = $&vcc_at_done"
echo "code_end = $&code_end"
echo "done_at_end = $&done_end"
echo "tail1_error_end_pct = $&tail_error"

* Rises of ready and of enable over the whole ramp
let ready_level = v(ready) gt threshold
let enable_level = v(enable) gt threshold
let points = length(ready_level)
let ready_steps = ready_level[1,points-1] - ready_level[0,points-2]
let enable_steps = enable_level[1,points-1] - enable_level[0,points-2]
let ready_rises = mean(ready_steps gt 0) * (points - 1)
let searches = mean(enable_steps gt 0) * (points - 1)
echo "ready_rises = $&ready_rises"
echo "searches = $&searches"

set wr_singlescale
set wr_vecnames
wrdata slow_ramp.dat v(vcc) v(vdig) v(ready) v(enable) v(done) code
.endc
.end

* power_up: vcc first, vdig late with trim_start tied to it, then a dip of vdig
.include $ROOT/cells/levels/eband_pa.sp
.include $ROOT/cells/levels/trim_logic.sp

.param hirange=1

* vcc up by 0.3 us; vdig from 1 to 1.2 us, down to 0.5 V from 5 to 5.3 us and again from
* 9 to 9.3 us, after the clock has stopped
vvcc vcc_src 0 pwl(0 0 0.3u {vdd})
rvcc vcc_src vcc 0.1
vvdig vdig_src 0 pwl(0 0 1u 0 1.2u {vdig} 5u {vdig} 5.02u 0.5 5.3u 0.5 5.32u {vdig} 9u {vdig} 9.02u 0.5 9.3u 0.5 9.32u {vdig})
rvdig vdig_src vdig 1

iiref 0 iref 50u
rirefp iref 0 100meg

* The clock runs from the start to 8.2 us, after the second search, trim_start is tied to vdig
* and the range is high
vclk clk_src 0 pulse(0 {vdig} 0.1u 1n 1n 49n 100n 81)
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
save v(vcc) v(vdig) v(ready) v(done) v(enable) v(clk) v(code0) v(code1) v(code2) v(code3) v(xlogic.por_n)
tran 5n 12u
meas tran vdig_end find v(vdig) at=11.9u
let code = (v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)) / vdig_end
let threshold = vdig_end / 2

meas tran por_release when v(xlogic.por_n)=$&threshold rise=1
meas tran por_dip when v(xlogic.por_n)=$&threshold fall=1
meas tran por_again when v(xlogic.por_n)=$&threshold rise=2
meas tran done_first when v(done)=$&threshold rise=1
meas tran code_first find code at=4.9u
meas tran done_second when v(done)=$&threshold rise=1 td=5.4u
meas tran code_second find code at=8.9u
meas tran done_stopped find v(done) at=8.9u
meas tran por_third when v(xlogic.por_n)=$&threshold rise=3
meas tran code_end find code at=11.9u
meas tran done_end find v(done) at=11.9u

let release_us = por_release * 1e6
let first_us = done_first * 1e6
let second_us = done_second * 1e6
echo "por_release_us = $&release_us"
echo "done_first_us = $&first_us"
echo "code_first = $&code_first"
echo "done_second_us = $&second_us"
echo "code_second = $&code_second"
echo "done_before_stopped_dip = $&done_stopped"
let third_us = por_third * 1e6
echo "por_after_stopped_dip_us = $&third_us"
echo "code_end = $&code_end"
echo "done_at_end = $&done_end"

* Searches started, one for each rise of enable
let enable_level = v(enable) gt threshold
let points = length(enable_level)
let steps = enable_level[1,points-1] - enable_level[0,points-2]
let searches = mean(steps gt 0) * (points - 1)
echo "searches = $&searches"

set wr_singlescale
set wr_vecnames
wrdata power_up.dat v(vdig) v(ready) v(xlogic.por_n) v(enable) v(done) code
.endc
.end

* system: power-up, trim, tail currents in both ranges, then an 83.5 GHz tone
.include $ROOT/cells/levels/eband_pa.sp
.include $ROOT/cells/levels/trim_logic.sp

.param hirange=1
.param ftone=83.5e9
* Small tone, -30 dBm available from 50 ohm
.param atone=0.02
.param tstart=3u
.param ttone=7u
.param tlow=7.5u
.param tstop=8.6u

* Supplies through their source resistance
vvcc vcc_src 0 pwl(0 0 1u {vdd})
rvcc vcc_src vcc 0.1
vvdig vdig_src 0 pwl(0 0 0.2u 0 1.2u {vdig})
rvdig vdig_src vdig 1

* Reference current with its source resistance
iiref 0 iref 50u
rirefp iref 0 1meg

* Logic pins, 1 ns edges through series resistors
vclk clk_src 0 pulse(0 {vdig} 0 1n 1n 49n 100n)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdig})
rstart start_src trim_start 1k
vrange range_src 0 pwl(0 {vdig} {tlow} {vdig} {tlow+1n} 0)
rrange range_src range 1k

* RF ports: 50 ohm source and load
vrf rf_src 0 dc 0 sin(0 {atone} {ftone} {ttone})
rsrc rf_src rfin 50
rload rfout 0 50

xdut rfin rfout vcc vdig 0 iref code0 code1 code2 code3 range ready cmp eband_pa
xlogic clk trim_start ready cmp code0 code1 code2 code3 done vdig 0 trim_logic

.options method=gear reltol=1e-4
.include $ROOT/benches/system_probes.inc

.control
set num_threads=1
tran 0.2n {tstop}
.endc
.end

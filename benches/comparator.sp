* comparator: decision time at 1 mV of overdrive, and its trip, at the lowest search supply
.param vsearch=2.24
.param isense=25.6m
.param drop=0.4545

* Supplies
* vsearch is the lowest rising ready trip that the ready_rise row allows, so every search runs
* at this vcc or above, and the comparator is slowest here.
vvcc vcc 0 {vsearch}
vvdig vdig 0 {vdig}
ven enable 0 pwl(0 0 0.1u 0 0.101u {vdig})

* Replica and target as current sinks
* One sense unit carries isense/128 at the target. The replica steps by 20 ns ramps, first from
* 13 mV above the threshold to 1 mV under it, then from 22 mV under it to 1 mV above it, the
* steps of a code change late in the search. From 4.5 us it ramps through the threshold at
* 0.5 mV/us for the trip.
itgt itgt 0 {isense/128}
irep irep 0 pwl(0 0 0.1u 0 0.12u {isense*(1+13/(drop*1e3))} 1u {isense*(1+13/(drop*1e3))}
+ 1.02u {isense*(1-1/(drop*1e3))} 2u {isense*(1-1/(drop*1e3))} 2.02u {isense*(1-22/(drop*1e3))}
+ 3u {isense*(1-22/(drop*1e3))} 3.02u {isense*(1+1/(drop*1e3))} 4u {isense*(1+1/(drop*1e3))}
+ 4.02u {isense*(1-5/(drop*1e3))} 4.5u {isense*(1-5/(drop*1e3))} 24.5u {isense*(1+5/(drop*1e3))})
crep irep 0 2p

xcmp irep itgt cmp enable en enb vcc vdig 0 comparator

.options method=gear reltol=1e-4

.csparam vdig_level = {vdig}

.control
set num_threads=1
tran 1n 24.5u 0 10n

let threshold = vdig_level / 2
meas tran upper find v(cmp) at=0.99u
meas tran tfall when v(cmp)=$&threshold fall=1 from=1u to=2u
meas tran trise when v(cmp)=$&threshold rise=1 from=3u to=4u
meas tran ttrip when v(cmp)=$&threshold rise=1 from=4.5u to=24.5u

* The first step must start from a high cmp, or the fall below measures nothing
if upper > threshold
  let fall_ns = (tfall - 1e-6) * 1e9
  let rise_ns = (trise - 3e-6) * 1e9
  let decide_ns = (fall_ns + rise_ns + abs(fall_ns - rise_ns)) / 2
  let trip_mv = -5 + (ttrip - 4.5e-6) * 0.5e6
  echo "fall_ns = $&fall_ns"
  echo "rise_ns = $&rise_ns"
  echo "decide_ns = $&decide_ns"
  echo "trip_mv = $&trip_mv"
else
  echo "cmp low before the first step"
end
.endc
.end

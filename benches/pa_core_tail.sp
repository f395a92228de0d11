* PA cell tail current at its nominal bias, collectors at vcc

vcc vcc 0 {vdd}
voutp vcc outp 0
voutn vcc outn 0

* The bias ramps in from 50 uA because an operating point of sixteen self-heating devices
* can fail at 85 C, and they stall at zero current.
ibias vcc ibias pwl(0 50u 1u 1.625m)

xdut inp inn outp outn ibias vcc 0 pa_core

.save i(voutp) i(voutn) v(ibias) v(xdut.tail)
.tran 10n 4u

.control
set num_threads=1
run
meas tran ioutp find i(voutp) at=4u
meas tran ioutn find i(voutn) at=4u
meas tran vtail find v(xdut.tail) at=4u
let tail = (ioutp + ioutn)*1e3
let unbalance = 100*(ioutp - ioutn)/(ioutp + ioutn)
echo "tail_ma = $&tail"
echo "unbalance_pct = $&unbalance"
echo "tail_v = $&vtail"
.endc

.end

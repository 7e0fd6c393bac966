bias bench: start-up from a supply ramp and from power-down release
* One transient from the all-zero state (uic):
*   0-10 us    supply ramps 0 -> vdd, pd low: start-up from the ramp (run 1)
*   60-80 us   pd high (1 ns edges): bias off
*   80 us      pd falls: start-up from power-down release (run 2)
* start_us = time from the event until ib1 stays within 2% of its final value
* (final = mean over the last 5 us of that window). Printed for both runs.
* ib1 and ib2 feed their real loads, the two op-amps' ib pins; each op-amp is
* a follower at vdd/2 (a divider that follows the ramp), powered through its own
* ammeter so that the bias core's current is read apart, and shares pd.
* Sources have real impedance: supply 1 Ohm, pd 100 Ohm.

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pds 0 pwl(0 0 60u 0 60.001u {vdd} 80u {vdd} 80.001u 0)
Rpd pds pd 100

Xdut vdd 0 pd ib1 ib2 bias

* the op-amps: ib pins through ammeters, followers at vdd/2
Vm1 ib1 d1 0
Vm2 ib2 d2 0
Vmo vdd vddo 0
Rdiv1 vddo agnd 100k
Rdiv2 agnd 0 100k
Xa vddo 0 agnd oa oa d1 pd 0 opamp
Xb vddo 0 agnd ob ob d2 pd 0 opamp

.control
set num_threads=1
* gear: trapezoidal integration rings point to point on the diode's
* capacitive current and breaks the 2% band test
option method=gear
save vdd pd i(Vm1) i(Vm2) i(Vsup) i(Vmo)
tran 10n 130u 0 20n uic
let ib = i(Vm1)
let isup = -i(Vsup) - i(Vmo)
* run 1: ramp at t = 0, window 0-60 us, final = mean over 55-60 us
let ok = 1
meas tran fin1 avg ib from=55u to=60u
meas tran fin2 avg i(Vm2) from=55u to=60u
meas tran sup1 avg isup from=55u to=60u
* run 2: pd falls at 80 us, window 80-130 us, final = mean over 125-130 us
meas tran fin3 avg ib from=125u to=130u
meas tran sup0 avg isup from=75u to=80u
if fin1 < 1e-6
  echo "bias: ib1 did not start after the ramp (final ib1 $&fin1 A)"
  let ok = 0
end
if fin3 < 1e-6
  echo "bias: ib1 did not start after pd release (final ib1 $&fin3 A)"
  let ok = 0
end
if ok > 0
  * last time outside the 2% band, within each window
  let out1 = (abs(ib / fin1 - 1) gt 0.02) * (time lt 60u)
  let out3 = (abs(ib / fin3 - 1) gt 0.02) * (time gt 80u)
  let tl1 = vecmax(out1 * time)
  let tl3 = vecmax(out3 * time)
  if tl1 ge 55u
    echo "bias: ib1 not settled within the ramp window"
    let ok = 0
  end
  if tl3 ge 125u
    echo "bias: ib1 not settled within the pd-release window"
    let ok = 0
  end
end
if ok > 0
  let st1 = tl1 * 1e6
  let st2 = (tl3 - 80u) * 1e6
  let i1 = fin1 * 1e6
  let i2 = fin2 * 1e6
  let core = (sup1 - fin1 - fin2) * 1e6
  let ipd = sup0 * 1e9
  echo "start_us = $&st1"
  echo "start_us = $&st2"
  echo "ib1_ua = $&i1"
  echo "ib2_ua = $&i2"
  echo "core_ua = $&core"
  echo "idd_pd_na = $&ipd"
end
.endc
.end

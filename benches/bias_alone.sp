bias alone: start-up from a supply ramp and from power-down release
* The bias's own row (signoff/bias.toml), on the bias alone: the deck needs no
* other cell, so that the drawn bias is judged with nothing else on the
* schematic. Events and measures as benches/bias.sp (which loads the bias with
* the two whole op-amps, in signoff/volbiq.toml):
*   0-10 us    supply ramps 0 -> vdd, pd low: start-up from the ramp (run 1)
*   60-80 us   pd high (1 ns edges): bias off
*   80 us      pd falls: start-up from power-down release (run 2)
* start_us = time from the event until ib1 stays within 2% of its final value
* (final = mean over the last 5 us of that window). Printed for both runs.
* Loads: each output feeds what the op-amp's ib pin puts at that node, from
* the kit's devices as the op-amp's schematic sizes them: the diode M0
* (nfet_01v8 W 4 L 4) and the pd pull-down M10 (W 1 L 0.15). The op-amp's
* filter behind its diode (res_high_po into its mirror gates and a MIM) draws
* no DC current and is left out: ib1 is the output PMOS's drain current, set
* by pb, not by the load. Sources have real impedance: supply 1 Ohm, pd 100 Ohm.

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pds 0 pwl(0 0 60u 0 60.001u {vdd} 80u {vdd} 80.001u 0)
Rpd pds pd 100

Xdut vdd 0 pd ib1 ib2 bias

* the op-amps' ib pins, through ammeters
Vm1 ib1 d1 0
Vm2 ib2 d2 0
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XL1pd d1 pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
XL2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XL2pd d2 pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
* gear: trapezoidal integration rings point to point on the diode's
* capacitive current and breaks the 2% band test
option method=gear
save vdd pd i(Vm1) i(Vm2) i(Vsup)
tran 10n 130u 0 20n uic
let ib = i(Vm1)
let isup = -i(Vsup)
* run 1: ramp at t = 0, window 0-60 us, final = mean over 55-60 us
let ok = 1
meas tran fin1 avg ib from=55u to=60u
meas tran fin2 avg i(Vm2) from=55u to=60u
meas tran sup1 avg isup from=55u to=60u
* run 2: pd falls at 80 us, window 80-130 us, final = mean over 125-130 us
meas tran fin3 avg ib from=125u to=130u
meas tran sup0 avg isup from=75u to=80u
if fin1 < 1e-6
  echo "bias_alone: ib1 did not start after the ramp (final ib1 $&fin1 A)"
  let ok = 0
end
if fin3 < 1e-6
  echo "bias_alone: ib1 did not start after pd release (final ib1 $&fin3 A)"
  let ok = 0
end
if ok > 0
  * last time outside the 2% band, within each window
  let out1 = (abs(ib / fin1 - 1) gt 0.02) * (time lt 60u)
  let out3 = (abs(ib / fin3 - 1) gt 0.02) * (time gt 80u)
  let tl1 = vecmax(out1 * time)
  let tl3 = vecmax(out3 * time)
  if tl1 ge 55u
    echo "bias_alone: ib1 not settled within the ramp window"
    let ok = 0
  end
  if tl3 ge 125u
    echo "bias_alone: ib1 not settled within the pd-release window"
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

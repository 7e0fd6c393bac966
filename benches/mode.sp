mode bench: mode-pin detector trips, swept slowly up and down
* The mode pin is driven through 10 kOhm by a slow triangle, 0 -> vdd in 200 us
* and back to 0 in 200 us (1.8 V over 200 us: 9 mV/us, far slower than the
* detector's internal nodes). Each output carries 50 fF (its fan-out).
* trip_lo_pct: mode level, in % of vdd, where pd changes (up, then down).
* trip_hi_pct: mode level where bpsel changes (up, then down).
* Also: decode errors at 10/40/60/90% of vdd on both sweeps, supply current at
* mode = 0, vdd/2 and vdd. A measure that did not run prints no figure.

Vsup vdd 0 {vdd}
Vm ms 0 pwl(0 0 20u 0 220u {vdd} 240u {vdd} 440u 0 460u 0)
Rm ms mode 10k

Xdut vdd 0 mode pd bpsel bpselb lpsel lpselb modedet
Cpd pd 0 50f
Cbp bpsel 0 50f
Cbpb bpselb 0 50f
Clp lpsel 0 50f
Clpb lpselb 0 50f

.control
set num_threads=1
* gear: trapezoidal integration rings on capacitive currents
option method=gear
save mode pd bpsel bpselb lpsel lpselb i(Vsup) vdd
tran 10n 460u 0 50n
let ok = 1
let isup = -i(Vsup)
let vd = -100
let vlu = -100
let vhu = -100
let vhd = -100
let vld = -100
meas tran vd find v(vdd) at=10u
let vh = vd / 2
meas tran vlu find v(mode) when v(pd)=vh fall=1
meas tran vhu find v(mode) when v(bpsel)=vh rise=1
meas tran vhd find v(mode) when v(bpsel)=vh fall=1
meas tran vld find v(mode) when v(pd)=vh rise=1
if vd le 0
  let ok = 0
end
if vlu le 0
  let ok = 0
end
if vhu le 0
  let ok = 0
end
if vhd le 0
  let ok = 0
end
if vld le 0
  let ok = 0
end
* decode at 10, 40, 60, 90 % of vdd on the up sweep (t = 20u + f * 200u) and
* the down sweep (t = 240u + (1 - f) * 200u): expected pd, lpsel, bpsel and
* complements; an output counts wrong if on the wrong side of vdd/2
let nerr = 0
let fl = vector(4)
let fl[0] = 0.1
let fl[1] = 0.4
let fl[2] = 0.6
let fl[3] = 0.9
let epd = vector(4)
let epd[0] = 1
let epd[1] = 0
let epd[2] = 0
let epd[3] = 0
let elp = vector(4)
let elp[0] = 0
let elp[1] = 1
let elp[2] = 1
let elp[3] = 0
let ebp = vector(4)
let ebp[0] = 0
let ebp[1] = 0
let ebp[2] = 0
let ebp[3] = 1
let k = 0
while k < 4
  let tu = 20u + fl[k] * 200u
  let td = 240u + (1 - fl[k]) * 200u
  let pu = -100
  let pdn = -100
  let lu = -100
  let ldn = -100
  let bu = -100
  let bdn = -100
  let lbu = -100
  let lbd = -100
  let bbu = -100
  let bbd = -100
  meas tran pu find v(pd) at=$&tu
  meas tran pdn find v(pd) at=$&td
  meas tran lu find v(lpsel) at=$&tu
  meas tran ldn find v(lpsel) at=$&td
  meas tran bu find v(bpsel) at=$&tu
  meas tran bdn find v(bpsel) at=$&td
  meas tran lbu find v(lpselb) at=$&tu
  meas tran lbd find v(lpselb) at=$&td
  meas tran bbu find v(bpselb) at=$&tu
  meas tran bbd find v(bpselb) at=$&td
  if pu < -50 | pdn < -50 | lu < -50 | ldn < -50 | bu < -50 | bdn < -50 | lbu < -50 | lbd < -50 | bbu < -50 | bbd < -50
    let ok = 0
  end
  let nerr = nerr + ((pu gt vh) ne epd[k]) + ((pdn gt vh) ne epd[k])
  let nerr = nerr + ((lu gt vh) ne elp[k]) + ((ldn gt vh) ne elp[k])
  let nerr = nerr + ((bu gt vh) ne ebp[k]) + ((bdn gt vh) ne ebp[k])
  let nerr = nerr + ((lbu gt vh) eq elp[k]) + ((lbd gt vh) eq elp[k])
  let nerr = nerr + ((bbu gt vh) eq ebp[k]) + ((bbd gt vh) eq ebp[k])
  let k = k + 1
end
* supply current: mode at 0 (0-20 us), at vdd (220-240 us), about vdd/2 on the up sweep
* (sentinels -100: a measure that fails keeps it)
let i0 = -100
let i1 = -100
let imid = -100
meas tran i0 avg isup from=10u to=19u
meas tran i1 avg isup from=230u to=239u
meas tran imid avg isup from=119u to=121u
if i0 < -50 | i1 < -50 | imid < -50
  let ok = 0
end
if ok > 0
  let tlu = 100 * vlu / vd
  let tld = 100 * vld / vd
  let thu = 100 * vhu / vd
  let thd = 100 * vhd / vd
  let a0 = i0 * 1e9
  let a1 = i1 * 1e9
  let am = imid * 1e6
  echo "trip_lo_pct = $&tlu"
  echo "trip_lo_pct = $&tld"
  echo "trip_hi_pct = $&thu"
  echo "trip_hi_pct = $&thd"
  echo "decode_errors = $&nerr"
  echo "idd_lo_na = $&a0"
  echo "idd_hi_na = $&a1"
  echo "idd_mid_ua = $&am"
else
  echo "mode: a measure did not run; no figure printed"
end
.endc
.end

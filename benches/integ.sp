* integ: the two SC integrators on the drawn array, as the filter wires them
*
* The array is sccore itself, the netlist that signoff gives (its extraction:
* plate wiring on every unit, the straps' capacitance to agnd and vss, the
* switches' strays), wired to the two op-amps as spice/biquad.spice wires it:
* op-amp A (xa) from vg1 to bp, op-amp B (xb) from vg2 to lp, both fed by the
* bias block; the input pin's 1 kOhm source on in; the drawn wire loads of
* spice/wires.spice on vg1, vg2, bp, lp, ib1, ib2; the output mux as in
* spice/volbiq.spice, two tgates from bp and lp onto one pin, out, with its
* wire and the next stage's 1 pF; trim code 8 (the reset code).
* The clock lines p1 .. p2eb are static sources (no edges, so no charge
* injection here: the whole-filter benches carry that); `alter` sets them:
*   p1: A transfers (Cin, Cl2 and Cd from in, lp and bp onto vg1; Cl1 samples
*       bp), B holds (CI2 alone on vg2);
*   p2: A holds (CI1 alone on vg1), B transfers (Cl1 onto vg2; Cl2 samples
*       nothing, both its plates at agnd).
* Modes: operate (bp's mux on, lp's off) and test (lp's on, bp's off), by
* their select lines. Each step runs with its integrator's output on the pin:
* A in operate, B in test (the 1 pF pin is its largest load).
* Ratio (architecture section 10; .param ratio, 0 = low by default, a row's
* `at` ratio = 1 sets ratio high): the core's ratio pin and each op-amp's.
* A 1 GOhm resistor across each integrating capacitor sets the DC operating
* point only (its pole at about 19 Hz): it moves the output by about 30 uV
* over the 1.2 us window and 3 uV over its last 100 ns (the band is 500 uV).
*
* settle_ns (four: A falling, B falling, A rising, B rising): a charge into the
*   virtual ground steps the output by 0.5 V centred on agnd. The charge is
*   the short-circuit current of a replica branch (Norton equivalent: 10 Cu
*   for A in two groups of 2 and 8, as Cin and Cl2, 8 Cu for B, each group
*   behind 3 kOhm, driven by vsa or vsb with 1 ns edges), which F copies into
*   vg1 or vg2; a plate driven beyond the rails
*   would forward-bias its switches' junctions, so no real branch carries it.
*   The real branches stay on vg1 and vg2 with their switches and sources, so
*   the loop sees its real feedback network. The pulses: at 0.2 us a half
*   step (the output to agnd + 0.25 V), at 1.2 us the falling step (to
*   agnd - 0.25 V), at 2.4 us the rising step (back to agnd + 0.25 V). The
*   charge is set so that each step is 0.5 V on this netlist at this corner:
*   a first run to 1.1 us reads the half step with F's gain 1, and F's gain
*   becomes 0.25 V over it (the step is linear in the charge).
*   Settled = |out - final| <= 0.1 % of the step, from the start of the step
*   to the last exit from that band; final = mean of the step's last 100 ns.
*   Printed only if the record's last 100 ns stay within half the band and
*   the step lies within 0.5 V +- 1 %. Step ceiling 0.5 ns: at ss_cold
*   (every leaf extracted, b114d7f's leaves, this deck's first runs) A's falling step read
*   355.09 ns at 0.2 ns, 355.43 at 0.5 ns and 355.92 at 1 ns.
* a_slew_ns, a_lin_ns (b_ likewise; falling step; printed, judged by no row):
*   the settling split in two. Slew: from the step until the op-amp's
*   differential input |vg - agnd| first falls below 60 mV, where the lvt pair
*   steers about 90 % of its tail to one side (2.2 n kT/q, n about 1.4, at
*   -20 C: 59 mV); linear: from there to the last exit from the band.
* pm_deg (eight): loop gain by double injection (Middlebrook) at each op-amp's
*   output, voltage source vz in series between the op-amp's out and its node,
*   current source iz into the node; every load and branch stays in place:
*   Tv = -v(out)/v(node), Ti = i(vz)/(1 - i(vz)),
*   T = (Tv Ti - 1)/(Tv + Ti + 2); pm = 180 + phase(T) at the first fall
*   through |T| = 1, printed only if |T| > 40 dB with phase within 30 deg
*   of 0 at 100 Hz (negative feedback). Each loop in each mode, printed in the
*   order: operate A transfer, A hold, B transfer, B hold; test the same.

* ---- the drawn wire loads of the macro (spice/wires.spice), each to vss
.include $ROOT/spice/wires.spice
CW_vg1 vg1  vss {cw_vg1}
CW_vg2 vg2  vss {cw_vg2}
CW_bp  bp   vss {cw_bp}
CW_lp  lp   vss {cw_lp}
CW_ib1 iba  vss {cw_ib1}
CW_ib2 ibb  vss {cw_ib2}
CW_out out  vss {cw_out}
CW_bs  bpsel  vss {cw_bpsel}
CW_bsb bpselb vss {cw_bpselb}
CW_ls  lpsel  vss {cw_lpsel}
CW_lsb lpselb vss {cw_lpselb}

* ---- supplies, bias, analog ground (bench edge)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vag agnd 0 {vdd/2}
Vpd pd 0 0
* the bias block feeds both op-amps, as in the filter (its current moves with
* the corner); .nodeset keeps the operating point off its zero-current state
xbias vdd vss pd iba ibb bias
.nodeset v(xbias.pb)={vdd-1.2} v(xbias.nb)=0.74

* ---- the ratio pin, static: low by default
.param ratio=0
Vrt rt 0 {ratio*vdd}

* ---- clock lines, static: drawn in p1 (p1, p1e high; p2, p2e low)
Vp1   p1   0 {vdd}
Vp1b  p1b  0 0
Vp1e  p1e  0 {vdd}
Vp1eb p1eb 0 0
Vp2   p2   0 0
Vp2b  p2b  0 {vdd}
Vp2e  p2e  0 0
Vp2eb p2eb 0 {vdd}
* trim code 8 (trim3 high)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

* ---- the array and its two op-amps (spice/biquad.spice's wiring)
xc vdd vss agnd in bp lp vg1 vg2 p1 p1b p2 p2b p1e p1eb p2e p2eb t0 t1 t2 t3 rt sccore
* the input pin's source: 1 kOhm to agnd
Rin agnd in 1k
xa vdd vss agnd vg1 ao iba pd rt opamp
vza bp ao dc 0 ac 0
iza 0 bp dc 0 ac 0
Rdca bp vg1 1e9
xb vdd vss agnd vg2 lo ibb pd rt opamp
vzb lp lo dc 0 ac 0
izb 0 lp dc 0 ac 0
Rdcb lp vg2 1e9

* ---- output mux (spice/volbiq.spice) into the next stage's 1 pF; selects
* static, set to operate (bp on), test altered in for B
Vbs  bpsel  0 {vdd}
Vbsb bpselb 0 0
Vls  lpsel  0 0
Vlsb lpselb 0 {vdd}
xmbp bp out bpsel bpselb vdd vss tgate
xmlp lp out lpsel lpselb vdd vss tgate
Cpin out vss 1p

* ---- steps: agnd + pwl, 1 ns edges, into replicas of 10 Cu (A) and 8 Cu (B)
vsa sa agnd pwl(0 0 0.2u 0 0.201u -1.64 1.2u -1.64 1.201u 1.64 2.4u 1.64 2.401u -1.64)
Rqa1 sa qa1 3k
XQa1 qam qa1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa2 qam qa1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
Rqa2 sa qa2 3k
XQa3 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa4 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa5 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa6 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa7 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa8 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa9 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQa10 qam qa2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
Vqa qam agnd 0
Fqa agnd vg1 Vqa 1
vsb sb agnd pwl(0 0 0.2u 0 0.201u -2.0 1.2u -2.0 1.201u 2.0 2.4u 2.0 2.401u -2.0)
Rqb sb qb 3k
XQb1 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQb2 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQb3 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQb4 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQb5 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQb6 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQb7 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XQb8 qbm qb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
Vqb qbm agnd 0
Fqb agnd vg2 Vqb 1

.option reltol=1e-4
* DC start for the op-amp loops closed only by the 1 GOhm resistors
.nodeset v(vg1)={vdd/2} v(bp)={vdd/2} v(vg2)={vdd/2} v(lp)={vdd/2}
.save v(bp) v(lp) v(ao) v(lo) i(vza) i(vzb) v(vdd) v(vg1) v(vg2) v(agnd)

.control
set num_threads=1
* ================ steps of A: p1, operate (the deck's start) ================
alter @fqb[gain] = 0
* the half step at gain 1 sets the charge
tran 0.5n 1.1u 0 0.5n
meas tran a_h0 avg v(bp) from=0.1u to=0.2u
meas tran a_h1 avg v(bp) from=1.0u to=1.1u
let a_gain = 0.25 / abs(a_h1 - a_h0)
echo "a_charge_gain = $&a_gain"
alter @fqa[gain] = a_gain
tran 0.5n 3.6u 0 0.5n
* the supply's value, for the lines' levels in the other phase and mode
let vdd_v = v(vdd)[0]
set vddv = "$&vdd_v"
meas tran a_ini avg v(bp) from=1.1u to=1.2u
meas tran a_fin avg v(bp) from=2.3u to=2.4u
meas tran a_end avg v(bp) from=3.5u to=3.6u
* falling step
let a_err = abs(v(bp) - a_fin) / abs(a_fin - a_ini) * 1000
meas tran a_emax max a_err from=2.3u to=2.4u
meas tran a_tset when a_err=1 cross=last from=1.2u to=2.4u
let a_step = abs(a_fin - a_ini)
let ok_a_set = (a_emax lt 0.5) and (a_step gt 0.495) and (a_step lt 0.505) and (a_fin lt a_ini)
* rising step
let a_rerr = abs(v(bp) - a_end) / abs(a_end - a_fin) * 1000
meas tran a_remax max a_rerr from=3.5u to=3.6u
meas tran a_rset when a_rerr=1 cross=last from=2.4u to=3.6u
let a_rstep = abs(a_end - a_fin)
let ok_a_rise = (a_remax lt 0.5) and (a_rstep gt 0.495) and (a_rstep lt 0.505) and (a_end gt a_fin)
echo "a_step_v = $&a_step"
echo "a_rise_step_v = $&a_rstep"
* the falling step's split: slew until |vg1 - agnd| first falls below 60 mV
let a_vd = abs(v(vg1) - v(agnd))
let a_tsl = 0
meas tran a_tsl when a_vd=0.06 fall=1 from=1.2u to=2.4u
let ok_a_sl = ok_a_set and (a_tsl gt 1.2u) and (a_tsl lt a_tset)
if ok_a_sl
  let a_slew_ns = (a_tsl - 1.2u) * 1e9
  let a_lin_ns = (a_tset - a_tsl) * 1e9
  echo "a_slew_ns = $&a_slew_ns"
  echo "a_lin_ns = $&a_lin_ns"
end
let a_fall_ns = (a_tset - 1.2u) * 1e9
let a_rise_ns = (a_rset - 2.4u) * 1e9
set a_plot = $curplot

* ================ steps of B: p2, test mode ================
alter vp1 dc = 0
alter vp1b dc = $vddv
alter vp1e dc = 0
alter vp1eb dc = $vddv
alter vp2 dc = $vddv
alter vp2b dc = 0
alter vp2e dc = $vddv
alter vp2eb dc = 0
alter vbs dc = 0
alter vbsb dc = $vddv
alter vls dc = $vddv
alter vlsb dc = 0
alter @fqa[gain] = 0
alter @fqb[gain] = 1
tran 0.5n 1.1u 0 0.5n
meas tran b_h0 avg v(lp) from=0.1u to=0.2u
meas tran b_h1 avg v(lp) from=1.0u to=1.1u
let b_gain = 0.25 / abs(b_h1 - b_h0)
echo "b_charge_gain = $&b_gain"
alter @fqb[gain] = b_gain
tran 0.5n 3.6u 0 0.5n
meas tran b_ini avg v(lp) from=1.1u to=1.2u
meas tran b_fin avg v(lp) from=2.3u to=2.4u
meas tran b_end avg v(lp) from=3.5u to=3.6u
let b_err = abs(v(lp) - b_fin) / abs(b_fin - b_ini) * 1000
meas tran b_emax max b_err from=2.3u to=2.4u
meas tran b_tset when b_err=1 cross=last from=1.2u to=2.4u
let b_step = abs(b_fin - b_ini)
let ok_b_set = (b_emax lt 0.5) and (b_step gt 0.495) and (b_step lt 0.505) and (b_fin lt b_ini)
let b_rerr = abs(v(lp) - b_end) / abs(b_end - b_fin) * 1000
meas tran b_remax max b_rerr from=3.5u to=3.6u
meas tran b_rset when b_rerr=1 cross=last from=2.4u to=3.6u
let b_rstep = abs(b_end - b_fin)
let ok_b_rise = (b_remax lt 0.5) and (b_rstep gt 0.495) and (b_rstep lt 0.505) and (b_end gt b_fin)
echo "b_step_v = $&b_step"
echo "b_rise_step_v = $&b_rstep"
let b_vd = abs(v(vg2) - v(agnd))
let b_tsl = 0
meas tran b_tsl when b_vd=0.06 fall=1 from=1.2u to=2.4u
let ok_b_sl = ok_b_set and (b_tsl gt 1.2u) and (b_tsl lt b_tset)
if ok_b_sl
  let b_slew_ns = (b_tsl - 1.2u) * 1e9
  let b_lin_ns = (b_tset - b_tsl) * 1e9
  echo "b_slew_ns = $&b_slew_ns"
  echo "b_lin_ns = $&b_lin_ns"
end
let b_fall_ns = (b_tset - 1.2u) * 1e9
let b_rise_ns = (b_rset - 2.4u) * 1e9

* each settling figure only if its record checked out
let ok_a = {$a_plot}.ok_a_set
if ok_a
  let settle_ns = {$a_plot}.a_fall_ns
  print settle_ns
end
if ok_b_set
  unlet settle_ns
  let settle_ns = b_fall_ns
  print settle_ns
end
let ok_ar = {$a_plot}.ok_a_rise
if ok_ar
  unlet settle_ns
  let settle_ns = {$a_plot}.a_rise_ns
  print settle_ns
end
if ok_b_rise
  unlet settle_ns
  let settle_ns = b_rise_ns
  print settle_ns
end

* ================ loop gains ================
* Four double injections, each giving A's and B's loop at once: p2 in test
* (the lines and selects as B's steps left them), p2 in operate, p1 in
* operate, p1 in test. A transfers and B holds in p1; A holds and B
* transfers in p2.
alter @fqb[gain] = 0
* ---- p2, test
alter vbs dc = 0
alter vbsb dc = $vddv
alter vls dc = $vddv
alter vlsb dc = 0
alter @iza[acmag]=0
alter @izb[acmag]=0
alter @vza[acmag]=1
alter @vzb[acmag]=1
ac dec 40 10 1g
let a_tv = -v(ao)/v(bp)
let b_tv = -v(lo)/v(lp)
set pv = $curplot
alter @vza[acmag]=0
alter @vzb[acmag]=0
alter @iza[acmag]=1
alter @izb[acmag]=1
ac dec 40 10 1g
let a_ti = i(vza)/(1 - i(vza))
let b_ti = i(vzb)/(1 - i(vzb))
let a_tv = {$pv}.a_tv
let b_tv = {$pv}.b_tv
let a_t = (a_tv*a_ti - 1)/(a_tv + a_ti + 2)
let b_t = (b_tv*b_ti - 1)/(b_tv + b_ti + 2)
let a_tdb = db(a_t)
let a_tph = cph(a_t)*180/pi
let b_tdb = db(b_t)
let b_tph = cph(b_t)*180/pi
meas ac a_fc when a_tdb=0 fall=1
meas ac a_phc find a_tph at=a_fc
meas ac b_fc when b_tdb=0 fall=1
meas ac b_phc find b_tph at=b_fc
meas ac a_t0 find a_tdb at=100
meas ac b_t0 find b_tdb at=100
meas ac a_ph0 find a_tph at=100
meas ac b_ph0 find b_tph at=100
let ok_a = (a_t0 gt 40) and (abs(a_ph0) lt 30)
let ok_b = (b_t0 gt 40) and (abs(b_ph0) lt 30)
let pm_a = 180 + a_phc
let pm_b = 180 + b_phc
echo "test p2: a_fc_hz = $&a_fc, b_fc_hz = $&b_fc"
set q_ts_p2 = $curplot
* ---- p2, operate
alter vbs dc = $vddv
alter vbsb dc = 0
alter vls dc = 0
alter vlsb dc = $vddv
alter @iza[acmag]=0
alter @izb[acmag]=0
alter @vza[acmag]=1
alter @vzb[acmag]=1
ac dec 40 10 1g
let a_tv = -v(ao)/v(bp)
let b_tv = -v(lo)/v(lp)
set pv = $curplot
alter @vza[acmag]=0
alter @vzb[acmag]=0
alter @iza[acmag]=1
alter @izb[acmag]=1
ac dec 40 10 1g
let a_ti = i(vza)/(1 - i(vza))
let b_ti = i(vzb)/(1 - i(vzb))
let a_tv = {$pv}.a_tv
let b_tv = {$pv}.b_tv
let a_t = (a_tv*a_ti - 1)/(a_tv + a_ti + 2)
let b_t = (b_tv*b_ti - 1)/(b_tv + b_ti + 2)
let a_tdb = db(a_t)
let a_tph = cph(a_t)*180/pi
let b_tdb = db(b_t)
let b_tph = cph(b_t)*180/pi
meas ac a_fc when a_tdb=0 fall=1
meas ac a_phc find a_tph at=a_fc
meas ac b_fc when b_tdb=0 fall=1
meas ac b_phc find b_tph at=b_fc
meas ac a_t0 find a_tdb at=100
meas ac b_t0 find b_tdb at=100
meas ac a_ph0 find a_tph at=100
meas ac b_ph0 find b_tph at=100
let ok_a = (a_t0 gt 40) and (abs(a_ph0) lt 30)
let ok_b = (b_t0 gt 40) and (abs(b_ph0) lt 30)
let pm_a = 180 + a_phc
let pm_b = 180 + b_phc
echo "operate p2: a_fc_hz = $&a_fc, b_fc_hz = $&b_fc"
set q_op_p2 = $curplot
* ---- p1, operate
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vp1e dc = $vddv
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $vddv
alter vp2e dc = 0
alter vp2eb dc = $vddv
alter vbs dc = $vddv
alter vbsb dc = 0
alter vls dc = 0
alter vlsb dc = $vddv
alter @iza[acmag]=0
alter @izb[acmag]=0
alter @vza[acmag]=1
alter @vzb[acmag]=1
ac dec 40 10 1g
let a_tv = -v(ao)/v(bp)
let b_tv = -v(lo)/v(lp)
set pv = $curplot
alter @vza[acmag]=0
alter @vzb[acmag]=0
alter @iza[acmag]=1
alter @izb[acmag]=1
ac dec 40 10 1g
let a_ti = i(vza)/(1 - i(vza))
let b_ti = i(vzb)/(1 - i(vzb))
let a_tv = {$pv}.a_tv
let b_tv = {$pv}.b_tv
let a_t = (a_tv*a_ti - 1)/(a_tv + a_ti + 2)
let b_t = (b_tv*b_ti - 1)/(b_tv + b_ti + 2)
let a_tdb = db(a_t)
let a_tph = cph(a_t)*180/pi
let b_tdb = db(b_t)
let b_tph = cph(b_t)*180/pi
meas ac a_fc when a_tdb=0 fall=1
meas ac a_phc find a_tph at=a_fc
meas ac b_fc when b_tdb=0 fall=1
meas ac b_phc find b_tph at=b_fc
meas ac a_t0 find a_tdb at=100
meas ac b_t0 find b_tdb at=100
meas ac a_ph0 find a_tph at=100
meas ac b_ph0 find b_tph at=100
let ok_a = (a_t0 gt 40) and (abs(a_ph0) lt 30)
let ok_b = (b_t0 gt 40) and (abs(b_ph0) lt 30)
let pm_a = 180 + a_phc
let pm_b = 180 + b_phc
echo "operate p1: a_fc_hz = $&a_fc, b_fc_hz = $&b_fc"
set q_op_p1 = $curplot
* ---- p1, test
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vp1e dc = $vddv
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $vddv
alter vp2e dc = 0
alter vp2eb dc = $vddv
alter vbs dc = 0
alter vbsb dc = $vddv
alter vls dc = $vddv
alter vlsb dc = 0
alter @iza[acmag]=0
alter @izb[acmag]=0
alter @vza[acmag]=1
alter @vzb[acmag]=1
ac dec 40 10 1g
let a_tv = -v(ao)/v(bp)
let b_tv = -v(lo)/v(lp)
set pv = $curplot
alter @vza[acmag]=0
alter @vzb[acmag]=0
alter @iza[acmag]=1
alter @izb[acmag]=1
ac dec 40 10 1g
let a_ti = i(vza)/(1 - i(vza))
let b_ti = i(vzb)/(1 - i(vzb))
let a_tv = {$pv}.a_tv
let b_tv = {$pv}.b_tv
let a_t = (a_tv*a_ti - 1)/(a_tv + a_ti + 2)
let b_t = (b_tv*b_ti - 1)/(b_tv + b_ti + 2)
let a_tdb = db(a_t)
let a_tph = cph(a_t)*180/pi
let b_tdb = db(b_t)
let b_tph = cph(b_t)*180/pi
meas ac a_fc when a_tdb=0 fall=1
meas ac a_phc find a_tph at=a_fc
meas ac b_fc when b_tdb=0 fall=1
meas ac b_phc find b_tph at=b_fc
meas ac a_t0 find a_tdb at=100
meas ac b_t0 find b_tdb at=100
meas ac a_ph0 find a_tph at=100
meas ac b_ph0 find b_tph at=100
let ok_a = (a_t0 gt 40) and (abs(a_ph0) lt 30)
let ok_b = (b_t0 gt 40) and (abs(b_ph0) lt 30)
let pm_a = 180 + a_phc
let pm_b = 180 + b_phc
echo "test p1: a_fc_hz = $&a_fc, b_fc_hz = $&b_fc"
set q_ts_p1 = $curplot
* each figure is printed only if its measures ran and its loop checked out,
* in the order: operate A transfer, A hold, B transfer, B hold; test the same
let ok = {$q_op_p1}.ok_a
if ok
  let pm_deg = {$q_op_p1}.pm_a
  print pm_deg
end
let ok = {$q_op_p2}.ok_a
if ok
  unlet pm_deg
  let pm_deg = {$q_op_p2}.pm_a
  print pm_deg
end
let ok = {$q_op_p2}.ok_b
if ok
  unlet pm_deg
  let pm_deg = {$q_op_p2}.pm_b
  print pm_deg
end
let ok = {$q_op_p1}.ok_b
if ok
  unlet pm_deg
  let pm_deg = {$q_op_p1}.pm_b
  print pm_deg
end
let ok = {$q_ts_p1}.ok_a
if ok
  unlet pm_deg
  let pm_deg = {$q_ts_p1}.pm_a
  print pm_deg
end
let ok = {$q_ts_p2}.ok_a
if ok
  unlet pm_deg
  let pm_deg = {$q_ts_p2}.pm_a
  print pm_deg
end
let ok = {$q_ts_p2}.ok_b
if ok
  unlet pm_deg
  let pm_deg = {$q_ts_p2}.pm_b
  print pm_deg
end
let ok = {$q_ts_p1}.ok_b
if ok
  unlet pm_deg
  let pm_deg = {$q_ts_p1}.pm_b
  print pm_deg
end
.endc
.end

clkgen bench: non-overlap, early-phase lead, edges, skew, supply current, power-down
* Bench `clkgen` (signoff/volbiq.toml, rows clock_nonoverlap and clock_lead).
* DUT: clkgen with the core's load on each clock line, counted in sccore
* (scripts/gen_sccore.tcl): every four-switch branch (Cin, Cl2, Cd, Cl1) has one
* switch on each phase pair, so each pair drives 4 tgates (NMOS 5 / PMOS 10, en on the
* phase, enb on its complement): p1/p1b the left-plate source switches (ls),
* p2/p2b the left-plate agnd switches (lr), p1e/p1eb and p2e/p2eb the
* right-plate switches (rs, rr): 16 branch tgates in all. The 8 trim tgates
* sit on the static trim lines, not on a clock line, and are not loaded here.
* Each load tgate's terminals sit at mid-supply, where the core's switches
* pass agnd and the signals. Each line also carries the 50 fF wire estimate
* that sccore's schematic holds (CW_*); it stays in this bench when the drawn
* array replaces that estimate. The load tgates have their own supply (vddl),
* so idd is the clock generator's alone.
* clk from 0..vdd with 2 ns edges through 100 Ohm, pd through 1 kOhm with 2 ns
* edges. Run at fclk = 1 MHz (clock high from 0.25/fclk each period), then
* once at 50 kHz. pd is high from t = 0 and released at 0.1/fclk (start from
* power-down); it rises again at 5.5/fclk (mid-phase) and is held; idle
* current is taken from the transient from 7/fclk to 9/fclk.
*
* Two transients at 1 MHz (design review E2): the timing run, 0 to 1.3/fclk,
* with a 50 ps step ceiling, a tenth of the fastest 10-90 % edge (about
* 0.5 ns resolved); the clock falls at 0.75/fclk and rises at 1.25/fclk, each
* after a phase of 500 ns, so the gates are settled as in any later period.
* Then the currents' run, 0 to 9/fclk, with a 1 ns ceiling, which reads only
* mean currents and held levels. The 1 ns ceiling left the edges unresolved
* (the ceiling, not the truncation-error test, sets the step on them under
* chgtol 1e-12): at ff_hot lead 2.795 ns there against 3.389 ns at 0.1 ns.
* The timing run's figures equal those of the fourth period of a 9 us run at
* the same 50 ps ceiling (tt: nov 8.638 / 8.637 ns, lead 4.321 / 4.321 ns).
* Half-ceiling record (`signoff sim signoff/volbiq.toml clkgen --corner C` on
* a copy of this deck with `tran 5p 1.3u 0 25p`, schematic clkgen):
*   corner    nov_ns 50 / 25 ps    lead_ns 50 / 25 ps   trise / tfall max, 50 / 25 ps
*   tt        8.6370 / 8.6360      4.3210 / 4.3217      0.869 / 0.868, 0.492 / 0.484
*   ss_cold  12.8010 / 12.8015     6.1760 / 6.1778      1.253 / 1.252, 0.525 / 0.518
*   ff_hot    6.7190 / 6.7160      3.3760 / 3.3750      0.745 / 0.743, 0.542 / 0.534
* (worst of each pair): nov and lead move by at most 0.05 %, the edges by at
* most 1.5 %. Deck cost at 50 ps: 48 / 44 / 56 s wall at tt / ss_cold / ff_hot
* (one thread; 19 s at tt with the 1 ns ceiling alone).
*
* Timing at vdd/2, at the timing run's last two clock edges. A phase is off
* when the last of its lines (p, pb, pe, peb) has switched, on when the first has.
*   nov_ns (printed twice: p1 off -> p2 on at the falling clock edge, then
*     p2 off -> p1 on at the rising one) = next phase on - this phase off.
*   lead_ns (printed twice: phase 1, then phase 2) = the left-plate switch's
*     first line to switch off (p or pb) - the right-plate switch's last line
*     to switch off (pe or peb).
*   Edges 10-90 % of the eight lines, worst rise and worst fall.
* Every worst-of is max(x,y) = (x+y+|x-y|)/2 or min(x,y) = (x+y-|x-y|)/2,
* the same in either order.
* Every measured vector is first set to -1e30; a measure that fails keeps
* that value (ngspice keeps a vector's old value when its measure fails), is
* counted and named, and if any failed the deck prints no figure at all, so
* the rows read "not measured" and the run fails.
* The load tgate's on-resistance is measured on its own bench (benches/tgate.sp,
* signoff/tgate.toml).

.param fclk = 1e6
.param tpd = {5.5/fclk}

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vmid vmid 0 {vdd/2}

Vclk clks 0 PULSE(0 {vdd} {0.25/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
Rclk clks clk 100
Vpd  pds 0 PWL(0 {vdd} {0.1/fclk} {vdd} {0.1/fclk+2n} 0 {tpd} 0 {tpd+2n} {vdd})
Rpd  pds pd 1k

Xdut vdd 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb clkgen

* ---- the core's switch gates: 4 tgates a phase pair
* p1/p1b: cin_ls, cl2_ls, cd_ls, cl1_ls
XLcin_ls vmid vmid p1 p1b vddl 0 tgate
XLcl2_ls vmid vmid p1 p1b vddl 0 tgate
XLcd_ls  vmid vmid p1 p1b vddl 0 tgate
XLcl1_ls vmid vmid p1 p1b vddl 0 tgate
* p2/p2b: cin_lr, cl2_lr, cd_lr, cl1_lr
XLcin_lr vmid vmid p2 p2b vddl 0 tgate
XLcl2_lr vmid vmid p2 p2b vddl 0 tgate
XLcd_lr  vmid vmid p2 p2b vddl 0 tgate
XLcl1_lr vmid vmid p2 p2b vddl 0 tgate
* p1e/p1eb: cin_rs, cl2_rs, cd_rs, cl1_rs
XLcin_rs vmid vmid p1e p1eb vddl 0 tgate
XLcl2_rs vmid vmid p1e p1eb vddl 0 tgate
XLcd_rs  vmid vmid p1e p1eb vddl 0 tgate
XLcl1_rs vmid vmid p1e p1eb vddl 0 tgate
* p2e/p2eb: cin_rr, cl2_rr, cd_rr, cl1_rr
XLcin_rr vmid vmid p2e p2eb vddl 0 tgate
XLcl2_rr vmid vmid p2e p2eb vddl 0 tgate
XLcd_rr  vmid vmid p2e p2eb vddl 0 tgate
XLcl1_rr vmid vmid p2e p2eb vddl 0 tgate
* estimated wire load, 50 fF a line (sccore's CW_* estimate)
Cw1 p1 0 50f
Cw2 p1b 0 50f
Cw3 p2 0 50f
Cw4 p2b 0 50f
Cw5 p1e 0 50f
Cw6 p1eb 0 50f
Cw7 p2e 0 50f
Cw8 p2eb 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(pd) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) i(Vdd)
* ---------- 1 MHz, timing: 50 ps step ceiling ----------
tran 10p 1.3u 0 50p
set ptm = $curplot
let bad = 0
let per = 1/1e6
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
let ta = 0.6*per
let tb = 1.1*per
* phase 1 off / phase 2 on, around the falling clock edge at 0.75 periods
foreach sig p1 p1e p2b p2eb
  let f_$sig = -1e30
  meas tran f_$sig WHEN v($sig)=$&vh FALL=1 TD=$&ta
  if f_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure f_$sig failed"
  end
end
foreach sig p1b p1eb p2 p2e
  let r_$sig = -1e30
  meas tran r_$sig WHEN v($sig)=$&vh RISE=1 TD=$&ta
  if r_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure r_$sig failed"
  end
end
* phase 2 off / phase 1 on, around the rising clock edge at 1.25 periods
foreach sig p2 p2e p1b p1eb
  let f_$sig = -1e30
  meas tran f_$sig WHEN v($sig)=$&vh FALL=1 TD=$&tb
  if f_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure f_$sig failed"
  end
end
foreach sig p2b p2eb p1 p1e
  let r_$sig = -1e30
  meas tran r_$sig WHEN v($sig)=$&vh RISE=1 TD=$&tb
  if r_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure r_$sig failed"
  end
end
* a phase is off at the last of its four lines, on at the first
let off1 = (f_p1+r_p1b+abs(f_p1-r_p1b))/2
let off1 = (off1+f_p1e+abs(off1-f_p1e))/2
let off1 = (off1+r_p1eb+abs(off1-r_p1eb))/2
let on2 = (r_p2+f_p2b-abs(r_p2-f_p2b))/2
let on2 = (on2+r_p2e-abs(on2-r_p2e))/2
let on2 = (on2+f_p2eb-abs(on2-f_p2eb))/2
let off2 = (f_p2+r_p2b+abs(f_p2-r_p2b))/2
let off2 = (off2+f_p2e+abs(off2-f_p2e))/2
let off2 = (off2+r_p2eb+abs(off2-r_p2eb))/2
let on1 = (r_p1+f_p1b-abs(r_p1-f_p1b))/2
let on1 = (on1+r_p1e-abs(on1-r_p1e))/2
let on1 = (on1+f_p1eb-abs(on1-f_p1eb))/2
let nov12 = (on2-off1)*1e9
let nov21 = (on1-off2)*1e9
* early-phase lead: the left-plate switch's first line off (p falls or pb
* rises) after the right-plate switch's last line off (pe falls or peb rises)
let lo1 = (f_p1+r_p1b-abs(f_p1-r_p1b))/2
let eo1 = (f_p1e+r_p1eb+abs(f_p1e-r_p1eb))/2
let lead1 = (lo1-eo1)*1e9
let lo2 = (f_p2+r_p2b-abs(f_p2-r_p2b))/2
let eo2 = (f_p2e+r_p2eb+abs(f_p2e-r_p2eb))/2
let lead2 = (lo2-eo2)*1e9
* early phase turn-on against its phase (positive: the early phase turns on later)
let eon1 = 1e9*(r_p1e-r_p1)
let eon2 = 1e9*(r_p2e-r_p2)
* p / pb alignment: worst |skew| over the eight edge pairs
let sk = abs(f_p1-r_p1b)
let sk = (sk+abs(r_p1-f_p1b)+abs(sk-abs(r_p1-f_p1b)))/2
let sk = (sk+abs(f_p2-r_p2b)+abs(sk-abs(f_p2-r_p2b)))/2
let sk = (sk+abs(r_p2-f_p2b)+abs(sk-abs(r_p2-f_p2b)))/2
let sk = (sk+abs(f_p1e-r_p1eb)+abs(sk-abs(f_p1e-r_p1eb)))/2
let sk = (sk+abs(r_p1e-f_p1eb)+abs(sk-abs(r_p1e-f_p1eb)))/2
let sk = (sk+abs(f_p2e-r_p2eb)+abs(sk-abs(f_p2e-r_p2eb)))/2
let sk = (sk+abs(r_p2e-f_p2eb)+abs(sk-abs(r_p2e-f_p2eb)))/2
let skew = sk*1e9
* 10-90 % edges of the eight lines from 0.6 periods (each line switches once
* each way after it): worst rise and fall
let t0 = 0.6*per
let trmax = 0
let tfmax = 0
foreach sig p1 p1b p2 p2b p1e p1eb p2e p2eb
  let tr_$sig = -1e30
  let tf_$sig = -1e30
  meas tran tr_$sig TRIG v($sig) VAL=$&v10 RISE=1 TD=$&t0 TARG v($sig) VAL=$&v90 RISE=1 TD=$&t0
  meas tran tf_$sig TRIG v($sig) VAL=$&v90 FALL=1 TD=$&t0 TARG v($sig) VAL=$&v10 FALL=1 TD=$&t0
  if tr_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure tr_$sig failed"
  end
  if tf_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure tf_$sig failed"
  end
  let trmax = (trmax+tr_$sig+abs(trmax-tr_$sig))/2
  let tfmax = (tfmax+tf_$sig+abs(tfmax-tf_$sig))/2
end
let trmax = trmax*1e9
let tfmax = tfmax*1e9

* ---------- 1 MHz, currents and power-down: 1 ns step ceiling ----------
tran 0.05n 9u 0 1n
set p1m = $curplot
let bad = 0
let per = 1/1e6
* mean supply current of clkgen (drivers included) over two clock periods
let t2 = 2*per
let t4 = 4*per
let iavg = -1e30
meas tran iavg AVG i(Vdd) FROM=$&t2 TO=$&t4
if iavg lt -1e29
  let bad = bad + 1
  echo "clkgen: measure iavg failed"
end
let idd = -iavg*1e6
* power-down: from 7 to 9 periods (pd high since 5.5): phases at most, complements at least
let t7 = 7*per
let t9 = 9*per
let ipd = -1e30
meas tran ipd AVG i(Vdd) FROM=$&t7 TO=$&t9
if ipd lt -1e29
  let bad = bad + 1
  echo "clkgen: measure ipd failed"
end
foreach sig p1 p2 p1e p2e
  let pdv_$sig = -1e30
  meas tran pdv_$sig MAX v($sig) FROM=$&t7 TO=$&t9
  if pdv_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure pdv_$sig failed"
  end
end
foreach sig p1b p2b p1eb p2eb
  let pdv_$sig = -1e30
  meas tran pdv_$sig MIN v($sig) FROM=$&t7 TO=$&t9
  if pdv_$sig lt -1e29
    let bad = bad + 1
    echo "clkgen: measure pdv_$sig failed"
  end
end
* worst of four, started from a measured value (a start at +-1e30 would lose
* the measured one to rounding)
let pdhi = pdv_p1
let pdhi = (pdhi+pdv_p2+abs(pdhi-pdv_p2))/2
let pdhi = (pdhi+pdv_p1e+abs(pdhi-pdv_p1e))/2
let pdhi = (pdhi+pdv_p2e+abs(pdhi-pdv_p2e))/2
let pdlo = pdv_p1b
let pdlo = (pdlo+pdv_p2b-abs(pdlo-pdv_p2b))/2
let pdlo = (pdlo+pdv_p1eb-abs(pdlo-pdv_p1eb))/2
let pdlo = (pdlo+pdv_p2eb-abs(pdlo-pdv_p2eb))/2
let idd_pd = -ipd*1e9

* ---------- 50 kHz, once ----------
alterparam fclk = 50e3
reset
* a 50 ns step ceiling between edges: the mean currents
* within 0.1 % (running) and 1.5 % (power-down), and the deck runs in 27 s, not 64 s
tran 1n 180u 0 50n
let bad50 = 0
let per50 = 1/50e3
let vh = 0.5*v(vdd)[0]
let ta = 3.6*per50
let tb = 4.1*per50
foreach sig p1 p1e p2b p2eb
  let g_$sig = -1e30
  meas tran g_$sig WHEN v($sig)=$&vh FALL=1 TD=$&ta
  if g_$sig lt -1e29
    let bad50 = bad50 + 1
    echo "clkgen: measure g_$sig failed"
  end
end
foreach sig p1b p1eb p2 p2e
  let s_$sig = -1e30
  meas tran s_$sig WHEN v($sig)=$&vh RISE=1 TD=$&ta
  if s_$sig lt -1e29
    let bad50 = bad50 + 1
    echo "clkgen: measure s_$sig failed"
  end
end
foreach sig p2 p2e p1b p1eb
  let g_$sig = -1e30
  meas tran g_$sig WHEN v($sig)=$&vh FALL=1 TD=$&tb
  if g_$sig lt -1e29
    let bad50 = bad50 + 1
    echo "clkgen: measure g_$sig failed"
  end
end
foreach sig p2b p2eb p1 p1e
  let s_$sig = -1e30
  meas tran s_$sig WHEN v($sig)=$&vh RISE=1 TD=$&tb
  if s_$sig lt -1e29
    let bad50 = bad50 + 1
    echo "clkgen: measure s_$sig failed"
  end
end
* the same definitions as at 1 MHz: g_ = a line switching off, s_ = on
let off1 = (g_p1+s_p1b+abs(g_p1-s_p1b))/2
let off1 = (off1+g_p1e+abs(off1-g_p1e))/2
let off1 = (off1+s_p1eb+abs(off1-s_p1eb))/2
let on2 = (s_p2+g_p2b-abs(s_p2-g_p2b))/2
let on2 = (on2+s_p2e-abs(on2-s_p2e))/2
let on2 = (on2+g_p2eb-abs(on2-g_p2eb))/2
let off2 = (g_p2+s_p2b+abs(g_p2-s_p2b))/2
let off2 = (off2+g_p2e+abs(off2-g_p2e))/2
let off2 = (off2+s_p2eb+abs(off2-s_p2eb))/2
let on1 = (s_p1+g_p1b-abs(s_p1-g_p1b))/2
let on1 = (on1+s_p1e-abs(on1-s_p1e))/2
let on1 = (on1+g_p1eb-abs(on1-g_p1eb))/2
let nov12_50k = (on2-off1)*1e9
let nov21_50k = (on1-off2)*1e9
let lo1 = (g_p1+s_p1b-abs(g_p1-s_p1b))/2
let eo1 = (g_p1e+s_p1eb+abs(g_p1e-s_p1eb))/2
let lead1_50k = (lo1-eo1)*1e9
let lo2 = (g_p2+s_p2b-abs(g_p2-s_p2b))/2
let eo2 = (g_p2e+s_p2eb+abs(g_p2e-s_p2eb))/2
let lead2_50k = (lo2-eo2)*1e9
let t2 = 2*per50
let t4 = 4*per50
let iavg50 = -1e30
meas tran iavg50 AVG i(Vdd) FROM=$&t2 TO=$&t4
if iavg50 lt -1e29
  let bad50 = bad50 + 1
  echo "clkgen: measure iavg50 failed"
end
let idd50 = -iavg50*1e6
let t7 = 7*per50
let t9 = 9*per50
let ipd50 = -1e30
meas tran ipd50 AVG i(Vdd) FROM=$&t7 TO=$&t9
if ipd50 lt -1e29
  let bad50 = bad50 + 1
  echo "clkgen: measure ipd50 failed"
end
let idd_pd50 = -ipd50*1e9

* ---------- figures: only if every measure of both runs ran ----------
let bad_all = bad50 + {$p1m}.bad + {$ptm}.bad
if bad_all gt 0
  echo "clkgen: $&bad_all measures failed: no figure printed"
else
  * the rows' figures: non-overlap p1 -> p2, then p2 -> p1; lead of phase 1, then 2
  let nov_ns = {$ptm}.nov12
  print nov_ns
  let nov_ns = {$ptm}.nov21
  print nov_ns
  let lead_ns = {$ptm}.lead1
  print lead_ns
  let lead_ns = {$ptm}.lead2
  print lead_ns
  * the edges that these are timed on (timing run): worst 10-90 % rise and fall
  let trmax = {$ptm}.trmax
  let tfmax = {$ptm}.tfmax
  echo "trise_max_ns = $&trmax"
  echo "tfall_max_ns = $&tfmax"
  let eon1 = {$ptm}.eon1
  let eon2 = {$ptm}.eon2
  let skew = {$ptm}.skew
  let idd = {$p1m}.idd
  let pdhi = {$p1m}.pdhi
  let pdlo = {$p1m}.pdlo
  let idd_pd = {$p1m}.idd_pd
  echo "early_on1_ns = $&eon1"
  echo "early_on2_ns = $&eon2"
  echo "skew_ns = $&skew"
  echo "idd_ua = $&idd"
  echo "pd_phase_max_v = $&pdhi"
  echo "pd_compl_min_v = $&pdlo"
  echo "idd_pd_na = $&idd_pd"
* The 50 kHz run's non-overlap and lead are not printed: with its 50 ns step
* ceiling the lead read -0.15 ns at tt (and with 5 ns), 4.50 / 4.22 ns with
* 0.5 ns (crossings runs, docs/failures.md); the edges are timed by the
* gates, not the clock rate, and the 1 MHz timing run (50 ps) gives the rows.
  echo "idd_50k_ua = $&idd50"
  echo "idd_pd_50k_na = $&idd_pd50"
end
.endc
.end

clkgen check: non-overlap, early-phase lead, edges, supply current, power-down; tgate Ron
* Check deck of clkgen and tgate (not a locked bench). Prints name = number lines.
* DUT: clkgen, each phase pair (p, pb) loaded by 4 tgates wn=2 wp=4 (en = p, enb = pb)
* and an estimated 50 fF wire per line. clk from 0..vdd with 2 ns edges through 100 Ohm,
* pd through 1 kOhm with 2 ns edges. Run at fclk = 1 MHz (clock high from 0.25/fclk
* each period), then once at 50 kHz. pd is high from t = 0 and released at 1.1/fclk
* (start from power-down); it rises again at 5.5/fclk (mid-phase) and is held;
* idle current is taken from the transient from 7/fclk to 9/fclk.
* Timing at vdd/2. A phase is off when its last line has switched (p falls, pb rises),
* on when its first line has switched; nov = next phase on - this phase off, over
* p, pe and their complements. lead = p off - pe off. Edges 10-90 %.
* Ron: tgate on (en = vdd, enb = 0), terminals at vx +- 5 mV, Ron = 10 mV / I.

.param fclk = 1e6
.param tpd = {5.5/fclk}

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vmid vmid 0 {vdd/2}

Vclk clks 0 PULSE(0 {vdd} {0.25/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
Rclk clks clk 100
Vpd  pds 0 PWL(0 {vdd} {1.1/fclk} {vdd} {1.1/fclk+2n} 0 {tpd} 0 {tpd+2n} {vdd})
Rpd  pds pd 1k

Xdut vdd 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb clkgen

* loads: 4 tgates a phase pair, the switches' terminals at mid-supply
XL1a vmid vmid p1 p1b vddl 0 tgate wn=2 wp=4
XL1b vmid vmid p1 p1b vddl 0 tgate wn=2 wp=4
XL1c vmid vmid p1 p1b vddl 0 tgate wn=2 wp=4
XL1d vmid vmid p1 p1b vddl 0 tgate wn=2 wp=4
XL2a vmid vmid p2 p2b vddl 0 tgate wn=2 wp=4
XL2b vmid vmid p2 p2b vddl 0 tgate wn=2 wp=4
XL2c vmid vmid p2 p2b vddl 0 tgate wn=2 wp=4
XL2d vmid vmid p2 p2b vddl 0 tgate wn=2 wp=4
XL3a vmid vmid p1e p1eb vddl 0 tgate wn=2 wp=4
XL3b vmid vmid p1e p1eb vddl 0 tgate wn=2 wp=4
XL3c vmid vmid p1e p1eb vddl 0 tgate wn=2 wp=4
XL3d vmid vmid p1e p1eb vddl 0 tgate wn=2 wp=4
XL4a vmid vmid p2e p2eb vddl 0 tgate wn=2 wp=4
XL4b vmid vmid p2e p2eb vddl 0 tgate wn=2 wp=4
XL4c vmid vmid p2e p2eb vddl 0 tgate wn=2 wp=4
XL4d vmid vmid p2e p2eb vddl 0 tgate wn=2 wp=4
* estimated wire load, 50 fF a line
Cw1 p1 0 50f
Cw2 p1b 0 50f
Cw3 p2 0 50f
Cw4 p2b 0 50f
Cw5 p1e 0 50f
Cw6 p1eb 0 50f
Cw7 p2e 0 50f
Cw8 p2eb 0 50f

* Ron of tgate wn=2 wp=4 at mid-supply, 0.3 V, vdd-0.3 V; and wn=5 wp=10 at mid-supply
Von ron_en 0 {vdd}
XRm rma rmb ron_en 0 vddl 0 tgate wn=2 wp=4
Vrma rma 0 {vdd/2+5m}
Vrmb rmb 0 {vdd/2-5m}
XRl rla rlb ron_en 0 vddl 0 tgate wn=2 wp=4
Vrla rla 0 {0.3+5m}
Vrlb rlb 0 {0.3-5m}
XRh rha rhb ron_en 0 vddl 0 tgate wn=2 wp=4
Vrha rha 0 {vdd-0.3+5m}
Vrhb rhb 0 {vdd-0.3-5m}
XRw rwa rwb ron_en 0 vddl 0 tgate wn=5 wp=10
Vrwa rwa 0 {vdd/2+5m}
Vrwb rwb 0 {vdd/2-5m}

.control
set num_threads=1
op
let ron_mid = 10m/(-i(Vrma))
let ron_lo = 10m/(-i(Vrla))
let ron_hi = 10m/(-i(Vrha))
let ron_mid_w5 = 10m/(-i(Vrwa))
echo "ron_mid_ohm = $&ron_mid"
echo "ron_lo_ohm = $&ron_lo"
echo "ron_hi_ohm = $&ron_hi"
echo "ron_mid_w5_ohm = $&ron_mid_w5"

save v(vdd) v(clk) v(pd) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) i(Vdd)
* ---------- 1 MHz ----------
tran 0.05n 9u 0 1n
let per = 1/1e6
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
let ta = 3.6*per
let tb = 4.1*per
* phase 1 off / phase 2 on, around the falling clock edge at 3.75 periods
meas tran f_p1 WHEN v(p1)=$&vh FALL=1 TD=$&ta > /dev/null
meas tran f_p1e WHEN v(p1e)=$&vh FALL=1 TD=$&ta > /dev/null
meas tran r_p1b WHEN v(p1b)=$&vh RISE=1 TD=$&ta > /dev/null
meas tran r_p1eb WHEN v(p1eb)=$&vh RISE=1 TD=$&ta > /dev/null
meas tran r_p2 WHEN v(p2)=$&vh RISE=1 TD=$&ta > /dev/null
meas tran r_p2e WHEN v(p2e)=$&vh RISE=1 TD=$&ta > /dev/null
meas tran f_p2b WHEN v(p2b)=$&vh FALL=1 TD=$&ta > /dev/null
meas tran f_p2eb WHEN v(p2eb)=$&vh FALL=1 TD=$&ta > /dev/null
* phase 2 off / phase 1 on, around the rising clock edge at 4.25 periods
meas tran f_p2 WHEN v(p2)=$&vh FALL=1 TD=$&tb > /dev/null
meas tran f_p2e WHEN v(p2e)=$&vh FALL=1 TD=$&tb > /dev/null
meas tran r_p2b WHEN v(p2b)=$&vh RISE=1 TD=$&tb > /dev/null
meas tran r_p2eb WHEN v(p2eb)=$&vh RISE=1 TD=$&tb > /dev/null
meas tran r_p1 WHEN v(p1)=$&vh RISE=1 TD=$&tb > /dev/null
meas tran r_p1e WHEN v(p1e)=$&vh RISE=1 TD=$&tb > /dev/null
meas tran f_p1b WHEN v(p1b)=$&vh FALL=1 TD=$&tb > /dev/null
meas tran f_p1eb WHEN v(p1eb)=$&vh FALL=1 TD=$&tb > /dev/null
* max(x,y) = (x+y+|x-y|)/2, min(x,y) = (x+y-|x-y|)/2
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
echo "nov12_ns = $&nov12"
echo "nov21_ns = $&nov21"
* early-phase lead: the phase's and its complement's turn-off after the early pair's
let l1a = f_p1-f_p1e
let l1b = r_p1b-r_p1eb
let lead1 = 1e9*(l1a+l1b-abs(l1a-l1b))/2
let l2a = f_p2-f_p2e
let l2b = r_p2b-r_p2eb
let lead2 = 1e9*(l2a+l2b-abs(l2a-l2b))/2
echo "lead1_ns = $&lead1"
echo "lead2_ns = $&lead2"
* early phase turn-on against its phase (positive: the early phase turns on later)
let eon1 = 1e9*(r_p1e-r_p1)
let eon2 = 1e9*(r_p2e-r_p2)
echo "early_on1_ns = $&eon1"
echo "early_on2_ns = $&eon2"
* p / pb alignment: worst |skew| over the eight edges
let sk = abs(f_p1-r_p1b)
let sk = (sk+abs(r_p1-f_p1b)+abs(sk-abs(r_p1-f_p1b)))/2
let sk = (sk+abs(f_p2-r_p2b)+abs(sk-abs(f_p2-r_p2b)))/2
let sk = (sk+abs(r_p2-f_p2b)+abs(sk-abs(r_p2-f_p2b)))/2
let sk = (sk+abs(f_p1e-r_p1eb)+abs(sk-abs(f_p1e-r_p1eb)))/2
let sk = (sk+abs(r_p1e-f_p1eb)+abs(sk-abs(r_p1e-f_p1eb)))/2
let sk = (sk+abs(f_p2e-r_p2eb)+abs(sk-abs(f_p2e-r_p2eb)))/2
let sk = (sk+abs(r_p2e-f_p2eb)+abs(sk-abs(r_p2e-f_p2eb)))/2
let skew = sk*1e9
echo "skew_ns = $&skew"
* 10-90 % edges of the eight lines in the cycle from 3.1 periods: worst rise and fall
let t0 = 3.1*per
let trmax = 0
let tfmax = 0
foreach sig p1 p1b p2 p2b p1e p1eb p2e p2eb
  meas tran tr_$sig TRIG v($sig) VAL=$&v10 RISE=1 TD=$&t0 TARG v($sig) VAL=$&v90 RISE=1 TD=$&t0 > /dev/null
  meas tran tf_$sig TRIG v($sig) VAL=$&v90 FALL=1 TD=$&t0 TARG v($sig) VAL=$&v10 FALL=1 TD=$&t0 > /dev/null
  let trmax = (trmax+tr_$sig+abs(trmax-tr_$sig))/2
  let tfmax = (tfmax+tf_$sig+abs(tfmax-tf_$sig))/2
end
let trmax = trmax*1e9
let tfmax = tfmax*1e9
echo "trise_max_ns = $&trmax"
echo "tfall_max_ns = $&tfmax"
* mean supply current of clkgen (drivers included) over two clock periods
let t2 = 2*per
let t4 = 4*per
meas tran iavg AVG i(Vdd) FROM=$&t2 TO=$&t4 > /dev/null
let idd = -iavg*1e6
echo "idd_ua = $&idd"
* power-down: from 7 to 9 periods (pd high since 5.5)
let t7 = 7*per
let t9 = 9*per
meas tran ipd AVG i(Vdd) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp1 MAX v(p1) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp2 MAX v(p2) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp1e MAX v(p1e) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp2e MAX v(p2e) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp1b MIN v(p1b) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp2b MIN v(p2b) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp1eb MIN v(p1eb) FROM=$&t7 TO=$&t9 > /dev/null
meas tran pdp2eb MIN v(p2eb) FROM=$&t7 TO=$&t9 > /dev/null
let pdhi = (pdp1+pdp2+abs(pdp1-pdp2))/2
let pdhi = (pdhi+pdp1e+abs(pdhi-pdp1e))/2
let pdhi = (pdhi+pdp2e+abs(pdhi-pdp2e))/2
let pdlo = (pdp1b+pdp2b-abs(pdp1b-pdp2b))/2
let pdlo = (pdlo+pdp1eb-abs(pdlo-pdp1eb))/2
let pdlo = (pdlo+pdp2eb-abs(pdlo-pdp2eb))/2
let idd_pd = -ipd*1e9
echo "pd_phase_max_v = $&pdhi"
echo "pd_compl_min_v = $&pdlo"
echo "idd_pd_na = $&idd_pd"

* ---------- 50 kHz, once ----------
alterparam fclk = 50e3
reset
tran 1n 180u 0 5n
let per50 = 1/50e3
let vh = 0.5*v(vdd)[0]
let ta = 3.6*per50
let tb = 4.1*per50
meas tran g_p1 WHEN v(p1)=$&vh FALL=1 TD=$&ta > /dev/null
meas tran g_p1b WHEN v(p1b)=$&vh RISE=1 TD=$&ta > /dev/null
meas tran s_p2 WHEN v(p2)=$&vh RISE=1 TD=$&ta > /dev/null
meas tran s_p2b WHEN v(p2b)=$&vh FALL=1 TD=$&ta > /dev/null
meas tran g_p2 WHEN v(p2)=$&vh FALL=1 TD=$&tb > /dev/null
meas tran g_p2b WHEN v(p2b)=$&vh RISE=1 TD=$&tb > /dev/null
meas tran s_p1 WHEN v(p1)=$&vh RISE=1 TD=$&tb > /dev/null
meas tran s_p1b WHEN v(p1b)=$&vh FALL=1 TD=$&tb > /dev/null
meas tran g_p1e WHEN v(p1e)=$&vh FALL=1 TD=$&ta > /dev/null
meas tran g_p2e WHEN v(p2e)=$&vh FALL=1 TD=$&tb > /dev/null
let off1 = (g_p1+g_p1b+abs(g_p1-g_p1b))/2
let on2 = (s_p2+s_p2b-abs(s_p2-s_p2b))/2
let off2 = (g_p2+g_p2b+abs(g_p2-g_p2b))/2
let on1 = (s_p1+s_p1b-abs(s_p1-s_p1b))/2
let nov12_50k = (on2-off1)*1e9
let nov21_50k = (on1-off2)*1e9
let lead1_50k = (g_p1-g_p1e)*1e9
let lead2_50k = (g_p2-g_p2e)*1e9
echo "nov12_50k_ns = $&nov12_50k"
echo "nov21_50k_ns = $&nov21_50k"
echo "lead1_50k_ns = $&lead1_50k"
echo "lead2_50k_ns = $&lead2_50k"
let t2 = 2*per50
let t4 = 4*per50
meas tran iavg50 AVG i(Vdd) FROM=$&t2 TO=$&t4 > /dev/null
let idd50 = -iavg50*1e6
echo "idd_50k_ua = $&idd50"
let t7 = 7*per50
let t9 = 9*per50
meas tran ipd50 AVG i(Vdd) FROM=$&t7 TO=$&t9 > /dev/null
let idd_pd50 = -ipd50*1e9
echo "idd_pd_50k_na = $&idd_pd50"
.endc
.end

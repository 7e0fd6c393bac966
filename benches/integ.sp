* integ: the two SC integrators around opamp, each with its real branches and loads
*
* Integrator A (bp): xa, inp = agnd, inn = vg1, CI1 = 64 Cu from vg1 to bp.
*   Branches into vg1 (delay-free, inverting): Cin 2 Cu, Cl2 8 Cu, Cd 26/16 Cu
*   (code 8). Load on bp: Cl1 8 Cu (sampled by B in p1), output mux 1 kOhm into
*   the 1 pF pin (operate mode).
* Integrator B (lp): xb, inp = agnd, inn = vg2, CI2 = 64 Cu from vg2 to lp.
*   Branch into vg2: Cl1 8 Cu (transfers in p2). Load on lp: Cl2 8 Cu in p1
*   (its right plate to A's virtual ground, here agnd), mux 1 kOhm into 1 pF
*   (test mode).
* Every four-switch branch is drawn with its four switches as 1 kOhm (on) or
* 1 TOhm (off) resistors; the clock phase is set by `alter` on them:
*   p1: A transfers (its branches on vg1), B holds (only CI2 on vg2);
*   p2: A holds (only CI1 on vg1), B transfers (Cl1 on vg2).
* Unit Cu = cap_mim_m3_1 W=L=8; each CI is one MIM of equal area:
* (w+0.15)^2 = 64 (8.15)^2 -> w = 65.05; Cd is one MIM of the area of 26
* sixteenth units (a = 1.89): (w+0.15)^2 = 26 (2.04)^2 -> w = 10.25.
* A 1 TOhm resistor across each CI sets the DC operating point only (its pole
* is at 0.02 Hz; over the 1.2 us settling window it leaks < 1 uV).
*
* settle_ns: a charge step through the branch caps steps the output by 0.5 V
*   (A: Cin and Cl2 left plates driven by vsa, 3.28 V in 1 ns through 1 kOhm
*   source + 1 kOhm switch, into CI1 + Cd = 65.6 Cu; B: Cl1 left plate by vsb,
*   4.0 V into 64 Cu). A pre-step of half the size 1 us earlier puts the
*   output at agnd + 0.25 V, so the step runs agnd+0.25 -> agnd-0.25.
*   Settled = |out - final| <= 0.1 % of the step, from the start of the step
*   to the last exit from that band; final = mean of the last 100 ns.
* pm_deg: loop gain by double injection (Middlebrook) at the op-amp output,
*   voltage source vz in series between out and the loaded node, current
*   source iz into the loaded node; every load and branch stays in place:
*   Tv = -v(out)/v(node), Ti = i(vz)/(1 - i(vz)),
*   T = (Tv Ti - 1)/(Tv + Ti + 2); pm = 180 + phase(T) at the first fall
*   through |T| = 1, printed only if |T| > 40 dB with phase within 30 deg
*   of 0 at 100 Hz (negative feedback). On a model loop the same code gave
*   the phase margin of the loop broken at an ideal high-impedance input.
*   Printed: A transfer (p1), A hold (p2), B transfer (p2), B hold (p1).

* ---- supplies, bias, analog ground (bench edge)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vag agnd 0 {vdd/2}
Vpd pd 0 0
* the bias block feeds both op-amps, as in the filter (its current moves with
* the corner: 3.6 uA at ss_cold to 7.7 uA at ff_hot); .nodeset keeps the
* operating point off its zero-current state
xbias vdd vss pd iba ibb bias
.nodeset v(xbias.pb)={vdd-1.2} v(xbias.nb)=0.74

* ---- integrator A ------------------------------------------------------
xa vdd vss agnd vg1 ao iba pd opamp
vza bp ao dc 0 ac 0
iza 0 bp dc 0 ac 0
XCIA vg1 bp sky130_fd_pr__cap_mim_m3_1 W=65.05 L=65.05 MF=1 m=1
Rdca bp vg1 1e12
* step source for A: agnd + pwl, 1 ns edges, 1 kOhm source impedance per branch
vsa sa agnd pwl(0 0 0.2u 0 0.201u -1.64 1.2u -1.64 1.201u 1.64)
* Cin (2 Cu): left plate cinl, right plate cinr
Rsin sa sin 1k
Rcin_ls sin cinl 1k
Rcin_lg cinl agnd 1e12
Rcin_rv cinr vg1 1k
Rcin_rg cinr agnd 1e12
XCin1 cinl cinr sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCin2 cinl cinr sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cl2 (8 Cu): left plate from lp (here the step source), right plate to vg1
Rslp sa slp 1k
Rcl2_ls slp cl2l 1k
Rcl2_lg cl2l agnd 1e12
Rcl2_rv cl2r vg1 1k
Rcl2_rg cl2r agnd 1e12
XCl2a1 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a2 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a3 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a4 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a5 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a6 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a7 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a8 cl2l cl2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cd (26 sixteenth units, code 8): left plate from bp, right plate to vg1
Rcd_ls bp cdl 1k
Rcd_lg cdl agnd 1e12
Rcd_rv cdr vg1 1k
Rcd_rg cdr agnd 1e12
XCd cdl cdr sky130_fd_pr__cap_mim_m3_1 W=10.25 L=10.25 MF=1 m=1
* Cl1 (8 Cu) as A's load: B samples bp in p1 (right plate to agnd)
Rc1_ls bp c1l 1k
Rc1_lg c1l agnd 1e12
Rc1_rg c1r agnd 1k
Rc1_rv c1r agnd 1e12
XCl1a1 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a2 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a3 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a4 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a5 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a6 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a7 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a8 c1l c1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* output mux (on in operate) into the 1 pF pin load of the next stage (off chip)
Rmuxa bp pina 1k
Cpina pina vss 1p

* ---- integrator B ------------------------------------------------------
xb vdd vss agnd vg2 lo ibb pd opamp
vzb lp lo dc 0 ac 0
izb 0 lp dc 0 ac 0
XCIB vg2 lp sky130_fd_pr__cap_mim_m3_1 W=65.05 L=65.05 MF=1 m=1
Rdcb lp vg2 1e12
* step source for B: drives Cl1's left plate in p2 (its agnd switch)
vsb sb agnd pwl(0 0 0.2u 0 0.201u -2.0 1.2u -2.0 1.201u 2.0)
Rsb sb sbs 1k
* Cl1 (8 Cu) as B's input branch: p1 left plate to bp (here agnd through a
* 1 kOhm source), right plate to agnd; p2 left plate to agnd (step), right to vg2
Rsbp agnd sbp 1k
Rb1_ls sbp b1l 1k
Rb1_lg b1l sbs 1e12
Rb1_rg b1r agnd 1k
Rb1_rv b1r vg2 1e12
XCl1b1 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b2 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b3 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b4 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b5 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b6 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b7 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b8 b1l b1r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cl2 (8 Cu) as B's load: p1 left plate on lp, right plate to vg1 (agnd here)
Rb2_ls lp b2l 1k
Rb2_lg b2l agnd 1e12
Rb2_rv b2r agnd 1k
Rb2_rg b2r agnd 1e12
XCl2b1 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b2 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b3 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b4 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b5 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b6 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b7 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b8 b2l b2r sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* output mux (on in test mode) into the 1 pF pin load
Rmuxb lp pinb 1k
Cpinb pinb vss 1p

.option reltol=1e-4
* DC start for the op-amp loops closed only by the 1 TOhm resistors
.nodeset v(vg1)={vdd/2} v(bp)={vdd/2} v(vg2)={vdd/2} v(lp)={vdd/2}
.save v(bp) v(lp) v(ao) v(lo) i(vza) i(vzb)

.control
set num_threads=1
* ---------------- phase p1: A transfers, B holds -----------------------
* (the netlist is drawn in p1)
tran 0.2n 2.4u 0 0.2n
meas tran a_ini avg v(bp) from=1.1u to=1.2u
meas tran a_fin avg v(bp) from=2.3u to=2.4u
let a_err = abs(v(bp) - a_fin) / abs(a_fin - a_ini) * 1000
meas tran a_emax max a_err from=2.3u to=2.4u
meas tran a_tset when a_err=1 cross=last from=1.2u to=2.4u
let a_step = abs(a_fin - a_ini)
let ok_a_set = (a_emax lt 0.5) and (a_step gt 0.45) and (a_step lt 0.55)
if ok_a_set
  let settle_ns = (a_tset - 1.2u) * 1e9
  print settle_ns
  echo "a_step_v = $&a_step"
end

* ---------------- phase p2: A holds, B transfers ------------------------
alter Rcin_ls 1e12
alter Rcin_rv 1e12
alter Rcin_lg 1k
alter Rcin_rg 1k
alter Rcl2_ls 1e12
alter Rcl2_rv 1e12
alter Rcl2_lg 1k
alter Rcl2_rg 1k
alter Rcd_ls 1e12
alter Rcd_rv 1e12
alter Rcd_lg 1k
alter Rcd_rg 1k
alter Rc1_ls 1e12
alter Rc1_rg 1e12
alter Rc1_lg 1k
alter Rc1_rv 1k
alter Rb1_ls 1e12
alter Rb1_rg 1e12
alter Rb1_lg 1k
alter Rb1_rv 1k
alter Rb2_ls 1e12
alter Rb2_rv 1e12
alter Rb2_lg 1k
alter Rb2_rg 1k
tran 0.2n 2.4u 0 0.2n
meas tran b_ini avg v(lp) from=1.1u to=1.2u
meas tran b_fin avg v(lp) from=2.3u to=2.4u
let b_err = abs(v(lp) - b_fin) / abs(b_fin - b_ini) * 1000
meas tran b_emax max b_err from=2.3u to=2.4u
meas tran b_tset when b_err=1 cross=last from=1.2u to=2.4u
let b_step = abs(b_fin - b_ini)
let ok_b_set = (b_emax lt 0.5) and (b_step gt 0.45) and (b_step lt 0.55)
if ok_b_set
  let settle_ns = (b_tset - 1.2u) * 1e9
  print settle_ns
  echo "b_step_v = $&b_step"
end

* ---------------- loop gains ------------------------------------------
* p2 first (A hold, B transfer), then p1 (A transfer, B hold); printed in
* the order A transfer, A hold, B transfer, B hold.
alter @vza[acmag]=1
alter @vzb[acmag]=1
ac dec 40 10 1g
let a_tv = -v(ao)/v(bp)
let b_tv = -v(lo)/v(lp)
let p2_atv = a_tv
let p2_btv = b_tv
set p2v = $curplot
alter @vza[acmag]=0
alter @vzb[acmag]=0
alter @iza[acmag]=1
alter @izb[acmag]=1
ac dec 40 10 1g
let a_ti = i(vza)/(1 - i(vza))
let b_ti = i(vzb)/(1 - i(vzb))
let a_tv = {$p2v}.a_tv
let b_tv = {$p2v}.b_tv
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
* the loop must be negative feedback with a large gain at 100 Hz (phase near 0)
meas ac a_t0 find a_tdb at=100
meas ac b_t0 find b_tdb at=100
meas ac a_ph0 find a_tph at=100
meas ac b_ph0 find b_tph at=100
let ok_a_hold = (a_t0 gt 40) and (abs(a_ph0) lt 30)
let ok_b_tran = (b_t0 gt 40) and (abs(b_ph0) lt 30)
let pm_a_hold = 180 + a_phc
let pm_b_tran = 180 + b_phc
echo "a_hold_fc_hz = $&a_fc"
echo "b_tran_fc_hz = $&b_fc"
set p2t = $curplot

* back to p1
alter Rcin_ls 1k
alter Rcin_rv 1k
alter Rcin_lg 1e12
alter Rcin_rg 1e12
alter Rcl2_ls 1k
alter Rcl2_rv 1k
alter Rcl2_lg 1e12
alter Rcl2_rg 1e12
alter Rcd_ls 1k
alter Rcd_rv 1k
alter Rcd_lg 1e12
alter Rcd_rg 1e12
alter Rc1_ls 1k
alter Rc1_rg 1k
alter Rc1_lg 1e12
alter Rc1_rv 1e12
alter Rb1_ls 1k
alter Rb1_rg 1k
alter Rb1_lg 1e12
alter Rb1_rv 1e12
alter Rb2_ls 1k
alter Rb2_rv 1k
alter Rb2_lg 1e12
alter Rb2_rg 1e12
alter @iza[acmag]=0
alter @izb[acmag]=0
alter @vza[acmag]=1
alter @vzb[acmag]=1
ac dec 40 10 1g
let a_tv = -v(ao)/v(bp)
let b_tv = -v(lo)/v(lp)
set p1v = $curplot
alter @vza[acmag]=0
alter @vzb[acmag]=0
alter @iza[acmag]=1
alter @izb[acmag]=1
ac dec 40 10 1g
let a_ti = i(vza)/(1 - i(vza))
let b_ti = i(vzb)/(1 - i(vzb))
let a_tv = {$p1v}.a_tv
let b_tv = {$p1v}.b_tv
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
let ok_a_tran = (a_t0 gt 40) and (abs(a_ph0) lt 30)
let ok_b_hold = (b_t0 gt 40) and (abs(b_ph0) lt 30)
let pm_a_tran = 180 + a_phc
let pm_b_hold = 180 + b_phc
echo "a_tran_fc_hz = $&a_fc"
echo "b_hold_fc_hz = $&b_fc"

* each figure is printed only if its measures ran and its loop checked out
if ok_a_tran
  let pm_deg = pm_a_tran
  print pm_deg
end
let ok_p2a = {$p2t}.ok_a_hold
if ok_p2a
  unlet pm_deg
  let pm_deg = {$p2t}.pm_a_hold
  print pm_deg
end
let ok_p2b = {$p2t}.ok_b_tran
if ok_p2b
  unlet pm_deg
  let pm_deg = {$p2t}.pm_b_tran
  print pm_deg
end
if ok_b_hold
  unlet pm_deg
  let pm_deg = pm_b_hold
  print pm_deg
end
.endc
.end

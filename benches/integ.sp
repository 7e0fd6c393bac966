* integ: the two SC integrators around opamp, each with its real branches and loads
*
* Integrator A (bp): xa, inp = agnd, inn = vg1, CI1 = 64 Cu from vg1 to bp.
*   Branches into vg1 (delay-free, inverting): Cin 2 Cu, Cl2 8 Cu, Cd 26/16 Cu
*   (code 8). Load on bp: Cl1 8 Cu (sampled by B in p1), output mux into the
*   1 pF pin (operate mode).
* Integrator B (lp): xb, inp = agnd, inn = vg2, CI2 = 64 Cu from vg2 to lp.
*   Branch into vg2: Cl1 8 Cu (transfers in p2). Load on lp: Cl2 8 Cu in p1
*   (its right plate to A's virtual ground, here agnd), output mux into 1 pF
*   (test mode).
* Switches: every four-switch branch has its four switches, and each output
*   mux its one, as the core's and the filter's cell: tgate, NMOS 5 / PMOS 10
*   (lvt, Ron 0.46 kOhm at tt, 1.6 kOhm at ss_cold at mid-supply), named and phased
*   as in sccore (scripts/gen_sccore.tcl): left plate to its source on p1 (ls),
*   to agnd on p2 (lr); right plate on p1e (rs) and p2e (rr). The clock lines
*   p1 .. p2eb are static sources (no edges, so no charge injection in this
*   bench: the whole-filter benches carry that); `alter` sets them between
*   analyses:
*   p1: A transfers (its branches on vg1), B holds (only CI2 on vg2);
*   p2: A holds (only CI1 on vg1), B transfers (Cl1 on vg2).
*   Each mux is on (en = vdd) in both phases, as in its mode.
* Ratio (architecture section 10; .param ratio, 0 = low by default, a row's
*   `at` ratio = 1 sets ratio high): the core's added branches as
*   scripts/gen_sccore.tcl draws them: Cin2 2 Cu, Cl2b 8 Cu + 2/16, Cd2
*   (19 + code)/16 = 27/16 Cu (code 8), and Cl1b 8 Cu + 2/16, each as one MIM of
*   equal area, joined to its branch's two plate nodes by two static series
*   switches 10 / 20 on ratio (gates {ratio*vdd}, {(1-ratio)*vdd}), each two
*   tgates in parallel as the core's layout draws it, and held at agnd by two
*   hold switches 1 / 2 on ratiob, each written out as its two kit devices (no
*   such cell: the core draws them in its row). They share their branch's four
*   clocked switches. So at ratio low the bench carries the switches' load on
*   every branch node (review B2), at ratio high the doubled branches: A's vg1
*   Cin 4, Cl2 16.125, Cd 53/16 Cu; A's load on bp Cl1 and Cl1b (B samples bp
*   in p1); B's vg2 Cl1 and Cl1b; B's load on lp Cl2 and Cl2b (p1).
* Unit Cu = cap_mim_m3_1 W=L=8; each CI is one MIM of equal area:
* (w+0.15)^2 = 64 (8.15)^2 -> w = 65.05; Cd is one MIM of the area of 26
* sixteenth units (a = 1.89): (w+0.15)^2 = 26 (2.04)^2 -> w = 10.25. The 7
* idle trim sixteenths and the trim switches of the core are not drawn here.
* Each MIM's first terminal (top plate) faces the virtual-ground side, as in
* the core. A 1 GOhm resistor across each CI sets the DC operating point only:
* the switches' junction and off-channel leakage into vg (a few pA at ff_hot,
* 85 C) across the 1 TOhm of the resistor-switch bench put bp and lp at the
* rail. Its pole is at 19 Hz; with the output 0.25 V off its DC level it
* moves the output by about 30 uV over the 1.2 us settling window and 3 uV
* over the last 100 ns (the band is 500 uV), and it turns the loop phase at
* 100 Hz by under 2 deg.
*
* settle_ns: a charge step into the virtual ground steps the output by 0.5 V.
*   A 0.5 V step needs more charge than a branch can carry within the rails
*   (Cin + Cl2 driven rail to rail give 0.27 V at 1.8 V), and a plate driven
*   beyond the rails would forward-bias the junctions of its switches. So the
*   charge comes as the short-circuit current of a replica of the driven
*   branches (Norton equivalent): A: 2 Cu and 8 Cu, each behind 3 kOhm
*   (as in the resistor-switch bench: 1 kOhm source, two 1 kOhm switches),
*   driven by vsa, 3.28 V in 1 ns, into
*   an ammeter at agnd; F copies that current into vg1. Into CI1 + Cd = 65.6 Cu
*   it steps bp by 0.5 V; at ratio high CI1 + Cd is 67.3 Cu (Cd2 27/16 Cu in
*   parallel), so vsa's swing scales by 67.3125/65.625 (param sa). B: 8 Cu behind 3 kOhm, 4.0 V from vsb, into vg2,
*   64 Cu. The replica's MIMs follow the corner's capacitance as the branches
*   do, so the step is 0.5 V at every corner. The real branches stay on vg1 and
*   vg2 with their switches and their sources (the input pin, lp and bp as
*   1 kOhm to agnd; Cl1's agnd switch straight on agnd, where the resistor-
*   switch bench had the step source's 1 kOhm: B's ff_hot settling read
*   144.3 ns this way, 127.8 ns with that 1 kOhm), so the loop sees its real
*   feedback network. A pre-step of half the size 1 us earlier
*   puts the output at agnd + 0.25 V, so the step runs agnd+0.25 -> agnd-0.25.
*   Settled = |out - final| <= 0.1 % of the step, from the start of the step
*   to the last exit from that band; final = mean of the last 100 ns.
* a_slew_ns, a_lin_ns (b_ likewise; printed, judged by no row): the settling
*   split in two. Slew: from the step until the op-amp's differential input
*   |vg - agnd| first falls below 60 mV, where the lvt pair steers about 90 %
*   of its tail to one side (2.2 n kT/q, n about 1.4, at -20 C: 59 mV); linear:
*   from there to the last exit from the band. Printed only if that crossing
*   lies between the step and the settling time.
* pm_deg: loop gain by double injection (Middlebrook) at the op-amp output,
*   voltage source vz in series between out and the loaded node, current
*   source iz into the loaded node; every load and branch stays in place:
*   Tv = -v(out)/v(node), Ti = i(vz)/(1 - i(vz)),
*   T = (Tv Ti - 1)/(Tv + Ti + 2); pm = 180 + phase(T) at the first fall
*   through |T| = 1, printed only if |T| > 40 dB with phase within 30 deg
*   of 0 at 100 Hz (negative feedback). On a model loop the same code gave
*   the phase margin of the loop broken at an ideal high-impedance input.
*   Printed: A transfer (p1), A hold (p2), B transfer (p2), B hold (p1).

* ---- the drawn wire loads of the macro (spice/wires.spice): the virtual-ground
* drops and the op-amps' output wires, each one capacitor to vss
.include $ROOT/spice/wires.spice
CW_vg1 vg1 vss {cw_vg1}
CW_bp  bp  vss {cw_bp}
CW_vg2 vg2 vss {cw_vg2}
CW_lp  lp  vss {cw_lp}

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

* ---- the ratio pin, static: low by default
.param ratio=0
Vrt  rt  0 {ratio*vdd}
Vrtb rtb 0 {(1-ratio)*vdd}

* ---- clock lines, static: drawn in p1 (p1, p1e high; p2, p2e low)
Vp1   p1   0 {vdd}
Vp1b  p1b  0 0
Vp1e  p1e  0 {vdd}
Vp1eb p1eb 0 0
Vp2   p2   0 0
Vp2b  p2b  0 {vdd}
Vp2e  p2e  0 0
Vp2eb p2eb 0 {vdd}

* ---- integrator A ------------------------------------------------------
xa vdd vss agnd vg1 ao iba pd rt opamp
vza bp ao dc 0 ac 0
iza 0 bp dc 0 ac 0
XCIA vg1 bp sky130_fd_pr__cap_mim_m3_1 W=65.05 L=65.05 MF=1 m=1
Rdca bp vg1 1e9
* Cin (2 Cu): left plate cinl from the input pin (1 kOhm source), right plate cinr
Rsin agnd sin 1k
xcin_ls sin  cinl p1  p1b  vdd vss tgate
xcin_lr agnd cinl p2  p2b  vdd vss tgate
xcin_rs cinr vg1  p1e p1eb vdd vss tgate
xcin_rr cinr agnd p2e p2eb vdd vss tgate
XCin1 cinr cinl sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCin2 cinr cinl sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cin2 (2 Cu, ratio high): (w+0.15)^2 = 2 (8.15)^2
xcin2_sla cinl cin2l rt rtb vdd vss tgate
xcin2_slb cinl cin2l rt rtb vdd vss tgate
xcin2_sra cinr cin2r rt rtb vdd vss tgate
xcin2_srb cinr cin2r rt rtb vdd vss tgate
xcin2_hln agnd rtb cin2l vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcin2_hlp cin2l rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcin2_hrn agnd rtb cin2r vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcin2_hrp cin2r rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRcin2 cin2r cin2l sky130_fd_pr__cap_mim_m3_1 W=11.38 L=11.38 MF=1 m=1
* Cl2 (8 Cu): left plate from lp (here a 1 kOhm source at agnd), right plate to vg1
Rslp agnd slp 1k
xcl2_ls slp  cl2l p1  p1b  vdd vss tgate
xcl2_lr agnd cl2l p2  p2b  vdd vss tgate
xcl2_rs cl2r vg1  p1e p1eb vdd vss tgate
xcl2_rr cl2r agnd p2e p2eb vdd vss tgate
XCl2a1 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a2 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a3 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a4 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a5 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a6 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a7 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2a8 cl2r cl2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cl2b (8 Cu + 2/16, ratio high): (w+0.15)^2 = 8 (8.15)^2 + 2 (2.04)^2
xcl2x_sla cl2l cl2xl rt rtb vdd vss tgate
xcl2x_slb cl2l cl2xl rt rtb vdd vss tgate
xcl2x_sra cl2r cl2xr rt rtb vdd vss tgate
xcl2x_srb cl2r cl2xr rt rtb vdd vss tgate
xcl2x_hln agnd rtb cl2xl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcl2x_hlp cl2xl rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcl2x_hrn agnd rtb cl2xr vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcl2x_hrp cl2xr rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRcl2 cl2xr cl2xl sky130_fd_pr__cap_mim_m3_1 W=23.08 L=23.08 MF=1 m=1
* Cd (26 sixteenth units, code 8): left plate from bp, right plate to vg1
xcd_ls bp   cdl p1  p1b  vdd vss tgate
xcd_lr agnd cdl p2  p2b  vdd vss tgate
xcd_rs cdr  vg1 p1e p1eb vdd vss tgate
xcd_rr cdr agnd p2e p2eb vdd vss tgate
XCd cdr cdl sky130_fd_pr__cap_mim_m3_1 W=10.25 L=10.25 MF=1 m=1
* Cd2 (27 sixteenth units at code 8, ratio high): (w+0.15)^2 = 27 (2.04)^2
xcd2_sla cdl cd2l rt rtb vdd vss tgate
xcd2_slb cdl cd2l rt rtb vdd vss tgate
xcd2_sra cdr cd2r rt rtb vdd vss tgate
xcd2_srb cdr cd2r rt rtb vdd vss tgate
xcd2_hln agnd rtb cd2l vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcd2_hlp cd2l rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcd2_hrn agnd rtb cd2r vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcd2_hrp cd2r rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRcd2 cd2r cd2l sky130_fd_pr__cap_mim_m3_1 W=10.45 L=10.45 MF=1 m=1
* Cl1 (8 Cu) as A's load: B samples bp in p1 (right plate to agnd); in p2 its
* right plate goes to vg2 (here agnd)
xc1_ls bp   c1l p1  p1b  vdd vss tgate
xc1_lr agnd c1l p2  p2b  vdd vss tgate
xc1_rs c1r agnd p1e p1eb vdd vss tgate
xc1_rr c1r agnd p2e p2eb vdd vss tgate
XCl1a1 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a2 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a3 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a4 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a5 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a6 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a7 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1a8 c1r c1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cl1b (8 Cu + 2/16, ratio high) with Cl1 as A's load
xc1x_sla c1l c1xl rt rtb vdd vss tgate
xc1x_slb c1l c1xl rt rtb vdd vss tgate
xc1x_sra c1r c1xr rt rtb vdd vss tgate
xc1x_srb c1r c1xr rt rtb vdd vss tgate
xc1x_hln agnd rtb c1xl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xc1x_hlp c1xl rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xc1x_hrn agnd rtb c1xr vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xc1x_hrp c1xr rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRcl1a c1xr c1xl sky130_fd_pr__cap_mim_m3_1 W=23.08 L=23.08 MF=1 m=1
* output mux (on in operate) into the 1 pF pin load of the next stage (off chip)
xmuxa bp pina vdd vss vdd vss tgate
Cpina pina vss 1p
* step for A: agnd + pwl, 1 ns edges, into the replica of Cin and Cl2
.param sa = {1.64*(1 + ratio*(27/16)/(64 + 26/16))}
vsa sa agnd pwl(0 0 0.2u 0 0.201u {-sa} 1.2u {-sa} 1.201u {sa})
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
* the replica's current (into its ammeter) flows into vg1
Fqa agnd vg1 Vqa 1

* ---- integrator B ------------------------------------------------------
xb vdd vss agnd vg2 lo ibb pd rt opamp
vzb lp lo dc 0 ac 0
izb 0 lp dc 0 ac 0
XCIB vg2 lp sky130_fd_pr__cap_mim_m3_1 W=65.05 L=65.05 MF=1 m=1
Rdcb lp vg2 1e9
* Cl1 (8 Cu) as B's input branch: p1 left plate to bp (here agnd through a
* 1 kOhm source), right plate to agnd; p2 left plate to agnd, right to vg2
Rsbp agnd sbp 1k
xb1_ls sbp  b1l p1  p1b  vdd vss tgate
xb1_lr agnd b1l p2  p2b  vdd vss tgate
xb1_rs b1r agnd p1e p1eb vdd vss tgate
xb1_rr b1r  vg2 p2e p2eb vdd vss tgate
XCl1b1 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b2 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b3 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b4 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b5 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b6 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b7 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl1b8 b1r b1l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cl1b (8 Cu + 2/16, ratio high) with Cl1 as B's input branch
xb1x_sla b1l b1xl rt rtb vdd vss tgate
xb1x_slb b1l b1xl rt rtb vdd vss tgate
xb1x_sra b1r b1xr rt rtb vdd vss tgate
xb1x_srb b1r b1xr rt rtb vdd vss tgate
xb1x_hln agnd rtb b1xl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xb1x_hlp b1xl rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb1x_hrn agnd rtb b1xr vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xb1x_hrp b1xr rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRcl1b b1xr b1xl sky130_fd_pr__cap_mim_m3_1 W=23.08 L=23.08 MF=1 m=1
* Cl2 (8 Cu) as B's load: p1 left plate on lp, right plate to vg1 (agnd here)
xb2_ls lp   b2l p1  p1b  vdd vss tgate
xb2_lr agnd b2l p2  p2b  vdd vss tgate
xb2_rs b2r agnd p1e p1eb vdd vss tgate
xb2_rr b2r agnd p2e p2eb vdd vss tgate
XCl2b1 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b2 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b3 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b4 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b5 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b6 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b7 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCl2b8 b2r b2l sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* Cl2b (8 Cu + 2/16, ratio high) with Cl2 as B's load
xb2x_sla b2l b2xl rt rtb vdd vss tgate
xb2x_slb b2l b2xl rt rtb vdd vss tgate
xb2x_sra b2r b2xr rt rtb vdd vss tgate
xb2x_srb b2r b2xr rt rtb vdd vss tgate
xb2x_hln agnd rtb b2xl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xb2x_hlp b2xl rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xb2x_hrn agnd rtb b2xr vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xb2x_hrp b2xr rt agnd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRcl2b b2xr b2xl sky130_fd_pr__cap_mim_m3_1 W=23.08 L=23.08 MF=1 m=1
* output mux (on in test mode) into the 1 pF pin load
xmuxb lp pinb vdd vss vdd vss tgate
Cpinb pinb vss 1p
* step for B: agnd + pwl, 1 ns edges, into the replica of Cl1
vsb sb agnd pwl(0 0 0.2u 0 0.201u -2.0 1.2u -2.0 1.201u 2.0)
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
* ---------------- phase p1: A transfers, B holds -----------------------
* (the netlist is drawn in p1); only A's step: B holds
alter @fqb[gain] = 0
tran 0.2n 2.4u 0 0.2n
* the supply's value, for the clock lines' levels in the other phase
let vdd_v = v(vdd)[0]
set vddv = "$&vdd_v"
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
* the settling's split (printed, no row): slew until |vg1 - agnd| first falls
* below 60 mV, linear from there to the last exit from the band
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

* ---------------- phase p2: A holds, B transfers ------------------------
alter vp1 dc = 0
alter vp1b dc = $vddv
alter vp1e dc = 0
alter vp1eb dc = $vddv
alter vp2 dc = $vddv
alter vp2b dc = 0
alter vp2e dc = $vddv
alter vp2eb dc = 0
* only B's step: A holds
alter @fqa[gain] = 0
alter @fqb[gain] = 1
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
* the settling's split (printed, no row): slew until |vg2 - agnd| first falls
* below 60 mV, linear from there to the last exit from the band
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
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vp1e dc = $vddv
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $vddv
alter vp2e dc = 0
alter vp2eb dc = $vddv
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

opamp_pm: the op-amp's loop in integrator A's transfer feedback, on the extracted core
* Why this form: the phase margin that the filter needs is that of the loop
* as the op-amp sees it in the filter, and the drawn core's capacitances
* (plate wiring about 6.8 fF on every 8 um unit, the damping branch, the
* strays of its switches) are not the integ bench's equal-area stand-ins. So
* the feedback and load here are sccore itself, the netlist that signoff
* gives (the extracted array), held static in p1 (p1 and p1e high, p2 and
* p2e low: A transfers), trim code 8, as architecture section 7's ratios
* bench holds it. In p1, vg1 (A's inverting input) carries CI1 to bp and the
* right plates of Cin, Cl2 and Cd, whose left plates sit on in, lp and bp;
* bp also carries Cl1's left plate (B samples bp in p1, Cl1's right plate on
* agnd). in is the input pin's 1 kOhm source at agnd. lp is op-amp B's output
* in hold (B with CI2 alone on vg2), so Cl2's left plate sees B's output
* impedance. bp drives the output mux (a tgate on, operate) into the next
* stage's 1 pF pin. Both op-amps take their bias from the bias block, as in
* the filter, so their currents move with the corner.
* A 1 GOhm resistor across each integrating capacitor sets the DC operating
* point only (as in the integ bench: its pole at about 18 Hz).
*
* pm_deg: loop gain by double injection (Middlebrook) at A's output, voltage
* source vz in series between the op-amp's out and bp, current source iz
* into bp; every load and branch stays in place:
*   Tv = -v(ao)/v(bp), Ti = i(vz)/(1 - i(vz)), T = (Tv Ti - 1)/(Tv + Ti + 2),
*   pm = 180 + phase(T) at the first fall through |T| = 1,
* printed only if |T| > 40 dB with its phase within 30 deg of 0 at 100 Hz
* (negative feedback). The same code as benches/integ.sp.
* the macro's drawn wire loads (spice/wires.spice) on vg1, bp, vg2 and lp
.include $ROOT/spice/wires.spice
CW_vg1 vg1 vss {cw_vg1}
CW_bp  bp  vss {cw_bp}
CW_vg2 vg2 vss {cw_vg2}
CW_lp  lp  vss {cw_lp}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vag agnd 0 {vdd/2}
Vpd pd 0 0
xbias vdd vss pd iba ibb bias
.nodeset v(xbias.pb)={vdd-1.2} v(xbias.nb)=0.74
* clocks static in p1; trim code 8
Vp1   p1   0 {vdd}
Vp1b  p1b  0 0
Vp1e  p1e  0 {vdd}
Vp1eb p1eb 0 0
Vp2   p2   0 0
Vp2b  p2b  0 {vdd}
Vp2e  p2e  0 0
Vp2eb p2eb 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
* the ratio pin: low by default; a row's `at` ratio = 1 sets ratio high
.param ratio=0
Vrt rt 0 {ratio*vdd}
xc vdd vss agnd in bp lp vg1 vg2 p1 p1b p2 p2b p1e p1eb p2e p2eb t0 t1 t2 t3 rt sccore
Rin agnd in 1k
* integrator A: the loop under test
xa vdd vss agnd vg1 ao iba pd rt opamp
vz bp ao dc 0 ac 0
iz 0 bp dc 0 ac 0
Rdca bp vg1 1e9
* output mux (on in operate) into the 1 pF pin: the two devices of
* xschem/tgate.sch (NMOS 5, PMOS 10), written out here (the mux is a level
* above the leaves, and this deck's configuration, signoff/opamp.toml, lists
* no tgate)
xmuxn bp vdd pin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xmuxp pin vss bp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
Cpin pin vss 1p
* integrator B in hold: drives lp
xb vdd vss agnd vg2 lp ibb pd rt opamp
Rdcb lp vg2 1e9
.option reltol=1e-4
.nodeset v(vg1)={vdd/2} v(bp)={vdd/2} v(vg2)={vdd/2} v(lp)={vdd/2}
.save v(bp) v(ao) i(vz)
.control
set num_threads=1
alter @vz[acmag]=1
ac dec 40 10 1g
let tv = -v(ao)/v(bp)
set pv = $curplot
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 40 10 1g
let ti = i(vz)/(1 - i(vz))
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
meas ac t0 find tdb at=100
meas ac ph0 find tph at=100
let ok = (t0 gt 40) and (abs(ph0) lt 30)
echo "fc_hz = $&fc"
echo "t0_db = $&t0"
if ok
  let pm_deg = 180 + phc
  print pm_deg
end
.endc
.end

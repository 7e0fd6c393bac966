v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=pd}
T {opamp: two-stage Miller op-amp. ib sinks 5 uA (diode M0); tail 45 uA, output stage 85 uA; pd high: every gate to its off rail (pdb from the M8/M9 inverter).
Noise: M5/M7 gates (ibf) take ib through the Rf-Cf low pass, so the ib diode's and the bias block's noise stop near 200 kHz instead of
being mirrored x9/x17 into tail and sink up to the ib node pole (2-5 MHz); Cc 65, a smaller Rz and a shorter M6 cut the 1-40 MHz plateau at vg.} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0 W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {M0: ib diode, W=4 L=4: unit of the mirrors; L=4
for ro of M7 and matching; Vov ~0.18 V at 5 uA} 45 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5 W=48 L=4 nf=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 320 430 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l7 lab=ibf}
C {lab_pin.sym} 320 400 0 1 {name=l8 lab=vss}
T {M5: tail, W=36 L=4 nf=9: 9 units of M0 = 45 uA (45
rather than 30: gm1 for en <= 15 nV/rtHz at 85 C);
Vds ~0.25 V at 1.62 V, cold; gate on ibf (filtered)} 345 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 W=100 L=4 nf=25 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=out}
C {lab_pin.sym} 620 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l11 lab=ibf}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=vss}
T {M7: output sink, W=68 L=4 nf=17: 17 units of M0 =
85 uA (tail + output = 130 uA, budget 135 with ib;
85 uA still sinks the load plus the tail current
through Cc on a falling step); Vov 0.18 V < 0.3 V
swing end; L=4 for second-stage gain; gate on
ibf (filtered): its own noise is the largest part
left at vg (L=6 cut it but slowed settling to 412 ns
at ss_cold)} 645 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 W=120 L=2 nf=24 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=n1a}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {M1: input pair (inn, diode side), lvt W=120 L=2
nf=24: weak inversion, gm1 ~470 uS at 22.5 uA (en
~12 nV/rtHz at 27 C, 14 at 85 C); lvt for headroom
at agnd = 0.81 V; L=2 for ro} 45 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2 W=120 L=2 nf=24 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 320 130 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vss}
T {M2: input pair (inp), same as M1} 345 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M3 W=80 L=2 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l22 lab=n1a}
C {lab_pin.sym} -20 -150 0 0 {name=l23 lab=n1a}
C {lab_pin.sym} 20 -150 0 1 {name=l24 lab=vdd}
T {M3: mirror diode, lvt W=60 L=2 nf=12: W/L ~ (W/L
of M6) x 22.5/85, so n1 sits at M6's Vsg (no
systematic offset); lvt: regular pfet Vsg 1.3 V
leaves no headroom at 1.62 V} 45 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M4 W=80 L=2 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l26 lab=n1}
C {lab_pin.sym} 280 -150 0 0 {name=l27 lab=n1a}
C {lab_pin.sym} 320 -150 0 1 {name=l28 lab=vdd}
T {M4: mirror load, same as M3; L=2 for first-stage
gain (gds ~1.6 uS)} 345 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=M6 W=240 L=1.5 nf=48 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=l30 lab=out}
C {lab_pin.sym} 580 -150 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 620 -150 0 1 {name=l32 lab=vdd}
T {M6: output stage, lvt W=165 L=1.5 nf=33: same W/L
as 220/2 (Vov ~0.17 V at 85 uA, n1 at M3's Vsg), 56%
of its gate area: n1 follows out through Rz-Cc to
higher frequency, so M7's and Rz's noise at out stay
near 1/gm6 (L=1 cost 4 dB of A0; L=1.5 costs ~2 dB)} 645 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=XCc W=75 L=75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l33 lab=out}
C {lab_pin.sym} 900 -70 0 1 {name=l34 lab=nz}
T {Cc: MIM 65x65, ~8.5 pF: gm1/(2 pi Cc) ~ 9 MHz;
loop crossover 7-8 MHz at tt: the input stage's
noise at vg scales as kT/Cc; settling <= 245 ns at
ss_cold (70x70 reached 249 ns at tt)} 945 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=XRz W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 1 {name=l35 lab=nz}
C {lab_pin.sym} 900 130 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 880 100 0 0 {name=l37 lab=vss}
T {Rz: res_high_po W=1.41 L=7, ~1.9 kOhm (1.6 k body
+ heads): nulling zero, > 1/gm6; smaller than 3.1 k:
the zero pushed the crossover up (L=20: 22 MHz) and
its own noise sits at n1; PM >= 69 deg at ff_hot} 945 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M8 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l39 lab=pdb}
C {lab_pin.sym} 1180 -150 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1220 -150 0 1 {name=l41 lab=vdd}
T {M8, M9: pd inverter, minimum size: drives only
three switch gates} 1245 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M9 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l42 lab=pdb}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 1220 100 0 1 {name=l45 lab=vss}
T {M9: pd inverter pull-down} 1245 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M10 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l46 lab=ib}
C {lab_pin.sym} 1520 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 1520 100 0 1 {name=l49 lab=vss}
T {M10: pd pulls the NMOS mirror gates (ib) to vss} 1545 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M11 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 -120 0 1 {name=l51 lab=n1a}
C {lab_pin.sym} 1480 -150 0 0 {name=l52 lab=pdb}
C {lab_pin.sym} 1520 -150 0 1 {name=l53 lab=vdd}
T {M11: pd pulls the PMOS mirror gates (n1a) to vdd} 1545 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M12 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1820 -120 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 1780 -150 0 0 {name=l56 lab=pdb}
C {lab_pin.sym} 1820 -150 0 1 {name=l57 lab=vdd}
T {M12: pd pulls the output-stage gate (n1) to vdd} 1845 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=XRf W=0.69 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l58 lab=ib}
C {lab_pin.sym} 0 730 0 1 {name=l59 lab=ibf}
C {lab_pin.sym} -20 700 0 0 {name=l60 lab=vss}
T {Rf: res_high_po W=0.69 L=200, ~94 kOhm: with Cf
and the M5+M7 gates (~8 pF) a ~200 kHz low pass on
the mirror gates; its own noise is filtered by the
same pole (3 uV at vg)} 45 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=XCf W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l61 lab=ibf}
C {lab_pin.sym} 300 730 0 1 {name=l62 lab=vss}
T {Cf: MIM 50x50, ~5 pF: filter cap on ibf; tau
0.75 us: start-up and pd release stay << 20 us} 345 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M13 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l63 lab=ibf}
C {lab_pin.sym} 1820 130 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 1820 100 0 1 {name=l66 lab=vss}
T {M13: pd pulls the filtered mirror gates (ibf) to
vss (Rf alone would leave them at ib through 94 k)} 1845 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=XCo W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l67 lab=out}
C {lab_pin.sym} 900 430 0 1 {name=l68 lab=vss}

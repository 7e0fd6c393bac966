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
T {opamp: two-stage Miller op-amp. ib sinks 5 uA (diode M0); tail 60 uA, output stage 125 uA (190 uA with ib at tt); pd high: every gate to its off rail (pdb from the M8/M9 inverter).
Noise: M5/M7 gates (ibf) take ib through the Rf-Cf low pass. Above the loop crossover out sees 1/gm6 (Cc makes M6 a diode) up to gm6/CL, so the
output stage's own noise at out is about kT/CL (gamma6 + gamma7 gm7/gm6 + gm6 Rz): Co (6 pF) sets CL, Cc 11 pF sets the input stage's kT/Cc at vg.} -400 -400 0 0 0.3 0.3 {}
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
T {M5: tail, W=48 L=4 nf=12: 12 units of M0 = 60 uA
(60 rather than 45: gm1 and slew for the larger Cc,
settling <= 320 ns at ss_cold); Vds ~0.35 V at tt;
gate on ibf (filtered)} 345 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 W=100 L=4 nf=25 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=out}
C {lab_pin.sym} 620 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l11 lab=ibf}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=vss}
T {M7: output sink, W=100 L=4 nf=25: 25 units of M0 =
125 uA: sinks the load, Co and the tail current
through Cc on a falling step; Vdsat 0.19 V < 0.3 V
swing end (gain >= 62 dB at 0.3 V and vdd-0.3 V);
L=4 for second-stage gain; gate on ibf (filtered):
still the largest noise part at out (gm7 ~ gm6)} 645 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 W=120 L=2 nf=24 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=n1a}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {M1: input pair (inn, diode side), lvt W=120 L=2
nf=24: near weak inversion, gm1 ~610 uS at 30 uA
(en ~11 nV/rtHz at 27 C); lvt for headroom at
agnd = 0.81 V; L=2 for ro} 45 135 0 0 0.15 0.15 {}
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
T {M3: mirror diode, lvt W=80 L=2 nf=16: W/L ~ (W/L
of M6) x 30/125, so n1 sits at M6's Vsg (no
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
T {M6: output stage, lvt W=240 L=1.5 nf=48: W/L scaled
with the current (125 uA, Vdsat ~0.17 V, gm6 ~1.2 mS:
the second pole above 2 x crossover with Co on out);
L=1.5 not 1: A0 (>= 74 dB at ff_hot, 74.2)} 645 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=XCc W=75 L=75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l33 lab=out}
C {lab_pin.sym} 900 -70 0 1 {name=l34 lab=nz}
T {Cc: MIM 75x75, ~11.3 pF: gm1/(2 pi Cc) ~ 8.6 MHz;
loop crossover 6.4-7.4 MHz at tt: the input stage's
noise at vg scales as kT/Cc (65x65 with the 60 uA
tail: crossover 9-11 MHz, vg noise 71/80 uV)} 945 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=XRz W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 1 {name=l35 lab=nz}
C {lab_pin.sym} 900 130 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 880 100 0 0 {name=l37 lab=vss}
T {Rz: res_high_po W=1.41 L=4, ~1.2 kOhm (0.9 k body
+ heads): nulling zero, just above 1/gm6 = 0.82 k;
L=7 left PM 85-90 deg and a slow doublet (368 ns at
ss_cold) and its noise sits at out as kT/CL gm6 Rz;
L=4: PM >= 63 deg at ff_hot, 320 ns at ss_cold} 945 135 0 0 0.15 0.15 {}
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
and the M5+M7 gates (~10 pF) a ~170 kHz low pass on
the mirror gates; its own noise is filtered by the
same pole (3 uV at vg)} 45 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=XCf W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l61 lab=ibf}
C {lab_pin.sym} 300 730 0 1 {name=l62 lab=vss}
T {Cf: MIM 50x50, ~5 pF: filter cap on ibf; tau
~1 us: start-up and pd release stay << 20 us} 345 735 0 0 0.15 0.15 {}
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
T {Co: MIM 55x55, ~6 pF, output shunt: the output
stage's wideband noise at out goes as kT/CL (1 pF
pin alone: 152 uV in hold); with Co 76 uV in hold at
tt. Costs settling (slew of Co) and second pole:
paid by the 125 uA output stage} 945 435 0 0 0.15 0.15 {}

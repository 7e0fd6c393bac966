v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1100 -600 -180 -600 {lab=vdd}
N -180 -600 220 -600 {lab=vdd}
N 220 -600 620 -600 {lab=vdd}
N 620 -600 980 -600 {lab=vdd}
N 980 -600 1620 -600 {lab=vdd}
N 1620 -600 2420 -600 {lab=vdd}
N -1100 600 -880 600 {lab=vss}
N -880 600 -580 600 {lab=vss}
N -580 600 -250 600 {lab=vss}
N -250 600 20 600 {lab=vss}
N 20 600 420 600 {lab=vss}
N 420 600 1320 600 {lab=vss}
N 1320 600 1620 600 {lab=vss}
N 1620 600 1900 600 {lab=vss}
N 1900 600 2420 600 {lab=vss}
N 220 -600 220 -430 {lab=vdd}
N 80 -400 220 -400 {lab=vdd}
N 620 -600 620 -430 {lab=vdd}
N 620 -400 760 -400 {lab=vdd}
N 1620 -600 1620 -530 {lab=vdd}
N 1620 -470 1620 -430 {lab=xs}
N 1620 -500 1700 -500 {lab=vdd}
N 1540 -500 1580 -500 {lab=pd}
N 1620 -400 1760 -400 {lab=vdd}
N 2420 -600 2420 -430 {lab=vdd}
N 2420 -400 2560 -400 {lab=vdd}
N -180 -600 -180 -430 {lab=vdd}
N -180 -400 -40 -400 {lab=vdd}
N 980 -600 980 -430 {lab=vdd}
N 980 -400 1120 -400 {lab=vdd}
N -580 430 -580 600 {lab=vss}
N -580 400 -440 400 {lab=vss}
N 420 430 420 600 {lab=vss}
N 420 400 560 400 {lab=vss}
N 1620 430 1620 600 {lab=vss}
N 1620 400 1760 400 {lab=vss}
N 2420 430 2420 600 {lab=vss}
N 2420 400 2560 400 {lab=vss}
N -880 430 -880 600 {lab=vss}
N -880 400 -740 400 {lab=vss}
N 20 430 20 600 {lab=vss}
N 20 400 160 400 {lab=vss}
N -250 430 -250 600 {lab=vss}
N 1900 280 1900 600 {lab=vss}
N 220 0 360 0 {lab=vss}
N 480 0 620 0 {lab=vss}
N -400 270 -400 320 {lab=vss}
N 800 -210 800 -170 {lab=vss}
N 220 -370 220 -300 {lab=n1a}
N 220 -300 220 -250 {lab=n1a}
N 220 -250 220 -30 {lab=n1a}
N 260 -400 300 -400 {lab=n1a}
N 300 -400 580 -400 {lab=n1a}
N 300 -400 300 -300 {lab=n1a}
N 220 -300 300 -300 {lab=n1a}
N 620 -370 620 -280 {lab=n1}
N 620 -280 620 -150 {lab=n1}
N 620 -150 620 -30 {lab=n1}
N -1100 0 180 0 {lab=inn}
N 660 0 760 0 {lab=inp}
N 220 30 220 150 {lab=tail}
N 220 150 420 150 {lab=tail}
N 420 150 520 150 {lab=tail}
N 520 150 620 150 {lab=tail}
N 620 30 620 150 {lab=tail}
N 420 150 420 370 {lab=tail}
N 620 -280 760 -280 {lab=n1}
N 760 -280 980 -280 {lab=n1}
N 980 -280 1540 -280 {lab=n1}
N 1540 -400 1540 -280 {lab=n1}
N 1540 -400 1580 -400 {lab=n1}
N 980 -370 980 -280 {lab=n1}
N 620 -150 770 -150 {lab=n1}
N 830 -150 1000 -150 {lab=nz}
N 1000 -150 1220 -150 {lab=nz}
N 1280 -150 1620 -150 {lab=out}
N 1620 -370 1620 -150 {lab=out}
N 1620 -150 1620 100 {lab=out}
N 1620 100 1620 370 {lab=out}
N 1620 100 1900 100 {lab=out}
N 1900 100 2050 100 {lab=out}
N 1900 100 1900 220 {lab=out}
N -1100 250 -880 250 {lab=ib}
N -880 250 -580 250 {lab=ib}
N -580 250 -430 250 {lab=ib}
N -880 250 -880 370 {lab=ib}
N -580 320 -580 370 {lab=ib}
N -580 250 -580 320 {lab=ib}
N -640 400 -620 400 {lab=ib}
N -640 320 -640 400 {lab=ib}
N -640 320 -580 320 {lab=ib}
N -1100 400 -920 400 {lab=pd}
N -370 250 -250 250 {lab=ibf}
N -250 250 20 250 {lab=ibf}
N 20 250 100 250 {lab=ibf}
N 100 250 340 250 {lab=ibf}
N 340 250 1440 250 {lab=ibf}
N 1500 250 1540 250 {lab=g7}
N 1540 250 1540 400 {lab=g7}
N 1540 400 1580 400 {lab=g7}
N 1540 220 1540 250 {lab=g7}
N 1470 270 1470 320 {lab=vss}
N -250 250 -250 370 {lab=ibf}
N 20 250 20 370 {lab=ibf}
N 340 250 340 400 {lab=ibf}
N 340 400 380 400 {lab=ibf}
N -60 400 -20 400 {lab=pd}
N -180 -370 -180 -250 {lab=n1a}
N -180 -250 120 -250 {lab=n1a}
N 120 -250 220 -250 {lab=n1a}
N -260 -400 -220 -400 {lab=pdb}
N 900 -400 940 -400 {lab=pdb}
N 2340 -400 2380 -400 {lab=pd}
N 2340 -400 2340 0 {lab=pd}
N 2340 0 2340 400 {lab=pd}
N 2340 400 2380 400 {lab=pd}
N 2300 0 2340 0 {lab=pd}
N 2420 -370 2420 0 {lab=pdb}
N 2420 0 2420 370 {lab=pdb}
N 2420 0 2460 0 {lab=pdb}
N 1320 100 1620 100 {lab=out}
N 1320 100 1320 370 {lab=out}
N 1260 400 1280 400 {lab=ibf}
N 1320 400 1360 400 {lab=vss}
N 1320 430 1320 490 {lab=sk}
N 1320 550 1320 600 {lab=vss}
N 1180 520 1280 520 {lab=ratio}
N 1320 520 1360 520 {lab=vss}
C {iopin.sym} -1100 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1100 600 0 1 {name=p2 lab=vss}
C {ipin.sym} 760 0 0 1 {name=p3 lab=inp}
C {ipin.sym} -1100 0 0 0 {name=p4 lab=inn}
C {opin.sym} 2050 100 0 0 {name=p5 lab=out}
C {iopin.sym} -1100 250 0 1 {name=p6 lab=ib}
C {ipin.sym} -1100 400 0 0 {name=p7 lab=pd}
C {ipin.sym} 1180 520 0 0 {name=p8 lab=ratio}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M15 W=16 L=4 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=M16 W=8 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1470 250 3 0 {name=XRb W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 190 0 0 {name=XCb W=24.25 L=24.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1540 160 3 0 {name=l34 lab=n1}
C {lab_pin.sym} 1470 320 0 1 {name=l35 lab=vss}
C {lab_wire.sym} 1540 330 0 1 {name=l36 lab=g7}
C {lab_pin.sym} 1260 400 0 0 {name=l30 lab=ibf}
C {lab_pin.sym} 1360 400 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1360 520 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 1320 460 0 1 {name=l33 lab=sk}
T {opamp: two-stage Miller op-amp. ib sinks 5 uA (diode M0); tail 60 uA, output stage 125 uA (190 uA with ib at tt); pd high: every gate to its off rail (pdb from the M8/M9 inverter; the M14 header opens the output stage's supply).
Port ratio (added, last; static CMOS from the filter's ratio pin): ratio high adds the M15 sink leg (20 uA at tt) to the output stage through the M16 switch, for the
falling slew and its end at ratio high's doubled branches and lower feedback factor (architecture section 10, review B3/F3); ratio low: the leg is off, the op-amp as before.
Class-AB sink: M7's gate (g7) sits at ibf through Rb and follows n1 through Cb, so a step that turns M6 off also drives M7 harder (a falling step's first kick on out is taken at once, as M6 takes a rising one).
Noise: M5/M7 gates (ibf, and g7 through Rb) take ib through the Rf-Cf low pass. Above the loop crossover out sees 1/gm6 (Cc makes M6 a diode) up to gm6/CL, so the
output stage's own noise at out is about kT/CL (gamma6 + gamma7 gm7/gm6 + gm6 Rz): Co (6 pF) sets CL, Cc 11 pF sets the input stage's kT/Cc at vg.} -1100 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=M0 W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M5 W=48 L=4 nf=12 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M7 W=100 L=4 nf=25 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=120 L=2 nf=24 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 1 {name=M2 W=120 L=2 nf=24 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 1 {name=M3 W=80 L=2 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M4 W=80 L=2 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M6 W=264 L=1.5 nf=55 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M14 W=800 L=0.5 nf=80 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -500 0 0 {name=l27 lab=pd}
C {lab_pin.sym} 1700 -500 0 1 {name=l28 lab=vdd}
C {lab_wire.sym} 1620 -450 0 1 {name=l29 lab=xs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -150 1 0 {name=XCc1 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -110 1 0 {name=XCc2 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -70 1 0 {name=XCc3 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -30 1 0 {name=XCc4 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 10 1 0 {name=XCc5 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 50 1 0 {name=XCc6 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 90 1 0 {name=XCc7 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 130 1 0 {name=XCc8 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 170 1 0 {name=XCc9 W=24.9 L=24.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1220 -150 1220 -110 {lab=nz}
N 1280 -150 1280 -110 {lab=out}
N 1220 -110 1220 -70 {lab=nz}
N 1280 -110 1280 -70 {lab=out}
N 1220 -70 1220 -30 {lab=nz}
N 1280 -70 1280 -30 {lab=out}
N 1220 -30 1220 10 {lab=nz}
N 1280 -30 1280 10 {lab=out}
N 1220 10 1220 50 {lab=nz}
N 1280 10 1280 50 {lab=out}
N 1220 50 1220 90 {lab=nz}
N 1280 50 1280 90 {lab=out}
N 1220 90 1220 130 {lab=nz}
N 1280 90 1280 130 {lab=out}
N 1220 130 1220 170 {lab=nz}
N 1280 130 1280 170 {lab=out}
C {sky130_fd_pr/res_high_po.sym} 800 -150 1 0 {name=XRz W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M8 W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M9 W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 400 0 0 {name=M10 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M11 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -400 0 0 {name=M12 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -400 250 3 0 {name=XRf W=0.69 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -310 400 0 0 {name=XCf1 W=24.925 L=24.925 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 400 0 0 {name=XCf2 W=24.925 L=24.925 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -190 400 0 0 {name=XCf3 W=24.925 L=24.925 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -130 400 0 0 {name=XCf4 W=24.925 L=24.925 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -310 370 -250 370 {lab=ibf}
N -310 430 -250 430 {lab=vss}
N -250 370 -190 370 {lab=ibf}
N -250 430 -190 430 {lab=vss}
N -190 370 -130 370 {lab=ibf}
N -190 430 -130 430 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 250 0 0 {name=XCo1 W=27.425 L=27.425 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 250 0 0 {name=XCo2 W=27.425 L=27.425 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 250 0 0 {name=XCo3 W=27.425 L=27.425 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 250 0 0 {name=XCo4 W=27.425 L=27.425 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1900 220 1960 220 {lab=out}
N 1900 280 1960 280 {lab=vss}
N 1960 220 2020 220 {lab=out}
N 1960 280 2020 280 {lab=vss}
N 2020 220 2080 220 {lab=out}
N 2020 280 2080 280 {lab=vss}
C {lab_pin.sym} 80 -400 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 760 -400 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 1760 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 2560 -400 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -40 -400 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -440 400 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1760 400 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 2560 400 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -740 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 160 400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -400 320 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 -210 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -60 400 0 0 {name=l17 lab=pd}
C {lab_pin.sym} -260 -400 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 900 -400 0 0 {name=l19 lab=pdb}
C {lab_pin.sym} 2300 0 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 2460 0 0 1 {name=l21 lab=pdb}
C {lab_wire.sym} 120 -250 0 0 {name=l22 lab=n1a}
C {lab_wire.sym} 760 -280 0 0 {name=l23 lab=n1}
C {lab_wire.sym} 520 150 0 0 {name=l24 lab=tail}
C {lab_wire.sym} 100 250 0 0 {name=l25 lab=ibf}
C {lab_wire.sym} 1000 -150 0 0 {name=l26 lab=nz}
T {M0: ib diode, W=4 L=4: unit of the mirrors; L=4
for ro of M7 and matching; Vov ~0.18 V at 5 uA} -560 470 0 0 0.2 0.2 {}
T {M10: pd pulls the NMOS mirror gates (ib) to vss} -860 470 0 0 0.2 0.2 {}
T {Rf: res_high_po W=0.69 L=200, ~94 kOhm: with Cf
and the M5+M7 gates (~10 pF) a ~170 kHz low pass on
the mirror gates; its own noise is filtered by the
same pole (3 uV at vg)} -350 140 0 0 0.2 0.2 {}
T {Cf: MIM 50x50, ~5 pF: filter cap on ibf; tau
~1 us: start-up and pd release stay << 20 us;
as equal units of W=L=24.925 (same total C as one 50x50 at the
typical dw 0.15 um: 4 (u + 0.15)^2 = (50.15)^2), each its own
instance: Magic's MIM generator stops at 30 um a side and the kit's
KLayout deck (capm.6) refuses a plate over 40 um both ways; the
layout paints one capm a unit, and LVS merges parallel units} -330 470 0 0 0.2 0.2 {}
T {M13: pd pulls the filtered mirror gates (ibf) to
vss (Rf alone would leave them at ib through 94 k)} 40 470 0 0 0.2 0.2 {}
T {M5: tail, W=48 L=4 nf=12: 12 units of M0 = 60 uA
(60 rather than 45: gm1 and slew for the larger Cc,
settling <= 320 ns at ss_cold); Vds ~0.35 V at tt;
gate on ibf (filtered)} 440 470 0 0 0.2 0.2 {}
T {M7: output sink, W=100 L=4 nf=25: 25 units of M0 =
125 uA: sinks the load, Co and the tail current
through Cc on a falling step; Vdsat 0.19 V < 0.3 V
swing end (gain >= 62 dB at 0.3 V and vdd-0.3 V);
L=4 for second-stage gain; gate on g7 (ibf through Rb,
n1 through Cb): its quiescent current as before, and
when n1 rises (M6 turning off) it sinks more: still the
largest noise part at out (gm7 ~ gm6)} 1640 440 0 0 0.2 0.2 {}
T {Cb: MIM 24.25x24.25, ~1.2 pF, n1 to g7: with M7's gate
(~2.2 pF) about 1/3 of n1's swing reaches g7. Without it
M6 off left M7's fixed current to take a falling step's
first kick (bp rose 0.25 V, 355 ns at ss_cold on the
extracted array); with it 288 ns (one unit: two units 284 ns
but the overdamped tail; Rz L 3 then keeps the zero)} 1900 640 0 0 0.2 0.2 {}
T {Rb: res_high_po W=0.35 L=300, ~0.3 MOhm (15 drawn pieces
of L 20): g7's DC level is ibf's (no DC current), its
time constant with Cb and M7's gate ~1 us by their sizes,
2.1 us read off g7's recovery in a ringing run, long beside
the settling: the charge it moves during a step decays
after it as a doublet, 0.3-0.5 mV with 94 kOhm (a tail
at the 0.1 % band), <= 0.02 mV at 0.3 MOhm} 2300 640 0 0 0.2 0.2 {}
T {Co: MIM 55x55, ~6 pF, output shunt: the output
stage's wideband noise at out goes as kT/CL (1 pF
pin alone: 152 uV in hold); with Co 76 uV in hold at
tt. Costs settling (slew of Co) and second pole:
paid by the 125 uA output stage;
as equal units of W=L=27.425 (same total C as one 55x55 at the
typical dw 0.15 um: 4 (u + 0.15)^2 = (55.15)^2), each its own
instance: Magic's MIM generator stops at 30 um a side and the kit's
KLayout deck (capm.6) refuses a plate over 40 um both ways; the
layout paints one capm a unit, and LVS merges parallel units} 1920 310 0 0 0.2 0.2 {}
T {M1: input pair (inn, diode side), lvt W=120 L=2
nf=24: near weak inversion, gm1 ~610 uS at 30 uA
(en ~11 nV/rtHz at 27 C); lvt for headroom at
agnd = 0.81 V; L=2 for ro} -120 -90 0 0 0.2 0.2 {}
T {M2: input pair (inp), same as M1} 680 40 0 0 0.2 0.2 {}
T {M11: pd pulls the PMOS mirror gates (n1a) to vdd} -160 -560 0 0 0.2 0.2 {}
T {M3: mirror diode, lvt W=80 L=2 nf=16: W/L ~ (W/L
of M6) x 30/125, so n1 sits at M6's Vsg (no
systematic offset); lvt: regular pfet Vsg 1.3 V
leaves no headroom at 1.62 V} 240 -560 0 0 0.2 0.2 {}
T {M4: mirror load, same as M3; L=2 for first-stage
gain (gds ~1.6 uS)} 640 -560 0 0 0.2 0.2 {}
T {M12: pd pulls the output-stage gate (n1) to vdd} 1000 -560 0 0 0.2 0.2 {}
T {M6: output stage, lvt W=264 L=1.5 nf=55: W/L scaled
with the current (125 uA, Vdsat ~0.17 V, gm6 ~1.2 mS:
the second pole above 2 x crossover with Co on out);
L=1.5 not 1: A0 (>= 74 dB at ff_hot, 74.2); source
on xs, under the M14 header; W 264 not 240: gives
back the gm that M14's Ron takes (B's hold margin at
ff_hot 63.3 deg, 62.5 with 240 under M14)} 1660 -360 0 0 0.2 0.2 {}
T {M14: power-down header of the output stage, regular
pfet W=800 L=0.5 nf=80, gate on pd: in pd, M6 (lvt,
240 um) leaked 93 nA at ff_hot, 85 C into out and on
through the core's off switches to agnd; in series
with M14 the pair leaks 0.2 nA. L=0.5: at L=0.15 the
pair leaked 52 nA; an lvt header 80 nA. W=800: its
Ron degenerates M6 (B's hold margin at ff_hot with M6
240 wide: 62.5 deg, against 63.25 without M14; 61.8
with W=400, 63.1 with W=4000); gate about 3.5 pF on pd} 1760 -560 0 0 0.2 0.2 {}
T {Rz: res_high_po W=1.41 L=3, ~1.0 kOhm (0.7 k body
+ heads): nulling zero, above 1/gm of the output stage
(gm6 with M7's share through Cb); L=7 left PM 85-90 deg
and a slow doublet (368 ns at ss_cold) and its noise sits
at out as kT/CL gm6 Rz; before Cb L=4 gave PM >= 63 deg;
with Cb L=4 the loop is overdamped (PM 82-88 deg at
ss_cold, 310 ns), L=3: PM >= 65.7 deg at ff_hot} 860 -265 0 0 0.2 0.2 {}
T {Cc: MIM 75x75, ~11.3 pF: gm1/(2 pi Cc) ~ 8.6 MHz;
loop crossover 6.4-7.4 MHz at tt: the input stage's
noise at vg scales as kT/Cc (65x65 with the 60 uA
tail: crossover 9-11 MHz, vg noise 71/80 uV);
as equal units of W=L=24.9 (same total C as one 75x75 at the
typical dw 0.15 um: 9 (u + 0.15)^2 = (75.15)^2), each its own
instance: Magic's MIM generator stops at 30 um a side and the kit's
KLayout deck (capm.6) refuses a plate over 40 um both ways; the
layout paints one capm a unit, and LVS merges parallel units} 1320 -130 0 0 0.2 0.2 {}
T {M8, M9: pd inverter, drives only three switch
gates; L=0.5 (was 0.15: M8 leaked 52 nA at ff_hot,
85 C, with pd high)} 2440 -560 0 0 0.2 0.2 {}
T {M9: pd inverter pull-down} 2440 470 0 0 0.2 0.2 {}
T {M15: ratio-high sink leg, W=16 L=4 nf=4: 4 units of M0
= 20 uA at tt (14.6 uA at ss_cold), beside M7 at ratio high
only: with M6 at 145 uA the falling slew ends with n1 near
its rest, so the overshoot after the slew (40 mV at ss_cold
without it) and its linear tail shrink: integ A at ss_cold,
ratio high 377 -> 322 ns (3 units 337, 2 units 350);
supply at ratio high +40 uA for the two op-amps; gate on
ibf (filtered), off in pd with M5/M7; L=4 as M7} 700 640 0 0 0.2 0.2 {}
T {M16: ratio switch in M15's source, W=8 L=0.5 nf=2: Vgs =
vdd (source on vss), Ron ~0.15-0.3 kOhm: about 4 mV, M15's
current within ~5%; L=0.5 for its via pitch and less leakage
off; on the source side so that out sees only M15's drain
(a few fF) at ratio low, and an NMOS alone switches fully} 1400 640 0 0 0.2 0.2 {}

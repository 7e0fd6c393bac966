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
T {opamp: two-stage Miller op-amp. ib sinks 5 uA (diode M0); tail 30 uA, output stage 100 uA; pd high: every gate to its off rail.} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0 W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {M0: ib diode, W=2 L=2: unit of the mirrors, L=2 for ro and matching, Vov ~0.15 V at 5 uA} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5 W=12 L=2 nf=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 320 430 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 400 0 1 {name=l8 lab=vss}
T {M5: tail, W=12 L=2 nf=6: 6 units of M0 = 30 uA} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 W=40 L=2 nf=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=out}
C {lab_pin.sym} 620 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=vss}
T {M7: output sink, W=40 L=2 nf=20: 20 units of M0 = 100 uA; Vds >= 0.3 V at the low swing end} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 W=60 L=1 nf=12 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=n1a}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {M1: input pair (inn, diode side), lvt W=60 L=1: near weak inversion, gm1 >= 200 uS at 15 uA for en <= 15 nV/rtHz} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2 W=60 L=1 nf=12 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 320 130 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vss}
T {M2: input pair (inp), same as M1} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M3 W=12 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l22 lab=n1a}
C {lab_pin.sym} -20 -150 0 0 {name=l23 lab=n1a}
C {lab_pin.sym} 20 -150 0 1 {name=l24 lab=vdd}
T {M3: mirror diode, W=12 L=1: W/L = (W/L of M6) x 15/100 so n1 sits at M6's Vsg (no systematic offset)} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M4 W=12 L=1 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l26 lab=n1}
C {lab_pin.sym} 280 -150 0 0 {name=l27 lab=n1a}
C {lab_pin.sym} 320 -150 0 1 {name=l28 lab=vdd}
T {M4: mirror load, same as M3; L=1 for first-stage gain} 360 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=M6 W=80 L=1 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=l30 lab=out}
C {lab_pin.sym} 580 -150 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 620 -150 0 1 {name=l32 lab=vdd}
T {M6: output stage, W=80 L=1: Vov ~0.2 V at 100 uA for swing to vdd-0.3; gm6 ~1.5 mS puts p2 > 5 beta GBW} 660 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=XCc W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l33 lab=out}
C {lab_pin.sym} 900 -70 0 1 {name=l34 lab=nz}
T {Cc: MIM 38x38, ~3 pF: GBW = gm1/(2 pi Cc) ~ 10-13 MHz} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=XRz W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 1 {name=l35 lab=nz}
C {lab_pin.sym} 900 130 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 880 100 0 0 {name=l37 lab=vss}
T {Rz: res_high_po W=1.41 L=8: nulling zero ~ 1/gm6 (1 + C2/Cc), moves the RHP zero into the LHP near p2} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M8 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l39 lab=pdb}
C {lab_pin.sym} 1180 -150 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1220 -150 0 1 {name=l41 lab=vdd}
T {M8, M9: pd inverter, minimum size: drives only three switch gates} 1260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M9 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l42 lab=pdb}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 1220 100 0 1 {name=l45 lab=vss}
T {M9: pd inverter pull-down} 1260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M10 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l46 lab=ib}
C {lab_pin.sym} 1520 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 1520 100 0 1 {name=l49 lab=vss}
T {M10: pd pulls the NMOS mirror gates (ib) to vss} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M11 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 -120 0 1 {name=l51 lab=n1a}
C {lab_pin.sym} 1480 -150 0 0 {name=l52 lab=pdb}
C {lab_pin.sym} 1520 -150 0 1 {name=l53 lab=vdd}
T {M11: pd pulls the PMOS mirror gates (n1a) to vdd} 1560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M12 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1820 -120 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 1780 -150 0 0 {name=l56 lab=pdb}
C {lab_pin.sym} 1820 -150 0 1 {name=l57 lab=vdd}
T {M12: pd pulls the output-stage gate (n1) to vdd} 1860 -190 0 0 0.2 0.2 {}

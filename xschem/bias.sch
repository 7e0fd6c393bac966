v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier (constant-gm) reference on res_high_po, start-up, power-down} -400 -760 0 0 0.3 0.3 {}
T {ports: vdd vss pd ib1 ib2. pd high: pb to vdd, nb to vss, start-up off: no static current} -400 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -520 0 0 {name=p4 lab=ib1}
C {opin.sym} -400 -500 0 0 {name=p5 lab=ib2}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MP1: mirror into MN1, W=20 L=4: Vov about 0.15 V at 5 uA; long L holds ib within 3% over 1.62-1.98 V} 60 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {MP2: diode, W=20 L=4: same as MP1 (1:1)} 360 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=ib1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {MP3: ib1 output, W=20 L=4: 1:1 copy, 5 uA} 660 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP4 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=ib2}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {MP4: ib2 output, W=20 L=4: 1:1 copy, 5 uA} 960 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {MN1: unit diode, W=4 L=4: moderate inversion at 5 uA; L=4 (not 2) cut the supply drift of ib from 4.4% to 2.8%} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2a W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=rs}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vss}
T {MN2a: one of 4 units (K=4), W=4 L=4 as MN1} 360 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MN2b W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 430 200 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 470 230 0 1 {name=l27 lab=rs}
C {lab_pin.sym} 470 200 0 1 {name=l28 lab=vss}
T {MN2b: one of 4 units (K=4), W=4 L=4 as MN1} 510 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2c W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=rs}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
T {MN2c: one of 4 units (K=4), W=4 L=4 as MN1} 660 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MN2d W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 730 200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 770 230 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 770 200 0 1 {name=l36 lab=vss}
T {MN2d: one of 4 units (K=4), W=4 L=4 as MN1} 810 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R1 W=1 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l37 lab=rs}
C {lab_pin.sym} 300 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=vss}
T {R1: res_high_po W=1 L=52 (16.9 kOhm + heads): gm(MN1) = 1/R at K=4; 5.1 uA at tt (I ~ 1/R^2)} 360 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPI W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l42 lab=pdb}
C {lab_pin.sym} 20 600 0 1 {name=l43 lab=vdd}
T {MPI: pd inverter, W=1 L=0.5: drives two gates; L above minimum cuts leakage in pd at 85 C} 60 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MNI W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l44 lab=pdb}
C {lab_pin.sym} -20 760 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 20 790 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l47 lab=vss}
T {MNI: pd inverter, W=0.5 L=0.5: as MPI} 60 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPPD W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l49 lab=pdb}
C {lab_pin.sym} 320 630 0 1 {name=l50 lab=pb}
C {lab_pin.sym} 320 600 0 1 {name=l51 lab=vdd}
T {MPPD: pd pulls pb to vdd (PMOS off), W=1 L=0.5} 360 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNPD W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l52 lab=nb}
C {lab_pin.sym} 580 600 0 0 {name=l53 lab=pd}
C {lab_pin.sym} 620 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l55 lab=vss}
T {MNPD: pd pulls nb to vss (NMOS off), W=1 L=0.5: off in operation, L above minimum for low leakage} 660 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPS1a W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 1520 -170 0 1 {name=l58 lab=sp1}
C {lab_pin.sym} 1520 -200 0 1 {name=l59 lab=vdd}
T {MPS1a: weak pull-up of su, one of 4 in series W=0.42 L=5 (L=20 in all): 0.6 uA while running, off in pd; stacked, as the kit bin past L=8 fails its parameter check at ss} 1560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -70 0 0 {name=MPS1b W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l60 lab=sp1}
C {lab_pin.sym} 1480 -70 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 1520 -40 0 1 {name=l62 lab=sp2}
C {lab_pin.sym} 1520 -70 0 1 {name=l63 lab=vdd}
T {MPS1b: weak pull-up of su, one of 4 in series W=0.42 L=5 (L=20 in all): 0.6 uA while running, off in pd; stacked, as the kit bin past L=8 fails its parameter check at ss} 1560 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 60 0 0 {name=MPS1c W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l64 lab=sp2}
C {lab_pin.sym} 1480 60 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 1520 90 0 1 {name=l66 lab=sp3}
C {lab_pin.sym} 1520 60 0 1 {name=l67 lab=vdd}
T {MPS1c: weak pull-up of su, one of 4 in series W=0.42 L=5 (L=20 in all): 0.6 uA while running, off in pd; stacked, as the kit bin past L=8 fails its parameter check at ss} 1560 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 190 0 0 {name=MPS1d W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 160 0 1 {name=l68 lab=sp3}
C {lab_pin.sym} 1480 190 0 0 {name=l69 lab=pd}
C {lab_pin.sym} 1520 220 0 1 {name=l70 lab=su}
C {lab_pin.sym} 1520 190 0 1 {name=l71 lab=vdd}
T {MPS1d: weak pull-up of su, one of 4 in series W=0.42 L=5 (L=20 in all): 0.6 uA while running, off in pd; stacked, as the kit bin past L=8 fails its parameter check at ss} 1560 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNS2 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l72 lab=su}
C {lab_pin.sym} 880 800 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 920 830 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l75 lab=vss}
T {MNS2: pulls su low once nb is up, W=1 L=1: outpulls the MPS1 stack many times over at nb 0.75 V} 960 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNS3 W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l76 lab=pb}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=su}
C {lab_pin.sym} 1220 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l79 lab=vss}
T {MNS3: kick, pulls pb down while su is high (zero-current state), W=0.42 L=1: tens of uA, enough to start in under 1 us} 1260 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNS4 W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l80 lab=su}
C {lab_pin.sym} 1180 800 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 1220 830 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l83 lab=vss}
T {MNS4: holds su low in pd, W=0.5 L=0.5} 1260 750 0 0 0.15 0.15 {}
C {capa.sym} -1200 -700 0 0 {name=CW_ib1 m=1 value=30f}
C {lab_pin.sym} -1200 -730 0 0 {name=lw1a lab=ib1}
C {lab_pin.sym} -1200 -670 0 0 {name=lw1b lab=vss}
T {CW_ib1: estimated wire load, ib1 to op-amp A across the core} -1180 -760 0 0 0.12 0.12 {}
C {capa.sym} -1400 -700 0 0 {name=CW_ib2 m=1 value=30f}
C {lab_pin.sym} -1400 -730 0 0 {name=lw2a lab=ib2}
C {lab_pin.sym} -1400 -670 0 0 {name=lw2b lab=vss}
T {CW_ib2: estimated wire load, ib2 to op-amp B across the core} -1380 -760 0 0 0.12 0.12 {}

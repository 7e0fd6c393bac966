v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1800 -700 -1580 -700 {lab=vdd}
N -1580 -700 -820 -700 {lab=vdd}
N -820 -700 -680 -700 {lab=vdd}
N -680 -700 220 -700 {lab=vdd}
N 220 -700 620 -700 {lab=vdd}
N 620 -700 1020 -700 {lab=vdd}
N 1020 -700 1420 -700 {lab=vdd}
N 1420 -700 1780 -700 {lab=vdd}
N -1800 650 -1580 650 {lab=vss}
N -1580 650 -1200 650 {lab=vss}
N -1200 650 -980 650 {lab=vss}
N -980 650 -800 650 {lab=vss}
N -800 650 -660 650 {lab=vss}
N -660 650 -280 650 {lab=vss}
N -280 650 220 650 {lab=vss}
N 220 650 1070 650 {lab=vss}
N 220 -700 220 -530 {lab=vdd}
N 620 -700 620 -530 {lab=vdd}
N 1020 -700 1020 -530 {lab=vdd}
N 1420 -700 1420 -530 {lab=vdd}
N -1580 -700 -1580 -530 {lab=vdd}
N 1780 -700 1780 -530 {lab=vdd}
N -820 -700 -820 -530 {lab=vdd}
N 220 30 220 650 {lab=vss}
N -1580 330 -1580 650 {lab=vss}
N -280 330 -280 650 {lab=vss}
N -660 330 -660 650 {lab=vss}
N -1200 330 -1200 650 {lab=vss}
N -980 330 -980 650 {lab=vss}
N 1070 330 1070 650 {lab=vss}
N 80 -500 220 -500 {lab=vdd}
N 620 -500 760 -500 {lab=vdd}
N 1020 -500 1160 -500 {lab=vdd}
N 1420 -500 1560 -500 {lab=vdd}
N 1780 -500 1920 -500 {lab=vdd}
N -1580 -500 -1440 -500 {lab=vdd}
N 80 0 220 0 {lab=vss}
N -1580 300 -1440 300 {lab=vss}
N -280 300 -140 300 {lab=vss}
N -1340 300 -1200 300 {lab=vss}
N 620 0 760 0 {lab=vss}
N 920 0 1060 0 {lab=vss}
N 1220 0 1360 0 {lab=vss}
N 1520 0 1660 0 {lab=vss}
N 1010 300 1050 300 {lab=vss}
N 260 -500 400 -500 {lab=pb}
N 400 -500 540 -500 {lab=pb}
N 540 -500 580 -500 {lab=pb}
N 540 -500 540 -300 {lab=pb}
N 540 -300 620 -300 {lab=pb}
N 620 -470 620 -300 {lab=pb}
N 620 -300 620 -100 {lab=pb}
N 620 -100 620 -30 {lab=pb}
N 220 -470 220 -100 {lab=nb}
N 220 -100 220 -60 {lab=nb}
N 220 -60 220 -30 {lab=nb}
N 260 0 300 0 {lab=nb}
N 300 0 540 0 {lab=nb}
N 540 0 580 0 {lab=nb}
N 300 -100 300 0 {lab=nb}
N 220 -100 300 -100 {lab=nb}
N 540 0 540 90 {lab=nb}
N 540 90 840 90 {lab=nb}
N 840 90 1140 90 {lab=nb}
N 1140 90 1440 90 {lab=nb}
N 840 0 840 90 {lab=nb}
N 840 0 880 0 {lab=nb}
N 1140 0 1140 90 {lab=nb}
N 1140 0 1180 0 {lab=nb}
N 1440 0 1440 90 {lab=nb}
N 1440 0 1480 0 {lab=nb}
N 620 -100 920 -100 {lab=pb}
N 920 -100 1220 -100 {lab=pb}
N 1220 -100 1520 -100 {lab=pb}
N 920 -100 920 -30 {lab=pb}
N 1220 -100 1220 -30 {lab=pb}
N 1520 -100 1520 -30 {lab=pb}
N 620 150 920 150 {lab=#net1}
N 920 150 1070 150 {lab=#net1}
N 1070 150 1220 150 {lab=#net1}
N 1220 150 1520 150 {lab=#net1}
N 620 30 620 150 {lab=#net1}
N 920 30 920 150 {lab=#net1}
N 1220 30 1220 150 {lab=#net1}
N 1520 30 1520 150 {lab=#net1}
N 1070 150 1070 270 {lab=#net1}
N 620 -300 940 -300 {lab=pb}
N 940 -300 1340 -300 {lab=pb}
N 1340 -300 1780 -300 {lab=pb}
N 940 -500 940 -300 {lab=pb}
N 940 -500 980 -500 {lab=pb}
N 1340 -500 1340 -300 {lab=pb}
N 1340 -500 1380 -500 {lab=pb}
N 1020 -470 1020 -420 {lab=ib1}
N 1020 -420 1100 -420 {lab=ib1}
N 1100 -420 1200 -420 {lab=ib1}
N 1420 -470 1420 -420 {lab=ib2}
N 1420 -420 1500 -420 {lab=ib2}
N 1500 -420 1600 -420 {lab=ib2}
N 1780 -470 1780 -300 {lab=pb}
N 1700 -500 1740 -500 {lab=pdb}
N -280 -60 120 -60 {lab=nb}
N 120 -60 220 -60 {lab=nb}
N -560 -60 -280 -60 {lab=nb}
N -560 -60 -560 300 {lab=nb}
N -620 300 -560 300 {lab=nb}
N -280 -60 -280 270 {lab=nb}
N -360 300 -320 300 {lab=pd}
N -1800 -100 -1660 -100 {lab=pd}
N -1660 -500 -1620 -500 {lab=pd}
N -1660 -500 -1660 -100 {lab=pd}
N -1660 -100 -1660 300 {lab=pd}
N -1660 300 -1620 300 {lab=pd}
N -1580 -470 -1580 -100 {lab=pdb}
N -1580 -100 -1580 270 {lab=pdb}
N -1580 -100 -1520 -100 {lab=pdb}
N -820 -470 -820 -400 {lab=#net2}
N -820 -340 -820 -270 {lab=#net3}
N -820 -210 -820 -140 {lab=#net4}
N -900 -500 -860 -500 {lab=pd}
N -900 -370 -860 -370 {lab=pd}
N -900 -240 -860 -240 {lab=pd}
N -900 -110 -860 -110 {lab=pd}
N -900 -500 -900 -370 {lab=pd}
N -900 -370 -900 -300 {lab=pd}
N -900 -300 -900 -240 {lab=pd}
N -900 -240 -900 -110 {lab=pd}
N -940 -300 -900 -300 {lab=pd}
N -820 -500 -680 -500 {lab=vdd}
N -820 -370 -680 -370 {lab=vdd}
N -820 -240 -680 -240 {lab=vdd}
N -820 -110 -680 -110 {lab=vdd}
N -680 -700 -680 -500 {lab=vdd}
N -680 -500 -680 -370 {lab=vdd}
N -680 -370 -680 -240 {lab=vdd}
N -680 -240 -680 -110 {lab=vdd}
N -820 -80 -820 150 {lab=su}
N -1120 150 -980 150 {lab=su}
N -980 150 -820 150 {lab=su}
N -820 150 -760 150 {lab=su}
N -760 150 -660 150 {lab=su}
N -980 150 -980 270 {lab=su}
N -660 150 -660 270 {lab=su}
N -1120 150 -1120 300 {lab=su}
N -1160 300 -1120 300 {lab=su}
N -980 300 -800 300 {lab=vss}
N -800 300 -660 300 {lab=vss}
N -800 300 -800 650 {lab=vss}
N -1060 300 -1020 300 {lab=pd}
N -1200 200 -1200 270 {lab=pb}
T {bias: beta-multiplier (constant-gm) reference on res_high_po, start-up, power-down} -1800 -840 0 0 0.3 0.3 {}
T {ports: vdd vss pd ib1 ib2. pd high: pb to vdd, nb to vss, start-up off: no static current} -1800 -790 0 0 0.2 0.2 {}
C {iopin.sym} -1800 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1800 650 0 1 {name=p2 lab=vss}
C {ipin.sym} -1800 -100 0 0 {name=p3 lab=pd}
C {opin.sym} 1200 -420 0 0 {name=p4 lab=ib1}
C {opin.sym} 1600 -420 0 0 {name=p5 lab=ib2}
C {sky130_fd_pr/pfet_01v8.sym} 240 -500 0 1 {name=MP1 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP2 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MP3 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MP4 W=20 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=MN1 W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2a W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2b W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2c W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2d W=4 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1070 300 0 0 {name=R1 W=1 L=52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -500 0 0 {name=MPI W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1600 300 0 0 {name=MNI W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -500 0 0 {name=MPPD W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MNPD W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -840 -500 0 0 {name=MPS1a W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -840 -370 0 0 {name=MPS1b W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -840 -240 0 0 {name=MPS1c W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -840 -110 0 0 {name=MPS1d W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 300 0 1 {name=MNS2 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1180 300 0 1 {name=MNS3 W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 300 0 0 {name=MNS4 W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -500 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 760 -500 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 1160 -500 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1560 -500 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1920 -500 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1440 -500 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -1440 300 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -140 300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -1340 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1010 300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1700 -500 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} -360 300 0 0 {name=l19 lab=pd}
C {lab_pin.sym} -1520 -100 0 1 {name=l20 lab=pdb}
C {lab_pin.sym} -940 -300 0 0 {name=l21 lab=pd}
C {lab_pin.sym} -1060 300 0 0 {name=l22 lab=pd}
C {lab_pin.sym} -1200 200 0 1 {name=l23 lab=pb}
C {lab_wire.sym} 400 -500 0 0 {name=l24 lab=pb}
C {lab_wire.sym} 120 -60 0 0 {name=l25 lab=nb}
C {lab_wire.sym} -760 150 0 0 {name=l26 lab=su}
T {MP1: mirror into MN1, W=20 L=4: Vov about
0.15 V at 5 uA; long L holds ib within 3%
over 1.62-1.98 V} 240 -680 0 0 0.2 0.2 {}
T {MP2: diode, W=20 L=4: same as MP1 (1:1)} 640 -680 0 0 0.2 0.2 {}
T {MP3: ib1 output, W=20 L=4: 1:1 copy, 5 uA} 1040 -680 0 0 0.2 0.2 {}
T {MP4: ib2 output, W=20 L=4: 1:1 copy, 5 uA} 1440 -680 0 0 0.2 0.2 {}
T {MPPD: pd pulls pb to vdd
(PMOS off), W=1 L=0.5} 1800 -680 0 0 0.2 0.2 {}
T {MN1: unit diode, W=4 L=4: moderate inversion
at 5 uA; L=4 (not 2) cut the supply drift of
ib from 4.4% to 2.8%} 240 60 0 0 0.2 0.2 {}
T {MN2a: one of 4 units (K=4), W=4 L=4 as MN1} 640 -90 0 0 0.2 0.2 {}
T {MN2b: one of 4 units (K=4), W=4 L=4 as MN1} 940 -90 0 0 0.2 0.2 {}
T {MN2c: one of 4 units (K=4), W=4 L=4 as MN1} 1240 -90 0 0 0.2 0.2 {}
T {MN2d: one of 4 units (K=4), W=4 L=4 as MN1} 1540 -90 0 0 0.2 0.2 {}
T {R1: res_high_po W=1 L=52 (16.9 kOhm + heads):
gm(MN1) = 1/R at K=4; 5.1 uA at tt (I ~ 1/R^2)} 1200 220 0 0 0.2 0.2 {}
T {MPI: pd inverter, W=1 L=0.5: drives two
gates; L above minimum cuts leakage in
pd at 85 C} -1560 -640 0 0 0.2 0.2 {}
T {MNI: pd inverter, W=0.5 L=0.5: as MPI} -1560 380 0 0 0.2 0.2 {}
T {MNPD: pd pulls nb to vss (NMOS off), W=1
L=0.5: off in operation, L above minimum for
low leakage} -260 380 0 0 0.2 0.2 {}
T {MPS1a: weak pull-up of su, one of 4 in series W=0.42 L=5
(L=20 in all): 0.6 uA while running, off in pd; stacked,
as the kit bin past L=8 fails its parameter check at ss} -660 -550 0 0 0.18 0.18 {}
T {MPS1b: weak pull-up of su, one of 4 in series W=0.42 L=5
(L=20 in all): 0.6 uA while running, off in pd; stacked,
as the kit bin past L=8 fails its parameter check at ss} -660 -420 0 0 0.18 0.18 {}
T {MPS1c: weak pull-up of su, one of 4 in series W=0.42 L=5
(L=20 in all): 0.6 uA while running, off in pd; stacked,
as the kit bin past L=8 fails its parameter check at ss} -660 -290 0 0 0.18 0.18 {}
T {MPS1d: weak pull-up of su, one of 4 in series W=0.42 L=5
(L=20 in all): 0.6 uA while running, off in pd; stacked,
as the kit bin past L=8 fails its parameter check at ss} -660 -160 0 0 0.18 0.18 {}
T {MNS2: pulls su low once nb is up, W=1
L=1: outpulls the MPS1 stack many times
over at nb 0.75 V} -620 380 0 0 0.2 0.2 {}
T {MNS3: kick, pulls pb down
while su is high (zero-current
state), W=0.42 L=1: tens of
uA, enough to start in under 1
us} -1180 380 0 0 0.2 0.2 {}
T {MNS4: holds su low in pd,
W=0.5 L=0.5} -960 380 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1400 -1000 -1300 -1000 {lab=vdd}
N -1300 -1000 -900 -1000 {lab=vdd}
N -900 -1000 -760 -1000 {lab=vdd}
N -760 -1000 -300 -1000 {lab=vdd}
N -300 -1000 200 -1000 {lab=vdd}
N 200 -1000 720 -1000 {lab=vdd}
N 720 -1000 980 -1000 {lab=vdd}
N 980 -1000 1520 -1000 {lab=vdd}
N -1300 -1000 -1300 100 {lab=vdd}
N -1300 100 -900 100 {lab=vdd}
N -900 100 -760 100 {lab=vdd}
N -760 100 -300 100 {lab=vdd}
N -300 100 200 100 {lab=vdd}
N -900 -100 -760 -100 {lab=vss}
N -760 -100 -300 -100 {lab=vss}
N -300 -100 200 -100 {lab=vss}
N 200 -100 720 -100 {lab=vss}
N 720 -100 1220 -100 {lab=vss}
N 1220 -100 1520 -100 {lab=vss}
N 1520 -100 1680 -100 {lab=vss}
N 1680 -100 1920 -100 {lab=vss}
N 1920 -100 1920 1000 {lab=vss}
N -1400 1000 -900 1000 {lab=vss}
N -900 1000 -760 1000 {lab=vss}
N -760 1000 -300 1000 {lab=vss}
N -300 1000 -100 1000 {lab=vss}
N -100 1000 200 1000 {lab=vss}
N 200 1000 380 1000 {lab=vss}
N 380 1000 1920 1000 {lab=vss}
N -900 -1000 -900 -900 {lab=vdd}
N -300 -1000 -300 -730 {lab=vdd}
N 200 -1000 200 -730 {lab=vdd}
N 720 -1000 720 -730 {lab=vdd}
N 980 -1000 980 -730 {lab=vdd}
N 1520 -1000 1520 -730 {lab=vdd}
N -900 -170 -900 -100 {lab=vss}
N -300 -220 -300 -100 {lab=vss}
N 200 -220 200 -100 {lab=vss}
N 720 -220 720 -100 {lab=vss}
N 1520 -220 1520 -100 {lab=vss}
N -900 100 -900 220 {lab=vdd}
N -300 100 -300 170 {lab=vdd}
N 200 100 200 170 {lab=vdd}
N -900 820 -900 1000 {lab=vss}
N -300 680 -300 1000 {lab=vss}
N 200 680 200 1000 {lab=vss}
N -900 -840 -900 -770 {lab=#net1}
N -900 -710 -900 -640 {lab=#net2}
N -900 -580 -900 -510 {lab=#net3}
N -900 -450 -900 -400 {lab=nlo}
N -900 -400 -900 -360 {lab=nlo}
N -900 -300 -900 -230 {lab=#net4}
N -980 -870 -940 -870 {lab=mode}
N -980 -740 -940 -740 {lab=mode}
N -980 -610 -940 -610 {lab=mode}
N -980 -480 -940 -480 {lab=mode}
N -980 -330 -940 -330 {lab=mode}
N -980 -200 -940 -200 {lab=mode}
N -980 -870 -980 -740 {lab=mode}
N -980 -740 -980 -610 {lab=mode}
N -980 -610 -980 -480 {lab=mode}
N -980 -480 -980 -400 {lab=mode}
N -980 -400 -980 -330 {lab=mode}
N -980 -330 -980 -200 {lab=mode}
N -900 -870 -760 -870 {lab=vdd}
N -900 -740 -760 -740 {lab=vdd}
N -900 -610 -760 -610 {lab=vdd}
N -900 -480 -760 -480 {lab=vdd}
N -760 -1000 -760 -870 {lab=vdd}
N -760 -870 -760 -740 {lab=vdd}
N -760 -740 -760 -610 {lab=vdd}
N -760 -610 -760 -480 {lab=vdd}
N -900 -330 -760 -330 {lab=vss}
N -900 -200 -760 -200 {lab=vss}
N -760 -330 -760 -200 {lab=vss}
N -760 -200 -760 -100 {lab=vss}
N -900 280 -900 320 {lab=nhi}
N -900 320 -900 370 {lab=nhi}
N -900 430 -900 500 {lab=#net5}
N -900 560 -900 630 {lab=#net6}
N -900 690 -900 760 {lab=#net7}
N -980 250 -940 250 {lab=mode}
N -980 400 -940 400 {lab=mode}
N -980 530 -940 530 {lab=mode}
N -980 660 -940 660 {lab=mode}
N -980 790 -940 790 {lab=mode}
N -980 250 -980 320 {lab=mode}
N -980 320 -980 400 {lab=mode}
N -980 400 -980 530 {lab=mode}
N -980 530 -980 660 {lab=mode}
N -980 660 -980 790 {lab=mode}
N -900 250 -760 250 {lab=vdd}
N -760 100 -760 250 {lab=vdd}
N -900 400 -760 400 {lab=vss}
N -900 530 -760 530 {lab=vss}
N -900 660 -760 660 {lab=vss}
N -900 790 -760 790 {lab=vss}
N -760 400 -760 530 {lab=vss}
N -760 530 -760 660 {lab=vss}
N -760 660 -760 790 {lab=vss}
N -760 790 -760 1000 {lab=vss}
N -1200 -400 -1100 -400 {lab=mode}
N -1100 -400 -980 -400 {lab=mode}
N -1100 -400 -1100 320 {lab=mode}
N -1100 320 -980 320 {lab=mode}
N -380 -700 -340 -700 {lab=nlo}
N -380 -700 -380 -400 {lab=nlo}
N -380 -400 -380 -250 {lab=nlo}
N -380 -250 -340 -250 {lab=nlo}
N -300 -670 -300 -400 {lab=a}
N -300 -400 -300 -280 {lab=a}
N -300 -700 -160 -700 {lab=vdd}
N -300 -250 -160 -250 {lab=vss}
N -900 -400 -600 -400 {lab=nlo}
N -600 -400 -380 -400 {lab=nlo}
N 120 -700 160 -700 {lab=a}
N 120 -700 120 -400 {lab=a}
N 120 -400 120 -250 {lab=a}
N 120 -250 160 -250 {lab=a}
N 200 -670 200 -400 {lab=pd}
N 200 -400 200 -280 {lab=pd}
N 200 -700 340 -700 {lab=vdd}
N 200 -250 340 -250 {lab=vss}
N -300 -400 -100 -400 {lab=a}
N -100 -400 0 -400 {lab=a}
N 0 -400 120 -400 {lab=a}
N 200 -400 300 -400 {lab=pd}
N 300 -400 420 -400 {lab=pd}
N -380 200 -340 200 {lab=nhi}
N -380 200 -380 320 {lab=nhi}
N -380 320 -380 650 {lab=nhi}
N -380 650 -340 650 {lab=nhi}
N -300 230 -300 320 {lab=bpsel}
N -300 320 -300 620 {lab=bpsel}
N -300 200 -160 200 {lab=vdd}
N -300 650 -160 650 {lab=vss}
N -900 320 -700 320 {lab=nhi}
N -700 320 -420 320 {lab=nhi}
N -420 320 -380 320 {lab=nhi}
N 120 200 160 200 {lab=bpsel}
N 120 200 120 320 {lab=bpsel}
N 120 320 120 650 {lab=bpsel}
N 120 650 160 650 {lab=bpsel}
N 200 230 200 320 {lab=bpselb}
N 200 320 200 620 {lab=bpselb}
N 200 200 340 200 {lab=vdd}
N 200 650 340 650 {lab=vss}
N -300 320 -100 320 {lab=bpsel}
N -100 320 120 320 {lab=bpsel}
N -100 320 -100 420 {lab=bpsel}
N -100 420 -20 420 {lab=bpsel}
N 200 320 380 320 {lab=bpselb}
N 380 320 520 320 {lab=bpselb}
N 1440 -700 1480 -700 {lab=lpselb}
N 1440 -700 1440 -500 {lab=lpselb}
N 1440 -500 1440 -250 {lab=lpselb}
N 1440 -250 1480 -250 {lab=lpselb}
N 1520 -670 1520 -500 {lab=lpsel}
N 1520 -500 1520 -280 {lab=lpsel}
N 1520 -700 1660 -700 {lab=vdd}
N 1520 -250 1660 -250 {lab=vss}
N 1520 -500 1680 -500 {lab=lpsel}
N 1680 -500 1840 -500 {lab=lpsel}
N 720 -670 720 -500 {lab=lpselb}
N 720 -500 720 -410 {lab=lpselb}
N 980 -670 980 -500 {lab=lpselb}
N 720 -500 980 -500 {lab=lpselb}
N 980 -500 1220 -500 {lab=lpselb}
N 1220 -500 1440 -500 {lab=lpselb}
N 1220 -600 1220 -500 {lab=lpselb}
N 1220 -600 1260 -600 {lab=lpselb}
N 720 -350 720 -280 {lab=#net8}
N 0 -400 0 -150 {lab=a}
N 0 -150 500 -150 {lab=a}
N 500 -380 500 -150 {lab=a}
N 500 -700 500 -380 {lab=a}
N 500 -700 680 -700 {lab=a}
N 500 -380 680 -380 {lab=a}
N -420 0 -420 320 {lab=nhi}
N -420 0 920 0 {lab=nhi}
N 920 -250 920 0 {lab=nhi}
N 920 -700 920 -250 {lab=nhi}
N 920 -700 940 -700 {lab=nhi}
N 760 -250 920 -250 {lab=nhi}
N 720 -700 860 -700 {lab=vdd}
N 980 -700 1120 -700 {lab=vdd}
N 720 -380 860 -380 {lab=vss}
N 580 -250 720 -250 {lab=vss}
T {modedet: mode-pin level detector. Low trip ~25% vdd (lvt pull-down vs weak long PMOS),} -1400 -1300 0 0 0.3 0.3 {}
T {high trip ~75% vdd (lvt PMOS vs weak long NMOS: pfet_01v8 |Vt| near 0.9 V put it at 46-50%), restoring inverters, decode.} -1400 -1260 0 0 0.3 0.3 {}
T {high: bpsel=1 lpsel=0 pd=0; mid: lpsel=1 bpsel=0 pd=0; low: pd=1 bpsel=lpsel=0. No static current at mode=0 or vdd.} -1400 -1220 0 0 0.2 0.2 {}
T {Logic at L=0.5: L=0.15 leaked 228 nA at mode=0, ff, 85 C. Crowbar at mode=vdd/2: 0.25 uA at tt.} -1400 -1190 0 0 0.2 0.2 {}
C {iopin.sym} -1400 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1400 1000 0 1 {name=p2 lab=vss}
C {ipin.sym} -1200 -400 0 0 {name=p3 lab=mode}
C {opin.sym} 420 -400 0 0 {name=p4 lab=pd}
C {opin.sym} -20 420 0 0 {name=p5 lab=bpsel}
C {opin.sym} 520 320 0 0 {name=p6 lab=bpselb}
C {opin.sym} 1840 -500 0 0 {name=p7 lab=lpsel}
C {opin.sym} 1260 -600 0 0 {name=p8 lab=lpselb}
C {sky130_fd_pr/pfet_01v8.sym} -920 -870 0 0 {name=MPL1 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -920 -740 0 0 {name=MPL2 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -920 -610 0 0 {name=MPL3 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -920 -480 0 0 {name=MPL4 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -920 -330 0 0 {name=MNL1 W=2 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -920 -200 0 0 {name=MNL2 W=2 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -920 250 0 0 {name=MPH W=12 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 400 0 0 {name=MNH1 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 530 0 0 {name=MNH2 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 660 0 0 {name=MNH3 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 790 0 0 {name=MNH4 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -320 -700 0 0 {name=MPA W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 -250 0 0 {name=MNA W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -320 200 0 0 {name=MPB W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 650 0 0 {name=MNB W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -700 0 0 {name=MPPD W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -250 0 0 {name=MNPD W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 200 0 0 {name=MPBB W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 650 0 0 {name=MNBB W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MPN1 W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -700 0 0 {name=MPN2 W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=MNN1 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -250 0 1 {name=MNN2 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MPLP W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MNLP W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -700 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -160 -250 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 340 -700 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 340 -250 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -160 200 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -160 650 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 340 650 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1660 -700 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1660 -250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 -700 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1120 -700 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 860 -380 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 580 -250 0 0 {name=l15 lab=vss}
C {lab_wire.sym} -600 -400 0 0 {name=l16 lab=nlo}
C {lab_wire.sym} -100 -400 0 0 {name=l17 lab=a}
C {lab_wire.sym} -700 320 0 0 {name=l18 lab=nhi}
T {MPL1: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-up, limits crowbar at mid-supply, sets the low
trip against MNL; stacked as the kit has no clean model past
L=8} -740 -925 0 0 0.18 0.18 {}
T {MPL2: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-up, limits crowbar at mid-supply, sets the low
trip against MNL; stacked as the kit has no clean model past
L=8} -740 -795 0 0 0.18 0.18 {}
T {MPL3: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-up, limits crowbar at mid-supply, sets the low
trip against MNL; stacked as the kit has no clean model past
L=8} -740 -665 0 0 0.18 0.18 {}
T {MPL4: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-up, limits crowbar at mid-supply, sets the low
trip against MNL; stacked as the kit has no clean model past
L=8} -740 -535 0 0 0.18 0.18 {}
T {MNL1: lvt pull-down, one of 2 in series, W=2 L=1: trips near
its threshold, 25% at tt; area for matching} -740 -375 0 0 0.18 0.18 {}
T {MNL2: lvt pull-down, one of 2 in series, W=2 L=1: trips near
its threshold, 25% at tt; area for matching} -740 -245 0 0 0.18 0.18 {}
T {MPH: strong pull-up, pfet_01v8_lvt W=12 L=1:
trips about |Vtp| below vdd, 74.5% at tt (64%
ss_cold, 84% ff_hot); pfet_01v8 gave 46-50%;
area for matching} -740 140 0 0 0.18 0.18 {}
T {MNH1: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-down, limits crowbar, sets the high trip against
MPH} -740 355 0 0 0.18 0.18 {}
T {MNH2: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-down, limits crowbar, sets the high trip against
MPH} -740 485 0 0 0.18 0.18 {}
T {MNH3: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-down, limits crowbar, sets the high trip against
MPH} -740 615 0 0 0.18 0.18 {}
T {MNH4: one of 4 in series (W=0.42 L=5 each, L=20 in all):
weak pull-down, limits crowbar, sets the high trip against
MPH} -740 745 0 0 0.18 0.18 {}
T {MPA: restores nlo: a = mode above
the low trip, W=1 L=0.5} -280 -930 0 0 0.18 0.18 {}
T {MNA: restores nlo: a = mode above
the low trip, W=0.5 L=0.5} -280 -200 0 0 0.18 0.18 {}
T {MPPD: pd = not a; drives 50 fF
(clkgen, bias, op-amps), W=1 L=0.5} 220 -930 0 0 0.18 0.18 {}
T {MNPD: pd = not a; drives 50 fF
(clkgen, bias, op-amps), W=0.5
L=0.5} 220 -200 0 0 0.18 0.18 {}
T {MPB: restores nhi: bpsel = mode above
the high trip; drives 50 fF plus two
gates, W=1 L=0.5} -280 120 0 0 0.18 0.18 {}
T {MNB: restores nhi: bpsel = mode above
the high trip; drives 50 fF plus two
gates, W=0.5 L=0.5} -280 700 0 0 0.18 0.18 {}
T {MPBB: bpselb = not bpsel; drives 50
fF, W=1 L=0.5} 220 120 0 0 0.18 0.18 {}
T {MNBB: bpselb = not bpsel; drives 50
fF, W=0.5 L=0.5} 220 700 0 0 0.18 0.18 {}
T {MPN1: nand pull-up, W=1 L=0.5:
50 fF in under 10 ns; L above
minimum cuts leakage at 85 C} 720 -960 0 0 0.18 0.18 {}
T {MPN2: nand pull-up, W=1 L=0.5} 1000 -960 0 0 0.18 0.18 {}
T {MNN1: nand stack, W=1
L=0.5: two in series,
twice the inverter NMOS} 960 -420 0 0 0.18 0.18 {}
T {MNN2: nand stack, W=1
L=0.5} 960 -280 0 0 0.18 0.18 {}
T {MPLP: lpsel = not lpselb; drives 50
fF, W=1 L=0.5} 1540 -930 0 0 0.18 0.18 {}
T {MNLP: lpsel = not lpselb; drives 50
fF, W=0.5 L=0.5} 1540 -200 0 0 0.18 0.18 {}

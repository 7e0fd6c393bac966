v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {modedet: mode-pin level detector. Low trip ~25% vdd (lvt pull-down vs weak long PMOS),} -400 -800 0 0 0.3 0.3 {}
T {high trip ~75% vdd (lvt PMOS vs weak long NMOS: pfet_01v8 |Vt| near 0.9 V put it at 46-50%), restoring inverters, decode.} -400 -760 0 0 0.3 0.3 {}
T {Logic at L=0.5: L=0.15 leaked 228 nA at mode=0, ff, 85 C. Crowbar at mode=vdd/2: 0.25 uA at tt.} -400 -680 0 0 0.2 0.2 {}
T {high: bpsel=1 lpsel=0 pd=0; mid: lpsel=1 bpsel=0 pd=0; low: pd=1 bpsel=lpsel=0. No static current at mode=0 or vdd.} -400 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=mode}
C {opin.sym} -400 -520 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -500 0 0 {name=p5 lab=bpsel}
C {opin.sym} -400 -480 0 0 {name=p6 lab=bpselb}
C {opin.sym} -400 -460 0 0 {name=p7 lab=lpsel}
C {opin.sym} -400 -440 0 0 {name=p8 lab=lpselb}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=MPL1 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -720 -200 0 0 {name=l2 lab=mode}
C {lab_pin.sym} -680 -170 0 1 {name=l3 lab=pl1}
C {lab_pin.sym} -680 -200 0 1 {name=l4 lab=vdd}
T {MPL1: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-up, limits crowbar at mid-supply, sets the low trip against MNL; stacked as the kit has no clean model past L=8} -640 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -70 0 0 {name=MPL2 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -100 0 1 {name=l5 lab=pl1}
C {lab_pin.sym} -720 -70 0 0 {name=l6 lab=mode}
C {lab_pin.sym} -680 -40 0 1 {name=l7 lab=pl2}
C {lab_pin.sym} -680 -70 0 1 {name=l8 lab=vdd}
T {MPL2: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-up, limits crowbar at mid-supply, sets the low trip against MNL; stacked as the kit has no clean model past L=8} -640 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 60 0 0 {name=MPL3 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 30 0 1 {name=l9 lab=pl2}
C {lab_pin.sym} -720 60 0 0 {name=l10 lab=mode}
C {lab_pin.sym} -680 90 0 1 {name=l11 lab=pl3}
C {lab_pin.sym} -680 60 0 1 {name=l12 lab=vdd}
T {MPL3: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-up, limits crowbar at mid-supply, sets the low trip against MNL; stacked as the kit has no clean model past L=8} -640 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 190 0 0 {name=MPL4 W=0.42 L=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 160 0 1 {name=l13 lab=pl3}
C {lab_pin.sym} -720 190 0 0 {name=l14 lab=mode}
C {lab_pin.sym} -680 220 0 1 {name=l15 lab=nlo}
C {lab_pin.sym} -680 190 0 1 {name=l16 lab=vdd}
T {MPL4: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-up, limits crowbar at mid-supply, sets the low trip against MNL; stacked as the kit has no clean model past L=8} -640 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 400 0 0 {name=MNL1 W=2 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l17 lab=nlo}
C {lab_pin.sym} -420 400 0 0 {name=l18 lab=mode}
C {lab_pin.sym} -380 430 0 1 {name=l19 lab=nl1}
C {lab_pin.sym} -380 400 0 1 {name=l20 lab=vss}
T {MNL1: lvt pull-down, one of 2 in series, W=2 L=1: trips near its threshold, 25% at tt; area for matching} -340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 600 0 0 {name=MNL2 W=2 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l21 lab=nl1}
C {lab_pin.sym} -420 600 0 0 {name=l22 lab=mode}
C {lab_pin.sym} -380 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -380 600 0 1 {name=l24 lab=vss}
T {MNL2: lvt pull-down, one of 2 in series, W=2 L=1: trips near its threshold, 25% at tt; area for matching} -340 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPH W=12 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=mode}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=nhi}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=vdd}
T {MPH: strong pull-up, pfet_01v8_lvt W=12 L=1: trips about |Vtp| below vdd, 74.5% at tt (64% ss_cold, 84% ff_hot); pfet_01v8 gave 46-50%; area for matching} 360 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -200 0 0 {name=MNH1 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -230 0 1 {name=l29 lab=nhi}
C {lab_pin.sym} -1020 -200 0 0 {name=l30 lab=mode}
C {lab_pin.sym} -980 -170 0 1 {name=l31 lab=nh1}
C {lab_pin.sym} -980 -200 0 1 {name=l32 lab=vss}
T {MNH1: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-down, limits crowbar, sets the high trip against MPH} -940 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -70 0 0 {name=MNH2 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -100 0 1 {name=l33 lab=nh1}
C {lab_pin.sym} -1020 -70 0 0 {name=l34 lab=mode}
C {lab_pin.sym} -980 -40 0 1 {name=l35 lab=nh2}
C {lab_pin.sym} -980 -70 0 1 {name=l36 lab=vss}
T {MNH2: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-down, limits crowbar, sets the high trip against MPH} -940 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 60 0 0 {name=MNH3 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 30 0 1 {name=l37 lab=nh2}
C {lab_pin.sym} -1020 60 0 0 {name=l38 lab=mode}
C {lab_pin.sym} -980 90 0 1 {name=l39 lab=nh3}
C {lab_pin.sym} -980 60 0 1 {name=l40 lab=vss}
T {MNH3: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-down, limits crowbar, sets the high trip against MPH} -940 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 190 0 0 {name=MNH4 W=0.42 L=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 160 0 1 {name=l41 lab=nh3}
C {lab_pin.sym} -1020 190 0 0 {name=l42 lab=mode}
C {lab_pin.sym} -980 220 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -980 190 0 1 {name=l44 lab=vss}
T {MNH4: one of 4 in series (W=0.42 L=5 each, L=20 in all): weak pull-down, limits crowbar, sets the high trip against MPH} -940 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=nlo}
C {lab_pin.sym} 620 30 0 1 {name=l47 lab=a}
C {lab_pin.sym} 620 0 0 1 {name=l48 lab=vdd}
T {MPA: restores nlo: a = mode above the low trip, W=1 L=0.5} 660 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNA W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l49 lab=a}
C {lab_pin.sym} 580 160 0 0 {name=l50 lab=nlo}
C {lab_pin.sym} 620 190 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 160 0 1 {name=l52 lab=vss}
T {MNA: restores nlo: a = mode above the low trip, W=0.5 L=0.5} 660 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=nhi}
C {lab_pin.sym} 920 30 0 1 {name=l55 lab=bpsel}
C {lab_pin.sym} 920 0 0 1 {name=l56 lab=vdd}
T {MPB: restores nhi: bpsel = mode above the high trip; drives 50 fF plus two gates, W=1 L=0.5} 960 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNB W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l57 lab=bpsel}
C {lab_pin.sym} 880 160 0 0 {name=l58 lab=nhi}
C {lab_pin.sym} 920 190 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l60 lab=vss}
T {MNB: restores nhi: bpsel = mode above the high trip; drives 50 fF plus two gates, W=0.5 L=0.5} 960 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPPD W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=a}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=pd}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=vdd}
T {MPPD: pd = not a; drives 50 fF (clkgen, bias, op-amps), W=1 L=0.5} 1260 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNPD W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l65 lab=pd}
C {lab_pin.sym} 1180 160 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1220 190 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 160 0 1 {name=l68 lab=vss}
T {MNPD: pd = not a; drives 50 fF (clkgen, bias, op-amps), W=0.5 L=0.5} 1260 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPBB W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l70 lab=bpsel}
C {lab_pin.sym} 1520 30 0 1 {name=l71 lab=bpselb}
C {lab_pin.sym} 1520 0 0 1 {name=l72 lab=vdd}
T {MPBB: bpselb = not bpsel; drives 50 fF, W=1 L=0.5} 1560 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MNBB W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l73 lab=bpselb}
C {lab_pin.sym} 1480 160 0 0 {name=l74 lab=bpsel}
C {lab_pin.sym} 1520 190 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 160 0 1 {name=l76 lab=vss}
T {MNBB: bpselb = not bpsel; drives 50 fF, W=0.5 L=0.5} 1560 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPN1 W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l78 lab=a}
C {lab_pin.sym} 20 530 0 1 {name=l79 lab=lpselb}
C {lab_pin.sym} 20 500 0 1 {name=l80 lab=vdd}
T {MPN1: nand pull-up, W=1 L=0.5: 50 fF in under 10 ns; L above minimum cuts leakage at 85 C} 60 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPN2 W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l82 lab=nhi}
C {lab_pin.sym} 320 530 0 1 {name=l83 lab=lpselb}
C {lab_pin.sym} 320 500 0 1 {name=l84 lab=vdd}
T {MPN2: nand pull-up, W=1 L=0.5} 360 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNN1 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l85 lab=lpselb}
C {lab_pin.sym} -20 660 0 0 {name=l86 lab=a}
C {lab_pin.sym} 20 690 0 1 {name=l87 lab=nn}
C {lab_pin.sym} 20 660 0 1 {name=l88 lab=vss}
T {MNN1: nand stack, W=1 L=0.5: two in series, twice the inverter NMOS} 60 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MNN2 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l89 lab=nn}
C {lab_pin.sym} -20 820 0 0 {name=l90 lab=nhi}
C {lab_pin.sym} 20 850 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=l92 lab=vss}
T {MNN2: nand stack, W=1 L=0.5} 60 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPLP W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l94 lab=lpselb}
C {lab_pin.sym} 620 530 0 1 {name=l95 lab=lpsel}
C {lab_pin.sym} 620 500 0 1 {name=l96 lab=vdd}
T {MPLP: lpsel = not lpselb; drives 50 fF, W=1 L=0.5} 660 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MNLP W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l97 lab=lpsel}
C {lab_pin.sym} 580 660 0 0 {name=l98 lab=lpselb}
C {lab_pin.sym} 620 690 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l100 lab=vss}
T {MNLP: lpsel = not lpselb; drives 50 fF, W=0.5 L=0.5} 660 610 0 0 0.15 0.15 {}
C {capa.sym} -1200 -700 0 0 {name=CW_pd m=1 value=60f}
C {lab_pin.sym} -1200 -730 0 0 {name=lw1a lab=pd}
C {lab_pin.sym} -1200 -670 0 0 {name=lw1b lab=vss}
T {CW_pd: estimated wire load, pd runs to clkgen, bias and both op-amps} -1180 -760 0 0 0.12 0.12 {}
C {capa.sym} -1400 -700 0 0 {name=CW_bpsel m=1 value=20f}
C {lab_pin.sym} -1400 -730 0 0 {name=lw2a lab=bpsel}
C {lab_pin.sym} -1400 -670 0 0 {name=lw2b lab=vss}
T {CW_bpsel: estimated wire load, to the bp mux gate} -1380 -760 0 0 0.12 0.12 {}
C {capa.sym} -1600 -700 0 0 {name=CW_bpselb m=1 value=20f}
C {lab_pin.sym} -1600 -730 0 0 {name=lw3a lab=bpselb}
C {lab_pin.sym} -1600 -670 0 0 {name=lw3b lab=vss}
T {CW_bpselb: estimated wire load, to the bp mux gate} -1580 -760 0 0 0.12 0.12 {}
C {capa.sym} -1800 -700 0 0 {name=CW_lpsel m=1 value=20f}
C {lab_pin.sym} -1800 -730 0 0 {name=lw4a lab=lpsel}
C {lab_pin.sym} -1800 -670 0 0 {name=lw4b lab=vss}
T {CW_lpsel: estimated wire load, to the lp mux gate} -1780 -760 0 0 0.12 0.12 {}
C {capa.sym} -2000 -700 0 0 {name=CW_lpselb m=1 value=20f}
C {lab_pin.sym} -2000 -730 0 0 {name=lw5a lab=lpselb}
C {lab_pin.sym} -2000 -670 0 0 {name=lw5b lab=vss}
T {CW_lpselb: estimated wire load, to the lp mux gate} -1980 -760 0 0 0.12 0.12 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: two-phase non-overlapping clock with early phases, for the SC switches of sccore. Static CMOS only: no static current; pd stops it.} -900 -500 0 0 0.2 0.2 {}
T {clk -> NOR(clk,pd) -> ckn -> inv -> ck. NOR-latch: a = NOR3(ckn, pd, p2), b = NOR3(ck, pd, p1); feedback from the driven outputs, so a phase} -900 -470 0 0 0.15 0.15 {}
T {starts only after the other phase's last line (p, pb) has switched. Each side: a -> D1 (inverter chain) -> a1 -> D2 -> a2;} -900 -450 0 0 0.15 0.15 {}
T {pe = a1 (rises and falls after D1), p = OR(a1, a2) (rises with a1, falls D2 later): the early phase falls D2 before its phase.} -900 -430 0 0 0.15 0.15 {}
T {Non-overlap = NOR3 + D1 + output stages. Complements: p = INV(passgate(y)), pb = INV(INV(y)), the pass gate matching the extra inverter.} -900 -410 0 0 0.15 0.15 {}
T {pd = 1: ckn low (clock gated at the input), a = b = 0, every phase low, every complement high, no DC path.} -900 -390 0 0 0.15 0.15 {}
T {Budget: ~1.5 uA at 1 MHz, tt, with its bench load (plan: 15 uA). Leakage in pd: 0.3 nA tt 27 C, 6 nA tt 85 C, 43 nA ff_hot.} -900 -370 0 0 0.15 0.15 {}
C {iopin.sym} -900 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -260 0 0 {name=p3 lab=clk}
C {ipin.sym} -900 -240 0 0 {name=p4 lab=pd}
C {opin.sym} -900 -220 0 0 {name=p5 lab=p1}
C {opin.sym} -900 -200 0 0 {name=p6 lab=p1b}
C {opin.sym} -900 -180 0 0 {name=p7 lab=p2}
C {opin.sym} -900 -160 0 0 {name=p8 lab=p2b}
C {opin.sym} -900 -140 0 0 {name=p9 lab=p1e}
C {opin.sym} -900 -120 0 0 {name=p10 lab=p1eb}
C {opin.sym} -900 -100 0 0 {name=p11 lab=p2e}
C {opin.sym} -900 -80 0 0 {name=p12 lab=p2eb}
T {IN: NOR2 (pd, clk) -> ckn} 0 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPINa W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 60 30 0 1 {name=l3 lab=IN_s1}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=vdd}
T {MPINa: W=1.0 L=0.15: series pair, 2.4x n for equal edges} 20 -45 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPINb W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=IN_s1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=ckn}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vdd}
T {MPINb: W=1.0 L=0.15: series pair, 2.4x n for equal edges} 140 45 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 0 {name=MNINa W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 110 0 1 {name=l9 lab=ckn}
C {lab_pin.sym} 20 140 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 60 170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 60 140 0 1 {name=l12 lab=vss}
T {MNINa: W=0.42 L=0.15: input NOR, min size: drives two latch inputs only} 20 185 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 140 0 0 {name=MNINb W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 110 0 1 {name=l13 lab=ckn}
C {lab_pin.sym} 140 140 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 180 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 140 0 1 {name=l16 lab=vss}
T {MNINb: W=0.42 L=0.15: input NOR, min size: drives two latch inputs only} 140 197 0 0 0.1 0.1 {}
T {CK: inverter ckn -> ck} 600 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPCK W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 660 30 0 1 {name=l19 lab=ck}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=vdd}
T {MPCK: W=0.84 L=0.15: 2x n for mobility} 700 -8 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MNCK W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l21 lab=ck}
C {lab_pin.sym} 620 100 0 0 {name=l22 lab=ckn}
C {lab_pin.sym} 660 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 660 100 0 1 {name=l24 lab=vss}
T {MNCK: W=0.42 L=0.15: min size, drives one latch input} 700 92 0 0 0.12 0.12 {}
T {LA: NOR3 (pd, p2, ckn) -> a} 1200 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MPLAa W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 1260 30 0 1 {name=l27 lab=LA_s1}
C {lab_pin.sym} 1260 0 0 1 {name=l28 lab=vdd}
T {MPLAa: W=1.5 L=0.15: three in series: 3.6x n, keeps the rise near the fall} 1220 -45 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MPLAb W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l29 lab=LA_s1}
C {lab_pin.sym} 1340 0 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 1380 30 0 1 {name=l31 lab=LA_s2}
C {lab_pin.sym} 1380 0 0 1 {name=l32 lab=vdd}
T {MPLAb: W=1.5 L=0.15: three in series: 3.6x n, keeps the rise near the fall} 1340 45 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MPLAc W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l33 lab=LA_s2}
C {lab_pin.sym} 1460 0 0 0 {name=l34 lab=ckn}
C {lab_pin.sym} 1500 30 0 1 {name=l35 lab=a}
C {lab_pin.sym} 1500 0 0 1 {name=l36 lab=vdd}
T {MPLAc: W=1.5 L=0.15: three in series: 3.6x n, keeps the rise near the fall} 1460 -45 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 140 0 0 {name=MNLAa W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 110 0 1 {name=l37 lab=a}
C {lab_pin.sym} 1220 140 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 1260 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1260 140 0 1 {name=l40 lab=vss}
T {MNLAa: W=0.42 L=0.15: latch NOR3, min size, light load} 1220 185 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 140 0 0 {name=MNLAb W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 110 0 1 {name=l41 lab=a}
C {lab_pin.sym} 1340 140 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 1380 170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1380 140 0 1 {name=l44 lab=vss}
T {MNLAb: W=0.42 L=0.15: latch NOR3, min size, light load} 1340 197 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 140 0 0 {name=MNLAc W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 110 0 1 {name=l45 lab=a}
C {lab_pin.sym} 1460 140 0 0 {name=l46 lab=ckn}
C {lab_pin.sym} 1500 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1500 140 0 1 {name=l48 lab=vss}
T {MNLAc: W=0.42 L=0.15: latch NOR3, min size, light load} 1460 185 0 0 0.1 0.1 {}
T {LB: NOR3 (pd, p1, ck) -> b} 1800 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=MPLBa W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1860 30 0 1 {name=l51 lab=LB_s1}
C {lab_pin.sym} 1860 0 0 1 {name=l52 lab=vdd}
T {MPLBa: W=1.5 L=0.15: three in series: 3.6x n, keeps the rise near the fall} 1820 -45 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MPLBb W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l53 lab=LB_s1}
C {lab_pin.sym} 1940 0 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 1980 30 0 1 {name=l55 lab=LB_s2}
C {lab_pin.sym} 1980 0 0 1 {name=l56 lab=vdd}
T {MPLBb: W=1.5 L=0.15: three in series: 3.6x n, keeps the rise near the fall} 1940 45 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MPLBc W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l57 lab=LB_s2}
C {lab_pin.sym} 2060 0 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 2100 30 0 1 {name=l59 lab=b}
C {lab_pin.sym} 2100 0 0 1 {name=l60 lab=vdd}
T {MPLBc: W=1.5 L=0.15: three in series: 3.6x n, keeps the rise near the fall} 2060 -45 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 140 0 0 {name=MNLBa W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 110 0 1 {name=l61 lab=b}
C {lab_pin.sym} 1820 140 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 1860 170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1860 140 0 1 {name=l64 lab=vss}
T {MNLBa: W=0.42 L=0.15: latch NOR3, min size, light load} 1820 185 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 140 0 0 {name=MNLBb W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 110 0 1 {name=l65 lab=b}
C {lab_pin.sym} 1940 140 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 1980 170 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1980 140 0 1 {name=l68 lab=vss}
T {MNLBb: W=0.42 L=0.15: latch NOR3, min size, light load} 1940 197 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 140 0 0 {name=MNLBc W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l69 lab=b}
C {lab_pin.sym} 2060 140 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 2100 170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2100 140 0 1 {name=l72 lab=vss}
T {MNLBc: W=0.42 L=0.15: latch NOR3, min size, light load} 2060 185 0 0 0.1 0.1 {}
T {S1D11: inverter a -> s1d1_1} 2400 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 0 0 0 {name=MPS1D11 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l74 lab=a}
C {lab_pin.sym} 2460 30 0 1 {name=l75 lab=s1d1_1}
C {lab_pin.sym} 2460 0 0 1 {name=l76 lab=vdd}
T {MPS1D11: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 2500 -8 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 100 0 0 {name=MNS1D11 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 70 0 1 {name=l77 lab=s1d1_1}
C {lab_pin.sym} 2420 100 0 0 {name=l78 lab=a}
C {lab_pin.sym} 2460 130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2460 100 0 1 {name=l80 lab=vss}
T {MNS1D11: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 2500 92 0 0 0.12 0.12 {}
T {S1D12: inverter s1d1_1 -> s1d1_2} 3000 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 0 0 0 {name=MPS1D12 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l82 lab=s1d1_1}
C {lab_pin.sym} 3060 30 0 1 {name=l83 lab=s1d1_2}
C {lab_pin.sym} 3060 0 0 1 {name=l84 lab=vdd}
T {MPS1D12: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 3100 -8 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 100 0 0 {name=MNS1D12 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 70 0 1 {name=l85 lab=s1d1_2}
C {lab_pin.sym} 3020 100 0 0 {name=l86 lab=s1d1_1}
C {lab_pin.sym} 3060 130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3060 100 0 1 {name=l88 lab=vss}
T {MNS1D12: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 3100 92 0 0 0.12 0.12 {}
T {S1D13: inverter s1d1_2 -> s1d1_3} 0 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 400 0 0 {name=MPS1D13 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l90 lab=s1d1_2}
C {lab_pin.sym} 60 430 0 1 {name=l91 lab=s1d1_3}
C {lab_pin.sym} 60 400 0 1 {name=l92 lab=vdd}
T {MPS1D13: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 100 392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 500 0 0 {name=MNS1D13 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l93 lab=s1d1_3}
C {lab_pin.sym} 20 500 0 0 {name=l94 lab=s1d1_2}
C {lab_pin.sym} 60 530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 60 500 0 1 {name=l96 lab=vss}
T {MNS1D13: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 100 492 0 0 0.12 0.12 {}
T {S1D14: inverter s1d1_3 -> s1a1} 600 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MPS1D14 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l98 lab=s1d1_3}
C {lab_pin.sym} 660 430 0 1 {name=l99 lab=s1a1}
C {lab_pin.sym} 660 400 0 1 {name=l100 lab=vdd}
T {MPS1D14: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 700 392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 500 0 0 {name=MNS1D14 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l101 lab=s1a1}
C {lab_pin.sym} 620 500 0 0 {name=l102 lab=s1d1_3}
C {lab_pin.sym} 660 530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 660 500 0 1 {name=l104 lab=vss}
T {MNS1D14: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 700 492 0 0 0.12 0.12 {}
T {S1D21: inverter s1a1 -> s1d2_1} 1200 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MPS1D21 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l106 lab=s1a1}
C {lab_pin.sym} 1260 430 0 1 {name=l107 lab=s1d2_1}
C {lab_pin.sym} 1260 400 0 1 {name=l108 lab=vdd}
T {MPS1D21: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 1300 392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=MNS1D21 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 470 0 1 {name=l109 lab=s1d2_1}
C {lab_pin.sym} 1220 500 0 0 {name=l110 lab=s1a1}
C {lab_pin.sym} 1260 530 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1260 500 0 1 {name=l112 lab=vss}
T {MNS1D21: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 1300 492 0 0 0.12 0.12 {}
T {S1D22: inverter s1d2_1 -> s1d2_2} 1800 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 400 0 0 {name=MPS1D22 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 370 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l114 lab=s1d2_1}
C {lab_pin.sym} 1860 430 0 1 {name=l115 lab=s1d2_2}
C {lab_pin.sym} 1860 400 0 1 {name=l116 lab=vdd}
T {MPS1D22: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 1900 392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 500 0 0 {name=MNS1D22 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 470 0 1 {name=l117 lab=s1d2_2}
C {lab_pin.sym} 1820 500 0 0 {name=l118 lab=s1d2_1}
C {lab_pin.sym} 1860 530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1860 500 0 1 {name=l120 lab=vss}
T {MNS1D22: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 1900 492 0 0 0.12 0.12 {}
T {S1D23: inverter s1d2_2 -> s1d2_3} 2400 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 400 0 0 {name=MPS1D23 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l122 lab=s1d2_2}
C {lab_pin.sym} 2460 430 0 1 {name=l123 lab=s1d2_3}
C {lab_pin.sym} 2460 400 0 1 {name=l124 lab=vdd}
T {MPS1D23: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 2500 392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 500 0 0 {name=MNS1D23 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 470 0 1 {name=l125 lab=s1d2_3}
C {lab_pin.sym} 2420 500 0 0 {name=l126 lab=s1d2_2}
C {lab_pin.sym} 2460 530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2460 500 0 1 {name=l128 lab=vss}
T {MNS1D23: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 2500 492 0 0 0.12 0.12 {}
T {S1D24: inverter s1d2_3 -> s1a2} 3000 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 400 0 0 {name=MPS1D24 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l130 lab=s1d2_3}
C {lab_pin.sym} 3060 430 0 1 {name=l131 lab=s1a2}
C {lab_pin.sym} 3060 400 0 1 {name=l132 lab=vdd}
T {MPS1D24: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 3100 392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 500 0 0 {name=MNS1D24 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 470 0 1 {name=l133 lab=s1a2}
C {lab_pin.sym} 3020 500 0 0 {name=l134 lab=s1d2_3}
C {lab_pin.sym} 3060 530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3060 500 0 1 {name=l136 lab=vss}
T {MNS1D24: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 3100 492 0 0 0.12 0.12 {}
T {S1Y: NOR2 (s1a2, s1a1) -> s1y} 0 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 800 0 0 {name=MPS1Ya W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 770 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l138 lab=s1a2}
C {lab_pin.sym} 60 830 0 1 {name=l139 lab=S1Y_s1}
C {lab_pin.sym} 60 800 0 1 {name=l140 lab=vdd}
T {MPS1Ya: W=1.0 L=0.15: series pair, 2.4x n} 20 755 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 800 0 0 {name=MPS1Yb W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 770 0 1 {name=l141 lab=S1Y_s1}
C {lab_pin.sym} 140 800 0 0 {name=l142 lab=s1a1}
C {lab_pin.sym} 180 830 0 1 {name=l143 lab=s1y}
C {lab_pin.sym} 180 800 0 1 {name=l144 lab=vdd}
T {MPS1Yb: W=1.0 L=0.15: series pair, 2.4x n} 140 845 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 940 0 0 {name=MNS1Ya W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 910 0 1 {name=l145 lab=s1y}
C {lab_pin.sym} 20 940 0 0 {name=l146 lab=s1a2}
C {lab_pin.sym} 60 970 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 60 940 0 1 {name=l148 lab=vss}
T {MNS1Ya: W=0.42 L=0.15: OR of the taps (with the output inverter), min size} 20 985 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 940 0 0 {name=MNS1Yb W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 910 0 1 {name=l149 lab=s1y}
C {lab_pin.sym} 140 940 0 0 {name=l150 lab=s1a1}
C {lab_pin.sym} 180 970 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 180 940 0 1 {name=l152 lab=vss}
T {MNS1Yb: W=0.42 L=0.15: OR of the taps (with the output inverter), min size} 140 997 0 0 0.1 0.1 {}
T {S1Z: inverter s1a1 -> s1z} 600 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 800 0 0 {name=MPS1Z W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l154 lab=s1a1}
C {lab_pin.sym} 660 830 0 1 {name=l155 lab=s1z}
C {lab_pin.sym} 660 800 0 1 {name=l156 lab=vdd}
T {MPS1Z: W=0.84 L=0.15: 2x n for mobility} 700 792 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=MNS1Z W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l157 lab=s1z}
C {lab_pin.sym} 620 900 0 0 {name=l158 lab=s1a1}
C {lab_pin.sym} 660 930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 660 900 0 1 {name=l160 lab=vss}
T {MNS1Z: W=0.42 L=0.15: early tap inverter, matches the NOR of the phase path} 700 892 0 0 0.12 0.12 {}
T {P1T: always-on pass gate s1y -> p1_t (matches the one inverter of the complement path)} 1200 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MNP1T W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l161 lab=s1y}
C {lab_pin.sym} 1220 800 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1260 830 0 1 {name=l163 lab=p1_t}
C {lab_pin.sym} 1260 800 0 1 {name=l164 lab=vss}
T {MNP1T: W=0.42 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 1300 792 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 900 0 0 {name=MPP1T W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=l165 lab=p1_t}
C {lab_pin.sym} 1220 900 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1260 930 0 1 {name=l167 lab=s1y}
C {lab_pin.sym} 1260 900 0 1 {name=l168 lab=vdd}
T {MPP1T: W=0.84 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 1300 892 0 0 0.12 0.12 {}
T {P1I: inverter s1y -> p1_i} 1800 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 800 0 0 {name=MPP1I W=0.84 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 770 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l170 lab=s1y}
C {lab_pin.sym} 1860 830 0 1 {name=l171 lab=p1_i}
C {lab_pin.sym} 1860 800 0 1 {name=l172 lab=vdd}
T {MPP1I: W=0.84 L=0.25: 2x n for mobility; L = 0.25 for leakage} 1900 792 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 900 0 0 {name=MNP1I W=0.42 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 870 0 1 {name=l173 lab=p1_i}
C {lab_pin.sym} 1820 900 0 0 {name=l174 lab=s1y}
C {lab_pin.sym} 1860 930 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1860 900 0 1 {name=l176 lab=vss}
T {MNP1I: W=0.42 L=0.25: pre-driver of the complement, min W; L = 0.25 cuts leakage in power-down} 1900 892 0 0 0.12 0.12 {}
T {P1D: inverter p1_t -> p1} 2400 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 800 0 0 {name=MPP1D W=3.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 770 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l178 lab=p1_t}
C {lab_pin.sym} 2460 830 0 1 {name=l179 lab=p1}
C {lab_pin.sym} 2460 800 0 1 {name=l180 lab=vdd}
T {MPP1D: W=3.0 L=0.25: W = 3 n: the rise (switch turn-on) aligns with pb falling within 0.2 ns; L = 0.25 for leakage} 2500 792 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 900 0 0 {name=MNP1D W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 870 0 1 {name=l181 lab=p1}
C {lab_pin.sym} 2420 900 0 0 {name=l182 lab=p1_t}
C {lab_pin.sym} 2460 930 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2460 900 0 1 {name=l184 lab=vss}
T {MNP1D: W=1.0 L=0.25: driver: 4 tgate NMOS gates + 50 fF wire (~0.1 pF), edges ~1.4 ns; L = 0.25: leakage in pd 10x below L = 0.15} 2500 892 0 0 0.12 0.12 {}
T {P1BD: inverter p1_i -> p1b} 3000 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 800 0 0 {name=MPP1BD W=2.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 770 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l186 lab=p1_i}
C {lab_pin.sym} 3060 830 0 1 {name=l187 lab=p1b}
C {lab_pin.sym} 3060 800 0 1 {name=l188 lab=vdd}
T {MPP1BD: W=2.0 L=0.25: 2x n for mobility; L = 0.25 for leakage} 3100 792 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 900 0 0 {name=MNP1BD W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 870 0 1 {name=l189 lab=p1b}
C {lab_pin.sym} 3020 900 0 0 {name=l190 lab=p1_i}
C {lab_pin.sym} 3060 930 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3060 900 0 1 {name=l192 lab=vss}
T {MNP1BD: W=1.0 L=0.25: driver: 4 tgate PMOS gates + 50 fF wire (~0.12 pF), edges ~1.2 ns; L = 0.25 for leakage in pd} 3100 892 0 0 0.12 0.12 {}
T {P1ET: always-on pass gate s1z -> p1e_t (matches the one inverter of the complement path)} 0 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1200 0 0 {name=MNP1ET W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1170 0 1 {name=l193 lab=s1z}
C {lab_pin.sym} 20 1200 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 60 1230 0 1 {name=l195 lab=p1e_t}
C {lab_pin.sym} 60 1200 0 1 {name=l196 lab=vss}
T {MNP1ET: W=0.42 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 100 1192 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1300 0 0 {name=MPP1ET W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1270 0 1 {name=l197 lab=p1e_t}
C {lab_pin.sym} 20 1300 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 60 1330 0 1 {name=l199 lab=s1z}
C {lab_pin.sym} 60 1300 0 1 {name=l200 lab=vdd}
T {MPP1ET: W=0.84 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 100 1292 0 0 0.12 0.12 {}
T {P1EI: inverter s1z -> p1e_i} 600 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=MPP1EI W=0.84 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l202 lab=s1z}
C {lab_pin.sym} 660 1230 0 1 {name=l203 lab=p1e_i}
C {lab_pin.sym} 660 1200 0 1 {name=l204 lab=vdd}
T {MPP1EI: W=0.84 L=0.25: 2x n for mobility; L = 0.25 for leakage} 700 1192 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=MNP1EI W=0.42 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l205 lab=p1e_i}
C {lab_pin.sym} 620 1300 0 0 {name=l206 lab=s1z}
C {lab_pin.sym} 660 1330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 660 1300 0 1 {name=l208 lab=vss}
T {MNP1EI: W=0.42 L=0.25: pre-driver of the complement, min W; L = 0.25 cuts leakage in power-down} 700 1292 0 0 0.12 0.12 {}
T {P1ED: inverter p1e_t -> p1e} 1200 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=MPP1ED W=3.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l210 lab=p1e_t}
C {lab_pin.sym} 1260 1230 0 1 {name=l211 lab=p1e}
C {lab_pin.sym} 1260 1200 0 1 {name=l212 lab=vdd}
T {MPP1ED: W=3.0 L=0.25: W = 3 n: the rise (switch turn-on) aligns with pb falling within 0.2 ns; L = 0.25 for leakage} 1300 1192 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MNP1ED W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l213 lab=p1e}
C {lab_pin.sym} 1220 1300 0 0 {name=l214 lab=p1e_t}
C {lab_pin.sym} 1260 1330 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1260 1300 0 1 {name=l216 lab=vss}
T {MNP1ED: W=1.0 L=0.25: driver: 4 tgate NMOS gates + 50 fF wire (~0.1 pF), edges ~1.4 ns; L = 0.25: leakage in pd 10x below L = 0.15} 1300 1292 0 0 0.12 0.12 {}
T {P1EBD: inverter p1e_i -> p1eb} 1800 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1200 0 0 {name=MPP1EBD W=2.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1170 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l218 lab=p1e_i}
C {lab_pin.sym} 1860 1230 0 1 {name=l219 lab=p1eb}
C {lab_pin.sym} 1860 1200 0 1 {name=l220 lab=vdd}
T {MPP1EBD: W=2.0 L=0.25: 2x n for mobility; L = 0.25 for leakage} 1900 1192 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1300 0 0 {name=MNP1EBD W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1270 0 1 {name=l221 lab=p1eb}
C {lab_pin.sym} 1820 1300 0 0 {name=l222 lab=p1e_i}
C {lab_pin.sym} 1860 1330 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1860 1300 0 1 {name=l224 lab=vss}
T {MNP1EBD: W=1.0 L=0.25: driver: 4 tgate PMOS gates + 50 fF wire (~0.12 pF), edges ~1.2 ns; L = 0.25 for leakage in pd} 1900 1292 0 0 0.12 0.12 {}
T {S2D11: inverter b -> s2d1_1} 2400 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1200 0 0 {name=MPS2D11 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1170 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l226 lab=b}
C {lab_pin.sym} 2460 1230 0 1 {name=l227 lab=s2d1_1}
C {lab_pin.sym} 2460 1200 0 1 {name=l228 lab=vdd}
T {MPS2D11: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 2500 1192 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1300 0 0 {name=MNS2D11 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1270 0 1 {name=l229 lab=s2d1_1}
C {lab_pin.sym} 2420 1300 0 0 {name=l230 lab=b}
C {lab_pin.sym} 2460 1330 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2460 1300 0 1 {name=l232 lab=vss}
T {MNS2D11: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 2500 1292 0 0 0.12 0.12 {}
T {S2D12: inverter s2d1_1 -> s2d1_2} 3000 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1200 0 0 {name=MPS2D12 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 1170 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3020 1200 0 0 {name=l234 lab=s2d1_1}
C {lab_pin.sym} 3060 1230 0 1 {name=l235 lab=s2d1_2}
C {lab_pin.sym} 3060 1200 0 1 {name=l236 lab=vdd}
T {MPS2D12: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 3100 1192 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1300 0 0 {name=MNS2D12 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 1270 0 1 {name=l237 lab=s2d1_2}
C {lab_pin.sym} 3020 1300 0 0 {name=l238 lab=s2d1_1}
C {lab_pin.sym} 3060 1330 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3060 1300 0 1 {name=l240 lab=vss}
T {MNS2D12: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 3100 1292 0 0 0.12 0.12 {}
T {S2D13: inverter s2d1_2 -> s2d1_3} 0 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1600 0 0 {name=MPS2D13 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1570 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l242 lab=s2d1_2}
C {lab_pin.sym} 60 1630 0 1 {name=l243 lab=s2d1_3}
C {lab_pin.sym} 60 1600 0 1 {name=l244 lab=vdd}
T {MPS2D13: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 100 1592 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1700 0 0 {name=MNS2D13 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1670 0 1 {name=l245 lab=s2d1_3}
C {lab_pin.sym} 20 1700 0 0 {name=l246 lab=s2d1_2}
C {lab_pin.sym} 60 1730 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 60 1700 0 1 {name=l248 lab=vss}
T {MNS2D13: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 100 1692 0 0 0.12 0.12 {}
T {S2D14: inverter s2d1_3 -> s2a1} 600 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=MPS2D14 W=0.42 L=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l250 lab=s2d1_3}
C {lab_pin.sym} 660 1630 0 1 {name=l251 lab=s2a1}
C {lab_pin.sym} 660 1600 0 1 {name=l252 lab=vdd}
T {MPS2D14: W=0.42 L=2.0: long L, same W and L as n: rise and fall alternate along the chain, so both edges see the same delay} 700 1592 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1700 0 0 {name=MNS2D14 W=0.42 L=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1670 0 1 {name=l253 lab=s2a1}
C {lab_pin.sym} 620 1700 0 0 {name=l254 lab=s2d1_3}
C {lab_pin.sym} 660 1730 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 660 1700 0 1 {name=l256 lab=vss}
T {MNS2D14: W=0.42 L=2.0: long L (2 um): ~1.2 ns a stage at tt; D1 (4 stages) sets the non-overlap, 8 ns tt / 7 ns ff_hot / 12.5 ns ss_cold} 700 1692 0 0 0.12 0.12 {}
T {S2D21: inverter s2a1 -> s2d2_1} 1200 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=MPS2D21 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l258 lab=s2a1}
C {lab_pin.sym} 1260 1630 0 1 {name=l259 lab=s2d2_1}
C {lab_pin.sym} 1260 1600 0 1 {name=l260 lab=vdd}
T {MPS2D21: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 1300 1592 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1700 0 0 {name=MNS2D21 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1670 0 1 {name=l261 lab=s2d2_1}
C {lab_pin.sym} 1220 1700 0 0 {name=l262 lab=s2a1}
C {lab_pin.sym} 1260 1730 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1260 1700 0 1 {name=l264 lab=vss}
T {MNS2D21: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 1300 1692 0 0 0.12 0.12 {}
T {S2D22: inverter s2d2_1 -> s2d2_2} 1800 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1600 0 0 {name=MPS2D22 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1570 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1820 1600 0 0 {name=l266 lab=s2d2_1}
C {lab_pin.sym} 1860 1630 0 1 {name=l267 lab=s2d2_2}
C {lab_pin.sym} 1860 1600 0 1 {name=l268 lab=vdd}
T {MPS2D22: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 1900 1592 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1700 0 0 {name=MNS2D22 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1670 0 1 {name=l269 lab=s2d2_2}
C {lab_pin.sym} 1820 1700 0 0 {name=l270 lab=s2d2_1}
C {lab_pin.sym} 1860 1730 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1860 1700 0 1 {name=l272 lab=vss}
T {MNS2D22: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 1900 1692 0 0 0.12 0.12 {}
T {S2D23: inverter s2d2_2 -> s2d2_3} 2400 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1600 0 0 {name=MPS2D23 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1570 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2420 1600 0 0 {name=l274 lab=s2d2_2}
C {lab_pin.sym} 2460 1630 0 1 {name=l275 lab=s2d2_3}
C {lab_pin.sym} 2460 1600 0 1 {name=l276 lab=vdd}
T {MPS2D23: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 2500 1592 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1700 0 0 {name=MNS2D23 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1670 0 1 {name=l277 lab=s2d2_3}
C {lab_pin.sym} 2420 1700 0 0 {name=l278 lab=s2d2_2}
C {lab_pin.sym} 2460 1730 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2460 1700 0 1 {name=l280 lab=vss}
T {MNS2D23: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 2500 1692 0 0 0.12 0.12 {}
T {S2D24: inverter s2d2_3 -> s2a2} 3000 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1600 0 0 {name=MPS2D24 W=0.42 L=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 1570 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 3020 1600 0 0 {name=l282 lab=s2d2_3}
C {lab_pin.sym} 3060 1630 0 1 {name=l283 lab=s2a2}
C {lab_pin.sym} 3060 1600 0 1 {name=l284 lab=vdd}
T {MPS2D24: W=0.42 L=1.5: long L, same W and L as n: rise and fall alternate along the chain} 3100 1592 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1700 0 0 {name=MNS2D24 W=0.42 L=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 1670 0 1 {name=l285 lab=s2a2}
C {lab_pin.sym} 3020 1700 0 0 {name=l286 lab=s2d2_3}
C {lab_pin.sym} 3060 1730 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 3060 1700 0 1 {name=l288 lab=vss}
T {MNS2D24: W=0.42 L=1.5: L = 1.5 um: ~1.2 ns a stage at tt; D2 (4 stages) sets the early-phase lead, 4.7 ns tt / 3.6 ns ff_hot} 3100 1692 0 0 0.12 0.12 {}
T {S2Y: NOR2 (s2a2, s2a1) -> s2y} 0 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2000 0 0 {name=MPS2Ya W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1970 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l290 lab=s2a2}
C {lab_pin.sym} 60 2030 0 1 {name=l291 lab=S2Y_s1}
C {lab_pin.sym} 60 2000 0 1 {name=l292 lab=vdd}
T {MPS2Ya: W=1.0 L=0.15: series pair, 2.4x n} 20 1955 0 0 0.1 0.1 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 2000 0 0 {name=MPS2Yb W=1.0 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1970 0 1 {name=l293 lab=S2Y_s1}
C {lab_pin.sym} 140 2000 0 0 {name=l294 lab=s2a1}
C {lab_pin.sym} 180 2030 0 1 {name=l295 lab=s2y}
C {lab_pin.sym} 180 2000 0 1 {name=l296 lab=vdd}
T {MPS2Yb: W=1.0 L=0.15: series pair, 2.4x n} 140 2045 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2140 0 0 {name=MNS2Ya W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2110 0 1 {name=l297 lab=s2y}
C {lab_pin.sym} 20 2140 0 0 {name=l298 lab=s2a2}
C {lab_pin.sym} 60 2170 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 60 2140 0 1 {name=l300 lab=vss}
T {MNS2Ya: W=0.42 L=0.15: OR of the taps (with the output inverter), min size} 20 2185 0 0 0.1 0.1 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 2140 0 0 {name=MNS2Yb W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2110 0 1 {name=l301 lab=s2y}
C {lab_pin.sym} 140 2140 0 0 {name=l302 lab=s2a1}
C {lab_pin.sym} 180 2170 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 180 2140 0 1 {name=l304 lab=vss}
T {MNS2Yb: W=0.42 L=0.15: OR of the taps (with the output inverter), min size} 140 2197 0 0 0.1 0.1 {}
T {S2Z: inverter s2a1 -> s2z} 600 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2000 0 0 {name=MPS2Z W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1970 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 620 2000 0 0 {name=l306 lab=s2a1}
C {lab_pin.sym} 660 2030 0 1 {name=l307 lab=s2z}
C {lab_pin.sym} 660 2000 0 1 {name=l308 lab=vdd}
T {MPS2Z: W=0.84 L=0.15: 2x n for mobility} 700 1992 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2100 0 0 {name=MNS2Z W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2070 0 1 {name=l309 lab=s2z}
C {lab_pin.sym} 620 2100 0 0 {name=l310 lab=s2a1}
C {lab_pin.sym} 660 2130 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 660 2100 0 1 {name=l312 lab=vss}
T {MNS2Z: W=0.42 L=0.15: early tap inverter, matches the NOR of the phase path} 700 2092 0 0 0.12 0.12 {}
T {P2T: always-on pass gate s2y -> p2_t (matches the one inverter of the complement path)} 1200 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2000 0 0 {name=MNP2T W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l313 lab=s2y}
C {lab_pin.sym} 1220 2000 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 1260 2030 0 1 {name=l315 lab=p2_t}
C {lab_pin.sym} 1260 2000 0 1 {name=l316 lab=vss}
T {MNP2T: W=0.42 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 1300 1992 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2100 0 0 {name=MPP2T W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2070 0 1 {name=l317 lab=p2_t}
C {lab_pin.sym} 1220 2100 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1260 2130 0 1 {name=l319 lab=s2y}
C {lab_pin.sym} 1260 2100 0 1 {name=l320 lab=vdd}
T {MPP2T: W=0.84 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 1300 2092 0 0 0.12 0.12 {}
T {P2I: inverter s2y -> p2_i} 1800 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2000 0 0 {name=MPP2I W=0.84 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1970 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1820 2000 0 0 {name=l322 lab=s2y}
C {lab_pin.sym} 1860 2030 0 1 {name=l323 lab=p2_i}
C {lab_pin.sym} 1860 2000 0 1 {name=l324 lab=vdd}
T {MPP2I: W=0.84 L=0.25: 2x n for mobility; L = 0.25 for leakage} 1900 1992 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2100 0 0 {name=MNP2I W=0.42 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2070 0 1 {name=l325 lab=p2_i}
C {lab_pin.sym} 1820 2100 0 0 {name=l326 lab=s2y}
C {lab_pin.sym} 1860 2130 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1860 2100 0 1 {name=l328 lab=vss}
T {MNP2I: W=0.42 L=0.25: pre-driver of the complement, min W; L = 0.25 cuts leakage in power-down} 1900 2092 0 0 0.12 0.12 {}
T {P2D: inverter p2_t -> p2} 2400 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2000 0 0 {name=MPP2D W=3.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1970 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 2420 2000 0 0 {name=l330 lab=p2_t}
C {lab_pin.sym} 2460 2030 0 1 {name=l331 lab=p2}
C {lab_pin.sym} 2460 2000 0 1 {name=l332 lab=vdd}
T {MPP2D: W=3.0 L=0.25: W = 3 n: the rise (switch turn-on) aligns with pb falling within 0.2 ns; L = 0.25 for leakage} 2500 1992 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2100 0 0 {name=MNP2D W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2070 0 1 {name=l333 lab=p2}
C {lab_pin.sym} 2420 2100 0 0 {name=l334 lab=p2_t}
C {lab_pin.sym} 2460 2130 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2460 2100 0 1 {name=l336 lab=vss}
T {MNP2D: W=1.0 L=0.25: driver: 4 tgate NMOS gates + 50 fF wire (~0.1 pF), edges ~1.4 ns; L = 0.25: leakage in pd 10x below L = 0.15} 2500 2092 0 0 0.12 0.12 {}
T {P2BD: inverter p2_i -> p2b} 3000 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 2000 0 0 {name=MPP2BD W=2.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 1970 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 3020 2000 0 0 {name=l338 lab=p2_i}
C {lab_pin.sym} 3060 2030 0 1 {name=l339 lab=p2b}
C {lab_pin.sym} 3060 2000 0 1 {name=l340 lab=vdd}
T {MPP2BD: W=2.0 L=0.25: 2x n for mobility; L = 0.25 for leakage} 3100 1992 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 2100 0 0 {name=MNP2BD W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 2070 0 1 {name=l341 lab=p2b}
C {lab_pin.sym} 3020 2100 0 0 {name=l342 lab=p2_i}
C {lab_pin.sym} 3060 2130 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 3060 2100 0 1 {name=l344 lab=vss}
T {MNP2BD: W=1.0 L=0.25: driver: 4 tgate PMOS gates + 50 fF wire (~0.12 pF), edges ~1.2 ns; L = 0.25 for leakage in pd} 3100 2092 0 0 0.12 0.12 {}
T {P2ET: always-on pass gate s2z -> p2e_t (matches the one inverter of the complement path)} 0 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2400 0 0 {name=MNP2ET W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2370 0 1 {name=l345 lab=s2z}
C {lab_pin.sym} 20 2400 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 60 2430 0 1 {name=l347 lab=p2e_t}
C {lab_pin.sym} 60 2400 0 1 {name=l348 lab=vss}
T {MNP2ET: W=0.42 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 100 2392 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2500 0 0 {name=MPP2ET W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2470 0 1 {name=l349 lab=p2e_t}
C {lab_pin.sym} 20 2500 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 60 2530 0 1 {name=l351 lab=s2z}
C {lab_pin.sym} 60 2500 0 1 {name=l352 lab=vdd}
T {MPP2ET: W=0.84 L=0.15: always-on pass gate, min size: its delay matches the complement path inverter, so p and pb edges align} 100 2492 0 0 0.12 0.12 {}
T {P2EI: inverter s2z -> p2e_i} 600 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2400 0 0 {name=MPP2EI W=0.84 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l354 lab=s2z}
C {lab_pin.sym} 660 2430 0 1 {name=l355 lab=p2e_i}
C {lab_pin.sym} 660 2400 0 1 {name=l356 lab=vdd}
T {MPP2EI: W=0.84 L=0.25: 2x n for mobility; L = 0.25 for leakage} 700 2392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2500 0 0 {name=MNP2EI W=0.42 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2470 0 1 {name=l357 lab=p2e_i}
C {lab_pin.sym} 620 2500 0 0 {name=l358 lab=s2z}
C {lab_pin.sym} 660 2530 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 660 2500 0 1 {name=l360 lab=vss}
T {MNP2EI: W=0.42 L=0.25: pre-driver of the complement, min W; L = 0.25 cuts leakage in power-down} 700 2492 0 0 0.12 0.12 {}
T {P2ED: inverter p2e_t -> p2e} 1200 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2400 0 0 {name=MPP2ED W=3.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l362 lab=p2e_t}
C {lab_pin.sym} 1260 2430 0 1 {name=l363 lab=p2e}
C {lab_pin.sym} 1260 2400 0 1 {name=l364 lab=vdd}
T {MPP2ED: W=3.0 L=0.25: W = 3 n: the rise (switch turn-on) aligns with pb falling within 0.2 ns; L = 0.25 for leakage} 1300 2392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2500 0 0 {name=MNP2ED W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2470 0 1 {name=l365 lab=p2e}
C {lab_pin.sym} 1220 2500 0 0 {name=l366 lab=p2e_t}
C {lab_pin.sym} 1260 2530 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1260 2500 0 1 {name=l368 lab=vss}
T {MNP2ED: W=1.0 L=0.25: driver: 4 tgate NMOS gates + 50 fF wire (~0.1 pF), edges ~1.4 ns; L = 0.25: leakage in pd 10x below L = 0.15} 1300 2492 0 0 0.12 0.12 {}
T {P2EBD: inverter p2e_i -> p2eb} 1800 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2400 0 0 {name=MPP2EBD W=2.0 L=0.25 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2370 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 1820 2400 0 0 {name=l370 lab=p2e_i}
C {lab_pin.sym} 1860 2430 0 1 {name=l371 lab=p2eb}
C {lab_pin.sym} 1860 2400 0 1 {name=l372 lab=vdd}
T {MPP2EBD: W=2.0 L=0.25: 2x n for mobility; L = 0.25 for leakage} 1900 2392 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2500 0 0 {name=MNP2EBD W=1.0 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2470 0 1 {name=l373 lab=p2eb}
C {lab_pin.sym} 1820 2500 0 0 {name=l374 lab=p2e_i}
C {lab_pin.sym} 1860 2530 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1860 2500 0 1 {name=l376 lab=vss}
T {MNP2EBD: W=1.0 L=0.25: driver: 4 tgate PMOS gates + 50 fF wire (~0.12 pF), edges ~1.2 ns; L = 0.25 for leakage in pd} 1900 2492 0 0 0.12 0.12 {}

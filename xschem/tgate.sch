v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 0 80 0 {lab=a}
N 80 -180 80 0 {lab=a}
N 80 -180 170 -180 {lab=a}
N 80 0 80 180 {lab=a}
N 80 180 170 180 {lab=a}
N 320 0 440 0 {lab=b}
N 320 -180 320 0 {lab=b}
N 230 -180 320 -180 {lab=b}
N 320 0 320 180 {lab=b}
N 230 180 320 180 {lab=b}
N 80 280 200 280 {lab=en}
N 200 220 200 280 {lab=en}
N 80 -280 200 -280 {lab=enb}
N 200 -280 200 -220 {lab=enb}
N 200 -180 200 -40 {lab=vdd}
N 200 40 200 180 {lab=vss}
T {tgate: CMOS transmission gate a <-> b, on while en = 1 / enb = 0. One fixed cell, NMOS W 5, PMOS W 10: no instance parameters (its layout is this size).} -100 -440 0 0 0.2 0.2 {}
T {Bodies: NMOS to vss, PMOS to vdd. lvt pair: at mid-supply (0.81 V at 1.62 V) both devices keep Vgs - Vt headroom;
Ron <= 2 kOhm at ss, -20 C, 1.62 V needs W >= 5 / 10 (2 / 4 gave 5.2 kOhm there).} -100 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 3 0 {name=MN W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {MN: nfet_01v8_lvt W=5 L=0.15: minimum L, lowest Ron per gate charge.
Ron at vdd/2 (benches/tgate.sp): 0.46 kOhm tt, 1.62 kOhm ss_cold
against the 2 kOhm target at ss, -20 C, 1.62 V; sized on the clkgen
bench: 2 / 4 gave 1.25 kOhm tt, 5.2 kOhm ss_cold; 4 / 8 2.18 kOhm ss_cold} 360 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 3 1 {name=MP W=10 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
T {MP: pfet_01v8_lvt W=10 L=0.35: L = 0.35 is the kit's shortest
pfet_01v8_lvt model bin (no model at 0.15); W twice the NMOS's
for hole mobility, flat Ron over the swing} 360 -270 0 0 0.15 0.15 {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=a}
C {iopin.sym} 440 0 0 0 {name=p2 lab=b}
C {ipin.sym} 80 280 0 0 {name=p3 lab=en}
C {ipin.sym} 80 -280 0 0 {name=p4 lab=enb}
C {iopin.sym} -40 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -40 340 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 200 -40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 40 0 1 {name=l2 lab=vss}

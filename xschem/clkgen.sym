v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 -70 140 70 140 {}
L 4 -70 -140 -70 140 {}
L 4 70 -140 70 140 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=vdd dir=inout}
L 4 -90 -110 -70 -110 {}
T {vdd} -65 -116 0 0 0.15 0.15 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=vss dir=inout}
L 4 -90 -90 -70 -90 {}
T {vss} -65 -96 0 0 0.15 0.15 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=clk dir=in}
L 4 -90 -70 -70 -70 {}
T {clk} -65 -76 0 0 0.15 0.15 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=pd dir=in}
L 4 -90 -50 -70 -50 {}
T {pd} -65 -56 0 0 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=p1 dir=out}
L 4 -90 -30 -70 -30 {}
T {p1} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=p1b dir=out}
L 4 -90 -10 -70 -10 {}
T {p1b} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=p2 dir=out}
L 4 -90 10 -70 10 {}
T {p2} -65 4 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=p2b dir=out}
L 4 -90 30 -70 30 {}
T {p2b} -65 24 0 0 0.15 0.15 {}
B 5 -92.5 47.5 -87.5 52.5 {name=p1e dir=out}
L 4 -90 50 -70 50 {}
T {p1e} -65 44 0 0 0.15 0.15 {}
B 5 -92.5 67.5 -87.5 72.5 {name=p1eb dir=out}
L 4 -90 70 -70 70 {}
T {p1eb} -65 64 0 0 0.15 0.15 {}
B 5 -92.5 87.5 -87.5 92.5 {name=p2e dir=out}
L 4 -90 90 -70 90 {}
T {p2e} -65 84 0 0 0.15 0.15 {}
B 5 -92.5 107.5 -87.5 112.5 {name=p2eb dir=out}
L 4 -90 110 -70 110 {}
T {p2eb} -65 104 0 0 0.15 0.15 {}
T {@symname} -65 -160 0 0 0.2 0.2 {}
T {@name} -65 145 0 0 0.2 0.2 {}

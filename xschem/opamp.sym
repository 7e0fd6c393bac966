v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 57.5 -37.5 62.5 {name=ib dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=pd dir=in}
B 5 17.5 57.5 22.5 62.5 {name=ratio dir=in}
L 4 -60 -40 -60 40 {}
L 4 -60 -40 60 0 {}
L 4 -60 40 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -40 33 -40 60 {}
L 4 40 7 40 60 {}
L 4 20 13 20 60 {}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 10 0 0 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {vdd} 4 -72 0 0 0.12 0.12 {}
T {vss} 4 48 0 0 0.12 0.12 {}
T {inp} -76 -32 0 0 0.12 0.12 {}
T {inn} -76 8 0 0 0.12 0.12 {}
T {out} 84 -12 0 0 0.12 0.12 {}
T {ib} -36 48 0 0 0.12 0.12 {}
T {pd} 44 48 0 0 0.12 0.12 {}
T {ratio} 22 38 0 0 0.12 0.12 {}

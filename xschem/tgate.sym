v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=a dir=inout}
L 4 -80 -50 -60 -50 {}
T {a} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=b dir=inout}
L 4 -80 -30 -60 -30 {}
T {b} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in}
L 4 -80 -10 -60 -10 {}
T {en} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=enb dir=in}
L 4 -80 10 -60 10 {}
T {enb} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vdd dir=inout}
L 4 -80 30 -60 30 {}
T {vdd} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
L 4 -80 50 -60 50 {}
T {vss} -55 44 0 0 0.15 0.15 {}
T {@symname} -55 -100 0 0 0.2 0.2 {}
T {@name} -55 85 0 0 0.2 0.2 {}

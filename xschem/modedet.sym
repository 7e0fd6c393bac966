v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=mode dir=in}
L 4 -80 40 -60 40 {}
T {mode} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=pd dir=out}
L 4 60 0 80 0 {}
T {pd} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=bpsel dir=out}
L 4 60 20 80 20 {}
T {bpsel} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=bpselb dir=out}
L 4 60 40 80 40 {}
T {bpselb} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=lpsel dir=out}
L 4 60 60 80 60 {}
T {lpsel} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=lpselb dir=out}
L 4 60 80 80 80 {}
T {lpselb} 55 74 0 1 0.2 0.2 {}
T {@symname} -50 -45 0 0 0.25 0.25 {}
T {@name} -50 105 0 0 0.2 0.2 {}

* test case for scripts/wires.tcl: a macro's extraction in Magic's form,
* written for the unit tests (tests/wires.test)
.subckt volbiq vdd vss bp vg1
X0 bp vg1 vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=1
C0 bp vss 2.5f
C1 bp vg1 1.0f
C2 vg1 vss 3f $ **FLOATING
C3 x vg1 0.5f
C4 opamp_0.tail vg1 0.25f
.ends

* test case for scripts/wires.tcl: a leaf's own extraction (sccore)
.subckt sccore vdd vss bp vg1
C0 bp vss 1.0f
C1 vg1 vss 2f
C2 x vg1 0.5f
C3 bp vg1 0.8f
.ends

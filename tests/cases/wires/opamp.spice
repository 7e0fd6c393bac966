* test case for scripts/wires.tcl: a leaf's own extraction (opamp)
.subckt opamp vdd vss inp inn out
C0 out vss 0.5f
C1 tail inn 0.2f
.ends

* test case for scripts/wires.tcl: macro.spice's capacitors in the other order
.subckt volbiq vdd vss bp vg1
C4 opamp_0.tail vg1 0.25f
C3 vg1 x 0.5f
C2 vg1 vss 3f
C1 vg1 bp 1.0f
C0 vss bp 2.5f
.ends

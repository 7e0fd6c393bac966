* test case for scripts/wires.tcl: a capacitor line with no value
.subckt volbiq vdd vss bp
C0 bp vss
.ends

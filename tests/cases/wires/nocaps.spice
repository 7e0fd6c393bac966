* test case for scripts/wires.tcl: an extraction with no capacitor
.subckt volbiq vdd vss bp
X0 bp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends

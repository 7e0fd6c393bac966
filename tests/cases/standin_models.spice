* Stand-in device models for the unit tests of bench::core_caps (tests only,
* never the IP): a MIM of 2 fF/um2 on (w + 0.15)(l + 0.15), as the kit's
* cap_mim_m3_1 at typical; each MOS a level-1 device of the default W = L (W/L = 1) with no
* capacitance (about 2 kOhm on at mid-supply, off below its 0.4 V threshold).
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*(w+0.15)*(l+0.15)}
.ends
.model nsw nmos level=1 vto=0.4 kp=1e-3
.model psw pmos level=1 vto=-0.4 kp=1e-3
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
m1 d g s b nsw
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
m1 d g s b psw
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m1 d g s b nsw
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
m1 d g s b psw
.ends

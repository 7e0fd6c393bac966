* volbiq: the whole filter (architecture section 2). Pins as the plan's table:
* agnd is vdd/2 from the system's reference; in from a 1 kOhm source; out drives
* 1 pF and is high-impedance in power-down; clk CMOS; mode: high operate, mid
* test (out = lp), low power-down; trim3..0 static CMOS, damping 18 + code units;
* ratio static CMOS: low f0 = fclk/50.27, high f0 = fclk/25.13 (architecture
* section 10), with the same trim code.
* Include after spice/wires.spice, spice/biquad.spice and the leaf cells
* (sccore, opamp, tgate, clkgen, bias, modedet).
.subckt volbiq vdd vss agnd in out clk mode trim0 trim1 trim2 trim3 ratio
* mode pin -> pd (active high), output selects
xmd   vdd vss mode pd bpsel bpselb lpsel lpselb modedet
* two-phase non-overlapping clock with early phases; stopped (phases low) in pd
xck   vdd vss clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb clkgen
* beta-multiplier bias: 5 uA to each op-amp; off in pd
xbias vdd vss pd ib1 ib2 bias
xbq   vdd vss agnd in bp lp p1 p1b p2 p2b p1e p1eb p2e p2eb
+     trim0 trim1 trim2 trim3 ratio ib1 ib2 pd biquad
* output mux: bp in operate, lp in test, both open in power-down (out high-Z).
* tgate: one fixed cell, NMOS W 5 / PMOS W 10 as the core's switches: Ron 0.5-1.6 kOhm, so the 1 pF pin settles in ns; the mux
* adds little to the op-amps' load (its gate area is small beside Cl).
xmbp  bp out bpsel bpselb vdd vss tgate
xmlp  lp out lpsel lpselb vdd vss tgate
* agnd decoupling: 4 MIMs of 25 x 25 um, about 5 pF in all, against the
* switches' charge kick on agnd (each branch resets to agnd every clock).
* Repeated instances, no m=.
xcag1 agnd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcag2 agnd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcag3 agnd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcag4 agnd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* the wires between the blocks (floorplan estimate, spice/wires.spice; vg1
* and vg2 are in spice/biquad.spice)
CW_bp   bp     vss {cw_bp}
CW_lp   lp     vss {cw_lp}
CW_p1   p1     vss {cw_p1}
CW_p1b  p1b    vss {cw_p1b}
CW_p2   p2     vss {cw_p2}
CW_p2b  p2b    vss {cw_p2b}
CW_p1e  p1e    vss {cw_p1e}
CW_p1eb p1eb   vss {cw_p1eb}
CW_p2e  p2e    vss {cw_p2e}
CW_p2eb p2eb   vss {cw_p2eb}
CW_ib1  ib1    vss {cw_ib1}
CW_ib2  ib2    vss {cw_ib2}
CW_pd   pd     vss {cw_pd}
CW_bs   bpsel  vss {cw_sel}
CW_bsb  bpselb vss {cw_sel}
CW_ls   lpsel  vss {cw_sel}
CW_lsb  lpselb vss {cw_sel}
CW_out  out    vss {cw_out}
CW_clk  clk    vss {cw_clk}
CW_mode mode   vss {cw_mode}
.ends volbiq

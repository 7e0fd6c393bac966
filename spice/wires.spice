* wires: the estimated loads of the wires between the drawn leaves, from the
* floorplan (README, "Floorplan"). The leaves are extracted (their own wiring
* is in their netlists); the levels above are not drawn, so each wire between
* blocks is one capacitor to vss here, its length taken from the floorplan's
* block positions and pins (Manhattan, along the channels) and its capacitance
* per um from Magic's sky130A extraction rules, to substrate:
*   m2 0.3 um: 0.3 x 17.50 + 2 x 37.76 = 80.8 aF/um
*   m3 0.3 um: 0.3 x 12.37 + 2 x 40.99 = 85.7 aF/um
*   m4 0.4 um: 0.4 x  8.42 + 2 x 36.68 = 76.7 aF/um
*   m5 1.6 um: 1.6 x  6.32 + 2 x 38.85 = 87.8 aF/um (met5's least width; over
*              the core, where m4 tracks lie below)
* Coupling to the wires crossed is not in these figures (a crossing of m5
* over a 1.4 um m4 track is about 2 um2, a tenth of a fF). Included by every
* deck that instantiates biquad or volbiq, and by the integ and opamp_pm decks.
*
* Virtual grounds, each a straight drop from its metal4 bus in the core to its
* op-amp's inn, on m5: vg1 from y 40.9 to -31.7 at x 98.0, 72.6 um; vg2 from
* y 34.9 to -31.7 at x 220.0, 66.6 um: 72.6 x 87.8 = 6.38 fF, 66.6 x 87.8 = 5.85 fF.
.param cw_vg1 = 6.4f  cw_vg2 = 5.9f
* bp: A's out (-76.0, -28.6) up the core's left side, m4 57.1 um, and along
* y 28.5 to the bus's left end, m4 52.5 um; from the bus at x 131.5 down
* through the core's lower part, m5 40.0 um, and between clkgen and bias to
* the output mux, m4 88.5 + 14.5 um:
* m4 212.6 um x 76.7 = 16.31 fF, m5 40.0 um x 87.8 = 3.51 fF: 19.8 fF.
.param cw_bp = 19.8f
* lp: B's out (394.0, -28.6) up to the channel under the core, m4 14.6 um,
* left along it to x 222, m2 172.0 um, up into the lp bus's right end, m5
* 41.3 um; from the bus at x 133.5 down through the core, m5 38.8 um, and
* beside bp to the mux, m4 86.5 + 12.5 um:
* m4 113.6 x 76.7 = 8.71, m2 172.0 x 80.8 = 13.90, m5 80.1 x 87.8 = 7.03: 29.6 fF.
.param cw_lp = 29.6f
* The eight clock lines: m4 risers from clkgen's top edge (y -16.5, its lines
* facing up) to each core line (y -5.0 - 0.9 k), 11.5 down to 5.2 um, x 76.7:
.param cw_p1 = 0.9f  cw_p1b = 0.8f  cw_p2 = 0.7f  cw_p2b = 0.7f
.param cw_p1e = 0.6f cw_p1eb = 0.5f cw_p2e = 0.5f cw_p2eb = 0.4f
* ib1: bias (170.3, -30.2) up m3 16.7, along the channel m2 66.2, down m3 18.1
* to A's ib (104.1, -31.6): 34.8 x 85.7 + 66.2 x 80.8 = 2.98 + 5.35 = 8.3 fF.
* ib2: bias (165.1, -31.4) up m3 17.9, m2 48.8, down m3 18.1 to B's ib
* (213.9, -31.6): 36.0 x 85.7 + 48.8 x 80.8 = 3.09 + 3.94 = 7.0 fF.
.param cw_ib1 = 8.3f  cw_ib2 = 7.0f
* pd: one tree from modedet's pd to clkgen, bias, A and B: a trunk up the
* channel at x 132.5 (85.2 um), modedet's and clkgen's stubs (11.3, 13.6),
* the run along the channel from A's pd to B's pd (115.4) and the drops to A,
* B and bias (16.1, 16.1, 21.9): 279.6 um m2 x 80.8 = 22.6 fF.
.param cw_pd = 22.6f
* The output mux beside modedet: each select 4 um of m2, 0.3 fF; out from
* the mux to the block's bottom edge, m4 38.1 um x 76.7 = 2.9 fF.
.param cw_sel = 0.3f  cw_out = 2.9f
* The pins clk and mode from the block's bottom edge: m4 64.2 um to clkgen
* (4.9 fF) and 44.6 um to modedet (3.4 fF). agnd is not loaded here: its
* wires sit on 5 pF of decoupling.
.param cw_clk = 4.9f  cw_mode = 3.4f

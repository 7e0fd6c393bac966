# The macro's placement and wiring (planned, not drawn)

Worked out for issue 15 from the final leaves' GDS (build/layout/*.gds after
`make layout` at fa4b0b7: outlines, pin shapes, and which metals each leaf
uses); layout/volbiq.tcl is not written yet. Coordinates in um, in sccore's
own (the macro's origin), x right, y up. Magic's orientations checked on
clkgen: `90` maps (x, y) to (y, -x), `180` to (-x, -y), `v` to (x, -y).

## What the leaves leave free
- metal4: free in every leaf but the op-amp's capacitor region (its local
  y > 42) and sccore's upper channel and array (y > 37).
- metal5: free in every leaf but sccore's array straps (y >= 37). vg1's
  strap is x 109.2-110.8 down to y 47, vg2's x 222.4-224.0 down to y 39.
- Rails: every leaf's vdd and vss are metal1 lines 0.6 um wide that reach
  both side edges, so each is extended outside its leaf on metal1 to a via
  stack in free space.

## Placement
| block | orientation, origin | outline |
|---|---|---|
| sccore | 0, (0, 0) | x -140.7..242.3, y -20.5..177.2 |
| opamp A | 180, (118.5, -32.0) | x -78.6..118.2, y -153.5..-31.9; inn's metal2 ends at x 110.5, y -47.1 |
| opamp B | v, (214.7, -32.0) | x 215.0..411.8, y -153.5..-31.9; inn from x 222.7, y -47.1 |
| clkgen | 90, (134.5, -33.3) | x 134.4..158.1, y -91.1..-33.0; phase stubs up at x 142.6 .. 149.9 |
| modedet | 0, (162.3, -62.5) | x 162.0..199.1, y -67.4..-34.0 |
| bias | 0, (130.7, -120.3) | x 125.0..195.2, y -131.8..-96.0 |
| mux | tgate 0 at (201.5, -100) and `h` at (207.9, -100) | x 201.5..207.9, y -100..-84.45 |
| agnd MIMs | 4 x 25 x 25 on one metal3 plate | x -141..-85, y -119..-63 |

Outline x -158..425, y -170..177.2 (0.202 mm2). Pins: left side vdd, vss
(metal5 straps' ends), agnd (metal3, y 35.9), in (34.7), trim0..3 and ratio
(sccore's metal3 lines extended, y -12.2 .. -19.4); bottom side clk (metal4,
x 120), mode (165.5), out (205.6).

## Wires (horizontal metal3 or metal5, vertical metal4, vg on metal5)
- vg1, vg2: metal5 straight down from the straps to y -43.6, via4, via3,
  metal3, via2 onto inn at x 110.0 and 223.2 (no other wire within 10 um).
- Clock lines: eight metal4 risers from clkgen's stubs (x 142.6-149.9, 0.9
  pitch, via3s staggered) straight up to sccore's lines at y -5.0 .. -11.3,
  which all span x -94.9..158.1.
- bp: A's out (x -64.0) up on metal4 to the bp bus (y 33.5); a second riser at
  x 124 down to y -80, metal5 to the mux at x 202.2.
- lp: B's out (x 397.2) up to a channel track (metal3, y -27.5), to x 211.2,
  metal4 up to the lp bus (y 32.3) and down to the mux (y -80).
- agnd: sccore's plane extended left on metal3 to the pin; metal4 down at
  x -146 to the MIMs' top plates; a channel track (metal3, y -30.8) to drops
  at x 106.0 and 227.2 onto the op-amps' inp.
- in: metal4 at y 34.7 from sccore's in pad (46.6) to x -142, metal3 to the pin.
- ratio: sccore's line extended left to the pin; metal4 drops at x -72 to A's
  ratio and at x 240.5, a channel track (y -29.5) and x 404.5 to B's.
- pd, ib1, ib2: metal5 at y -54 (pd, x 113.3..219.9) and -58 (ib1 x
  116.1..150, ib2 x 154..217.1), metal4 drops to each pin.
- Selects: modedet's right-edge stubs extended on metal3 to metal4 drops at
  x 199.8, 200.6 (bp gate) and 208.6, 209.6 (lp gate).
- Supplies: metal4 straps on the left (vss x -158..-155, vdd -154..-151) and
  right (vdd 416..419, vss 420..423), metal5 straps along the bottom (vss y
  -162..-159, vdd -167..-164), each middle block's stack dropping on metal4.

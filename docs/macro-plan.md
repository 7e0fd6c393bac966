# The macro's placement and wiring

Worked out for issue 15 from the final leaves' GDS (outlines, pin shapes,
and which metals each leaf uses) and drawn by layout/volbiq.tcl, whose
lines follow this page; where the drawing departs from the first plan (commit
cd632c0), the reason is given. Coordinates in um, in sccore's own frame (the
macro's origin), x right, y up. Magic's orientations: `90` maps (x, y) to
(y, -x), `180` to (-x, -y), `v` to (x, -y), `h` to (-x, y).

## What the leaves leave free
- metal4: free in every leaf but the op-amp's capacitor region (its local
  y > 42) and sccore's upper channel and array (y > 37).
- metal5: free in every leaf but sccore's array straps (y >= 37). vg1's
  strap is x 109.2-110.8 down to y 47, vg2's x 222.4-224.0 down to y 39.
- Rails: sccore's, clkgen's, modedet's and the gate's vdd and vss are
  metal1 lines that reach both side edges; the op-amp's vss rail (1.2 um)
  reaches both, its lower vdd bar (y 18.6-19.2 local) its right edge only;
  the bias's vdd reaches its right edge, its vss its left.

## Placement
| block | orientation, origin | outline |
|---|---|---|
| sccore | 0, (0, 0) | x -140.7..242.3, y -20.5..177.2 |
| opamp A | 180, (118.5, -32.0) | x -78.6..118.2, y -153.5..-31.9; inn's metal2 ends at x 110.5, y -47.075 |
| opamp B | v, (214.7, -32.0) | x 215.0..411.8, y -153.5..-31.9; inn from x 222.7, y -47.075 |
| clkgen | 90, (134.5, -33.3) | x 134.4..158.1, y -91.1..-33.0; phase stubs up at x 142.6 .. 149.9 |
| modedet | 0, (162.3, -62.5) | x 162.0..199.1, y -67.4..-34.0 |
| bias | 0, (130.7, -120.3) | x 125.0..195.2, y -131.8..-96.0 |
| mux | tgate 0 at (201.5, -100) and `h` at (207.9, -100) | x 201.5..207.9, y -100..-84.45 |
| agnd MIMs | 2 x 2 of 25 x 25 um, the left column mirrored | x -140.9..-86.1, y -117.7..-64.3 |

Outline x -158..423, y -167..177.2 (581.0 x 344.2 um, 0.200 mm2). Pins:
left side vdd, vss (the metal5 straps' ends), agnd (metal3, y 35.9), in
(34.7), trim0..3 and ratio (sccore's metal3 lines extended, y -12.2 ..
-19.4); bottom side clk (metal4, x 120), mode (165.5), out (205.6).

## Wires (horizontal metal3 or metal5, vertical metal4, vg on metal5)
- vg1, vg2: metal5 straight down from the straps to the op-amps' inn, via4,
  via3 and via2 stacked at x 110.0 and 223.2, y -47.075. The nearest other
  wires are agnd's drops 4 um away and the power-down line's ends 1.8 um
  away, neither of which swings in operation.
- Clock lines: eight metal4 risers 0.4 um wide from clkgen's stubs (x
  142.6-149.9, 0.9 um pitch) straight up to sccore's lines at y -5.0 ..
  -11.3, each with one via3 at each end (bare 0.4 um contacts on the 0.4 um
  lines, no pads, so the 0.9 um pitch holds).
- bp: A's out (x -64.0) up on metal4 into the bp bus (y 33.5); from the
  bus's right end (x 155) down to a channel track (metal3, y -26.0), along
  it to x 202.2, and down on metal4 beside modedet to the bp gate's a. The
  first plan took bp down at x 124 and along metal5 at y -80 over clkgen's
  phase lines, and its route would have met clk's; the channel keeps it off
  every other block.
- lp: B's out (x 397.2) up to a channel track (metal3, y -27.5), to x 211.2,
  metal4 up into the lp bus (y 32.3) and down to the lp gate's a.
- agnd: sccore's agnd track extended left on metal3 to the pin; a metal4
  drop at x -146 to the channel's track (metal3, y -30.8), which runs right
  to drops at x 106.0 and 227.2 onto the op-amps' inp, and a metal4 bar from
  it down the MIMs' middle gap that joins their four top plates (each MIM's
  generator draws a bottom-plate strip on one side: the left column is
  mirrored so that no strip lies in the gap).
- in: metal3 at y 34.7 from sccore's in pad to the pin (the plan's metal4
  was not needed: the track is free of metal3 all the way).
- ratio: sccore's line extended left to the pin; a metal4 drop at x -72 to
  A's ratio, and at x 240.5 a drop to a channel track (y -29.5), to x 404.5
  and down to B's.
- pd, ib1, ib2: metal5 at y -54 (pd, x 113.3..219.9) and -58 (ib1 x
  116.1..150, ib2 154..217.1), via stacks onto A's and B's pins, metal4
  drops to clkgen (x 140.5), modedet (197.5) and the bias (190.0; ib1 at
  150, ib2 at 154).
- Selects: modedet's right-edge stubs extended on metal3 to metal4 drops at
  x 199.8, 200.6 (bp gate) and 208.6, 209.6 (lp gate).
- out: the gates' b joined on metal2 under them, metal4 down to the pin.
- clk: clkgen's clk stub extended down out of its bottom edge, metal3 at
  y -93.0 to x 120, metal4 down between A and the bias to the pin.
- mode: metal4 up through the bias to modedet's mode stub.
- Supplies: metal4 straps on the left (vss x -158..-155, vdd -154..-151) and
  right (vdd 416..419, vss 420..423), metal5 straps along the bottom (vss y
  -162..-159, vdd -167..-164). sccore's and the op-amps' rails run out of
  their sides on metal1 to stacks on the side straps; clkgen's three rails
  out of its bottom edge, modedet's, the bias's and the mux's out of their
  sides (the mux's vss under the lp gate: B's capacitor metal stands 0.3 um
  from a stack beside it), each to a stack and a metal4 drop onto its bottom
  strap.

# volbiq layout: the whole filter as one macro (architecture section 13,
# design review M1-M5). The drawn leaves placed as subcells, the output mux's
# two gates, the four agnd MIMs, and the wires between blocks, each a line
# of this script. Run by `make layout` after the leaves (their .mag files in
# build/layout are the subcells):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/volbiq.tcl
# It writes build/layout/volbiq.mag, volbiq_mim.mag, volbiq.gds and
# volbiq.lef (never committed).
#
# Coordinates in um, in sccore's own frame (the macro's origin), x right, y
# up. Placement (docs/macro-plan.md; Magic's orientations: `180` maps a
# leaf's (x, y) to (-x, -y), `v` to (x, -y), `90` to (y, -x), `h` to (-x, y)):
#   sccore   0    at (0, 0)          x -140.7..242.3, y -20.5..177.2
#   opamp A  180  at (118.5, -32)    x -78.6..118.2,  y -153.5..-31.9
#   opamp B  v    at (214.7, -32)    x 215.0..411.8,  y -153.5..-31.9
#   clkgen   90   at (134.5, -33.3)  x 134.4..158.1,  y -91.1..-33.0
#   modedet  0    at (162.3, -62.5)  x 162.0..199.1,  y -67.4..-34.0
#   bias     0    at (130.7, -120.3) x 125.0..195.2,  y -131.8..-96.0
#   mux      tgate 0 at (201.5, -100) (bp) and h at (207.9, -100) (lp),
#            abutted: x 201.5..207.9, y -100..-84.45
#   MIMs     2 x 2 of 25 x 25 um, x -140.9..-86.1, y -117.7..-64.3
# The channel between the core and the row below (y -20.5..-31.9) carries
# the horizontal metal3 tracks; vertical runs are metal4, the virtual
# grounds and the long bias and power-down lines metal5.
# Outline x -158..423, y -167..177.2. Pins (labelled on metal at the
# boundary): left side vdd, vss (metal5 straps), agnd, in, trim0..3, ratio
# (metal3); bottom side clk, mode, out (metal4).

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the leaves' scripts wrote theirs beside them
foreach f [glob -nocomplain volbiq.mag volbiq_*.mag volbiq.gds volbiq.lef] { file delete $f }
foreach leaf {sccore opamp clkgen modedet bias tgate} {
    if {![file exists $leaf.mag]} { error "volbiq: build/layout/$leaf.mag is missing (draw the leaves first)" }
}

units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 v2 v3 hw vw net_label port_label
# Vias: v2, v3 (scripts/magic_draw.tcl) with their pads at a line's end;
# v2c, v3c the contact alone, onto a line at least 0.4 um wide; v4 a via4
# with metal5 1.6 um square (via4 0.8 with metal4 0.19 and metal5 0.31 past it).
proc v2c {x y} { c via2 $x $y 0.4 0.4 }
proc v3c {x y} { c via3 $x $y 0.4 0.4 }
proc v4 {x y} {
    r m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    c via4 $x $y 1.18 1.18
}
# A rail's stack from metal1 up to metal4: via1 at x (on the rail), via2
# 0.8 um right of it, via3 1.6 um right, each with its pads.
proc rail_up {x y} {
    v1 $x $y
    r m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 1.1}] [expr {$y + 0.3}]
    c via2 [expr {$x + 0.8}] $y 0.4 0.4
    r m3 [expr {$x + 0.5}] [expr {$y - 0.3}] [expr {$x + 1.9}] [expr {$y + 0.3}]
    v3 [expr {$x + 1.6}] $y
}

# ---- the agnd capacitors: the kit's MIM, 25 x 25 um --------------------------------------
# Each has a metal4 strip on its bottom plate at one side (the generator's);
# the left column is mirrored so that the two columns' top plates face each
# other across a gap that holds no strip, where one metal4 bar joins them.
load volbiq_mim
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 25 l 25 bconnect 0}]
save volbiq_mim
load volbiq
units internal

# ---- the leaves, placed ------------------------------------------------------------------------
proc place {cell orient x y} { getcell $cell $orient child 0 0 parent [um $x] [um $y] }
place sccore  0   0     0
place opamp   180 118.5 -32     ;# A: inn under vg1's strap, out at the left
place opamp   v   214.7 -32     ;# B: inn under vg2's strap, out at the right
place clkgen  90  134.5 -33.3   ;# phase stubs up, under the core's clock lines
place modedet 0   162.3 -62.5
place bias    0   130.7 -120.3
place tgate   0   201.5 -100    ;# bp to out
place tgate   h   207.9 -100    ;# lp to out
foreach {cx cy o} {-127.5 -77 h  -99.5 -77 0  -127.5 -105 h  -99.5 -105 0} { place volbiq_mim $o $cx $cy }

# ---- supplies ------------------------------------------------------------------------------------
# metal5 straps along the bottom, the pins at their left ends; metal4 straps
# up the left (for sccore, opamp A, the MIMs) and right (opamp B) sides.
hw m5 -158 423 -160.5 3.0        ;# vss
hw m5 -158 423 -165.5 3.0        ;# vdd
vw m4 -156.5 -162 -3.0 3.0       ;# vss, left
vw m4 -152.5 -167 16.0 3.0       ;# vdd, left
vw m4 417.5 -167 -50.0 3.0       ;# vdd, right
vw m4 421.5 -162 -32.0 3.0       ;# vss, right
foreach {x y} {-156.5 -160.5  -152.5 -165.5  417.5 -165.5  421.5 -160.5} { c via4 $x $y 2.6 2.6 }
# sccore: its rails (metal1, 0.6) run out of its left side to the straps
hw m1 -158 -140.4 -3.7 0.6    ; rail_up -157.6 -3.7
hw m1 -154 -140.4 15.4 0.6    ; rail_up -153.6 15.4
# opamp A: vss rail (y -33.2..-32.0) and the lower vdd bar (y -50.9) out of its left side
hw m1 -158 -78.5 -32.6 1.2    ; rail_up -157.6 -32.6
hw m1 -154 -77.1 -50.9 0.6    ; rail_up -153.6 -50.9
# opamp B: the same out of its right side
hw m1 411.7 423 -32.6 1.2     ; rail_up 420.4 -32.6
hw m1 410.3 419 -50.9 0.6     ; rail_up 416.4 -50.9
# The middle blocks: a stack on each rail (via1 at x), a metal4 drop 0.6
# wide from its via3 to the bottom strap of its net.
proc drop {x y net} {
    rail_up $x $y
    set xs [expr {$x + 1.6}]
    set ys [expr {$net eq "vdd" ? -165.5 : -160.5}]
    vw m4 $xs [expr {$ys - 1.5}] $y 0.6
    c via4 $xs $ys 1.18 1.18
}
# clkgen (turned: its rails vertical at x 134.8 vss, 146.25 vdd, 157.7 vss)
# run 4 um down out of its bottom side
foreach x {134.8 146.25 157.7} { vw m1 $x -94.8 -90.8 0.6 }
drop 134.8 -94.5 vss ; drop 146.25 -94.5 vdd ; drop 157.7 -94.5 vss
# modedet: vdd rail (y -34.6) out of its left side; the stack on the vss
# rail (y -67.0) inside its left end
hw m1 158.9 162.3 -34.6 0.6 ; drop 159.2 -34.6 vdd
drop 162.5 -67.0 vss
# bias: vdd rail (y -96.6) out of its right side, vss out of its left
hw m1 194.9 195.7 -96.6 0.6 ; drop 195.5 -96.6 vdd
hw m1 121.3 125.3 -128.0 1.0 ; drop 121.5 -128.0 vss
# the mux's rails: vdd (y -84.95) out of its right side; vss (y -99.55)
# down from under the lp gate (opamp B's capacitors' metal4 and MIMs start
# at x 215.3, too near for a stack beside the gate)
hw m1 207.9 212.1 -84.95 0.6 ; drop 211.9 -84.95 vdd
vw m1 207.3 -102.7 -99.55 0.6 ; drop 207.3 -102.5 vss

# the MIMs' bottom plates: one metal3 plate under all four, out to the
# left vss strap on a metal3 tongue with a row of via3s
r m3 -140.93 -117.7 -86.07 -64.3
r m3 -158 -110 -140.93 -72
c via3 -156.5 -91 2.4 36

# ---- the virtual grounds: metal5, straight down from the core's straps -----------------------
# vg1: the strap (x 109.2-110.8, from y 47) down to opamp A's inn (metal2,
# y -47.075, ending at x 110.5): via4, via3, via2 stacked at x 110.0. No
# other wire runs beside it: the nearest are agnd's drop 4 um left and the
# power-down line's end 1.8 um right (both still in operation).
vw m5 110.0 -47.9 47.5 1.6
v4 110.0 -47.075 ; v3 110.0 -47.075 ; v2c 110.0 -47.075
# vg2: likewise to opamp B's inn (from x 222.7), at x 223.2
vw m5 223.2 -47.9 39.5 1.6
v4 223.2 -47.075 ; v3 223.2 -47.075 ; v2c 223.2 -47.075

# ---- agnd ---------------------------------------------------------------------------------------
# the pin: the core's agnd track (metal3, y 35.9) out to the left side; a
# metal4 drop at x -146 to the channel's track (metal3, y -30.8), which runs
# right to a drop onto each op-amp's inp (metal2, y -48.0, at x 106.0 and
# 227.2); a metal4 bar from the track down the MIMs' middle gap, joining
# their four top plates.
hw m3 -158 -122.2 35.9 0.6
v3 -146 35.9 ; vw m4 -146 -30.8 35.9 0.6 ; v3 -146 -30.8
hw m3 -146 227.2 -30.8 0.6
foreach x {106.0 227.2} { v3 $x -30.8 ; vw m4 $x -48.0 -30.8 ; v3 $x -48.0 ; v2c $x -48.0 }
v3 -113.5 -30.8 ; vw m4 -113.5 -64.3 -30.8 0.6
r m4 -114.465 -117.305 -112.535 -64.3

# ---- in, trim0..3, ratio to the left side -----------------------------------------------------
hw m3 -158 46.0 34.7 0.6                  ;# in: from the core's in pad
foreach {y x} {-12.2 -139.3  -14.0 -136.3  -15.8 -133.3  -17.6 -130.3  -19.4 -127.3} { hw m3 -158 $x $y }
# ratio to opamp A: a metal4 drop at x -72 onto its ratio stub (metal2, y -46.84)
v3c -72.0 -19.4 ; vw m4 -72.0 -46.84 -19.4 ; v3 -72.0 -46.84 ; v2c -72.0 -46.84
# to opamp B: from the core line's right end down to the channel (y -29.5),
# along it to x 404.5, down onto B's ratio stub
v3c 240.5 -19.4 ; vw m4 240.5 -29.5 -19.4 ; v3 240.5 -29.5
hw m3 240.5 404.5 -29.5
v3 404.5 -29.5 ; vw m4 404.5 -46.84 -29.5 ; v3 404.5 -46.84 ; v2c 404.5 -46.84

# ---- the clock phases: eight metal4 risers from clkgen's stubs up to the core's lines ----------
# stub x (clkgen's phase line y + 134.5), core line y
foreach {x y} {142.6 -5.9  143.5 -5.0  144.4 -9.5  145.3 -8.6  147.2 -10.4  148.1 -11.3  149.0 -6.8  149.9 -7.7} {
    v3c $x -33.7 ; vw m4 $x -33.9 [expr {$y + 0.2}] ; v3c $x $y
}

# ---- bp: opamp A's out to the core's bp bus and on to the mux ---------------------------------
# A's out (metal3, x -64.0, from y -34.4) up on metal4 into the bp bus (metal3, y 33.5)
v3 -64.0 -34.8 ; vw m4 -64.0 -34.8 33.5 ; v3 -64.0 33.5
# from the bus's right end (x 155) down to the channel (y -26.0), along it
# to x 202.2, down beside modedet to the bp gate's a (metal2, top edge y -84.45)
v3 155.0 33.5 ; vw m4 155.0 -26.0 33.5 ; v3 155.0 -26.0
hw m3 155.0 202.2 -26.0
v3 202.2 -26.0 ; vw m4 202.2 -83.6 -26.0 ; v3 202.2 -83.6 ; v2c 202.2 -83.6
vw m2 202.2 -84.6 -83.4 0.4

# ---- lp: opamp B's out to the core's lp bus and on to the mux ---------------------------------
v3 397.2 -34.8 ; vw m4 397.2 -34.8 -27.5 ; v3 397.2 -27.5
hw m3 211.2 397.2 -27.5
v3 211.2 -27.5 ; vw m4 211.2 -83.6 32.3 ; v3 211.2 32.3
v3 211.2 -83.6 ; hw m3 207.2 211.2 -83.6 ; v2c 207.2 -83.6
vw m2 207.2 -84.6 -83.4 0.4

# ---- the mux's selects: modedet's stubs (metal3, right edge x 198.8) to the gates ---------------
# bp gate (left): en at y -98.85, enb at y -85.75, both from its left side (x 201.5)
# lp gate (right, mirrored): en and enb from its right side (x 207.9)
foreach {ys x yg xg} {-54.3 199.8 -98.85 201.5   -57.9 200.6 -85.75 201.5
                      -59.1 208.6 -98.85 207.9   -55.5 209.6 -85.75 207.9} {
    hw m3 198.7 [expr {$x + 0.2}] $ys 0.6
    v3c $x $ys ; vw m4 $x $yg $ys ; v3c $x $yg
    hw m3 [expr {min($x, $xg)}] [expr {max($x, $xg)}] $yg 0.4
}

# ---- out: both gates' b (metal2, bottom edge) joined, metal4 to the bottom side ----------------
vw m2 203.5 -101.2 -100.0 0.3 ; vw m2 205.9 -101.2 -100.0 0.3
hw m2 203.35 206.05 -101.0 0.4
v2c 205.6 -101.0 ; v3 205.6 -101.0 ; vw m4 205.6 -167 -101.0

# ---- power-down and bias currents: metal5 lines across the middle, metal4 drops -------------
# pd (y -54): opamp A's pd (metal3, x 113.3), B's (219.9), clkgen's (metal3,
# y -89.0), modedet's stub (y -56.7), bias's (metal3, y -116.9)
hw m5 113.3 219.9 -54.0 1.6
foreach x {113.3 219.9} { v4 $x -54.0 ; v3 $x -54.0 }
foreach {x y} {140.5 -89.0  197.5 -56.7  190.0 -116.9} { v4 $x -54.0 ; vw m4 $x $y -54.0 ; v3c $x $y }
# ib1 (y -58): A's ib (metal3, x 116.1) to the bias's ib1 (metal3, y -109.7) at x 150
hw m5 116.1 150.0 -58.0 1.6
v4 116.1 -58.0 ; v3 116.1 -58.0
v4 150.0 -58.0 ; vw m4 150.0 -109.7 -58.0 ; v3c 150.0 -109.7
# ib2 (y -58): the bias's ib2 (metal3, y -110.9) at x 154 to B's ib (x 217.1)
hw m5 154.0 217.1 -58.0 1.6
v4 217.1 -58.0 ; v3 217.1 -58.0
v4 154.0 -58.0 ; vw m4 154.0 -110.9 -58.0 ; v3c 154.0 -110.9

# ---- clk and mode from the bottom side ---------------------------------------------------------
# clk: clkgen's clk (metal2, x 141.5, to its bottom edge) down to y -93.0,
# metal3 left to x 120, metal4 down between opamp A and the bias
vw m2 141.5 -93.2 -90.5 0.4 ; v2c 141.5 -93.0
hw m3 120.0 141.5 -93.0
v3c 120.0 -93.0 ; vw m4 120.0 -167 -93.0
# mode: metal4 up through the bias to modedet's mode stub (metal3, y -49.5)
vw m4 165.5 -167 -49.5 ; v3c 165.5 -49.5

# ---- ports, in the order of spice/volbiq.spice, labelled on metal at the boundary ------------
# with their LEF use and direction (design review M4: agnd, in and out analog)
proc pin {name layer x y idx use class} {
    port_label $name $layer $x $y $idx
    port use $use
    port class $class
}
pin vdd   m5 -157.8 -165.5 1  power  inout
pin vss   m5 -157.8 -160.5 2  ground inout
pin agnd  m3 -157.8 35.9   3  analog inout
pin in    m3 -157.8 34.7   4  analog input
pin out   m4 205.6 -166.8  5  analog output
pin clk   m4 120.0 -166.8  6  signal input
pin mode  m4 165.5 -166.8  7  signal input
pin trim0 m3 -157.8 -12.2  8  signal input
pin trim1 m3 -157.8 -14.0  9  signal input
pin trim2 m3 -157.8 -15.8  10 signal input
pin trim3 m3 -157.8 -17.6  11 signal input
pin ratio m3 -157.8 -19.4  12 signal input
# inner nets, labelled for the benches' .ic and .nodeset (the extracted
# netlist keeps these names): the integrators' outputs and virtual grounds
# on this cell's wires, the bias's gate lines (metal3, y -113.3 and -114.5)
# on a patch of the line itself
net_label bp  m4 -64.0 0.0
net_label lp  m4 211.2 0.0
net_label vg1 m5 110.0 -20.0
net_label vg2 m5 223.2 -20.0
# and every other net between blocks, on this cell's wire (the wire table
# of the README reads the extraction by these names)
foreach {n l x y} {pd m5 130.0 -54.0  ib1 m5 130.0 -58.0  ib2 m5 180.0 -58.0
                   bpsel m4 199.8 -70.0  bpselb m4 200.6 -70.0  lpsel m4 208.6 -70.0  lpselb m4 209.6 -70.0
                   p1b m4 142.6 -25.0  p1 m4 143.5 -25.0  p1eb m4 144.4 -25.0  p1e m4 145.3 -25.0
                   p2e m4 147.2 -25.0  p2eb m4 148.1 -25.0  p2 m4 149.0 -25.0  p2b m4 149.9 -25.0} {
    net_label $n $l $x $y
}
r m3 169.8 -113.5 170.2 -113.1 ; net_label pb m3 170.0 -113.3
r m3 171.8 -114.7 172.2 -114.3 ; net_label nb m3 172.0 -114.5

select top cell
save volbiq
gds write volbiq.gds
# The LEF: the whole outline obstructed on every metal, the pins cut out
# (design review M4: no SoC route over the virtual grounds or the array)
lef write volbiq.lef -hide
puts "volbiq: wrote build/layout/volbiq.mag, volbiq.gds and volbiq.lef"
quit -noprompt

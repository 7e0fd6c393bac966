# tgate layout: the output mux's transmission gate, drawn as xschem/tgate.sch
# holds it (architecture section 13, design review F2, M2). Run by `make
# layout` (or `make layout LAYOUT_CELLS=tgate`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tgate.tcl
# It writes build/layout/tgate.mag and build/layout/tgate.gds (never committed).
#
# Plan (x to the right, y up; um; the outline is x 0-3.2, y 0-15.55, every
# layer inside it):
#   y 0.15-0.75  vss rail: metal1 on a ptap, the whole width.
#   y 1.15       en: metal3 from the left edge to its via over the NMOS gate.
#   y 1.84-6.84  MN, nfet_01v8_lvt W 5 L 0.15, one finger, gate contact below.
#   y 6.84-8.45  the gap: the two devices' strips joined on metal1; a and b
#                leave through via1 onto metal2.
#   y 8.45-13.45 MP, pfet_01v8_lvt W 10 L 0.35 as two fingers of 5 (LVS adds
#                parallel fingers): a on the outer strips, b on the shared
#                middle one; gate contacts above, joined by a metal1 bar.
#   y 14.25      enb: metal3 from the left edge to its via over the PMOS gate.
#   y 14.75-15.35 vdd rail: metal1 on an ntap, in the nwell (y 7.75-15.55).
# Pins, in the schematic's order (a b en enb vdd vss), labelled in the top cell:
#   a    metal2, 0.3 wide at x 0.7, from the gap to the top edge (y 15.55)
#   b    metal2, 0.3 wide at x 2.0, from the gap to the bottom edge (y 0)
#   en   metal3, 0.3 tall at y 1.15, from the left edge (x 0) to its via2 at
#        x 0.6 (0.6 x 0.6 pad)
#   enb  metal3, 0.3 tall at y 14.25, from the left edge (x 0) to its via2 at
#        x 2.6 (0.6 x 0.6 pad), over a's riser
#   vdd  metal1 rail, y 14.75-15.35, x 0-3.2
#   vss  metal1 rail, y 0.15-0.75, x 0-3.2
# The rails and the nwell run the whole width: two gates abut side by side,
# the second mirrored in x (its en and enb then at its right edge); no metal2
# or metal3 comes within 0.15 um of a side but the select lines at the left.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the other leaves' scripts write beside them
foreach f [glob -nocomplain tgate.mag tgate_*.mag tgate.gds] { file delete $f }

# ---- drawing helpers (as layout/sccore.tcl: um in, Magic's 5 nm units out) --------
units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 v2 v3 port_label

# ---- devices, from the kit's generators (sky130::*_draw), one cell each ---------------
# Sizes as the schematic's; the PMOS's W 10 as two fingers of 5, which keeps
# the cell as tall as its NMOS twice, not three times, and puts b (the mux's
# out) on one shared strip. NMOS gate contact below, PMOS gate contacts
# above: both away from the gap where the strips join. No guard rings: the
# rails are the taps.
foreach {cell dev pars} {
    tgate_n sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 guard 0 topc 0 botc 1}
    tgate_p sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 2 guard 0 topc 1 botc 0}
} {
    load $cell
    box 0 0 0 0
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $pars]
    save $cell
}
load tgate
units internal

# ---- geometry (from the generators' cells, about each device's origin) ---------------
# MN: diffusion and its two strips (metal1, x +-0.105..0.335) at y -2.345..2.655;
# gate contact metal1 x +-0.145, y -2.735..-2.505.
# MP: diffusion and its three strips (metal1 x -0.755..-0.525, -0.115..0.115,
# 0.525..0.755) at y -2.68..2.32; gate contacts' metal1 x +-(0.165..0.475),
# y 2.525..2.755.
# MP sits 0.22 right of MN, so that its middle strip lies over MN's right
# strip (b, one straight metal1 piece) and its left strip next to MN's left
# strip (a).
set W   3.2                     ;# outline width
set H   15.55                   ;# outline height (the nwell's top)
set XN  1.4                     ;# MN's origin
set YN  4.185
set XP  [expr {$XN + 0.22}]     ;# MP's origin
set YP  11.13
set YNT [expr {$YN + 2.655}]    ;# top of MN's diffusion, 6.84
set YPB [expr {$YP - 2.68}]     ;# bottom of MP's diffusion, 8.45
set YVSS 0.45                   ;# rail centres
set YVDD 15.05
set YEN  1.15                   ;# select lines
set YENB 14.25
set YB   7.25                   ;# b's via1 in the gap
set YA   7.9                    ;# a's via1s in the gap
set XA  [expr {$XN - 0.7}]      ;# a's metal2 riser, 0.7
set XB  [expr {$XN + 0.6}]      ;# b's metal2 drop, 2.0

getcell tgate_n child 0 0 parent [um $XN] [um $YN]
getcell tgate_p child 0 0 parent [um $XP] [um $YP]

# ---- a and b across the gap -----------------------------------------------------------
# b: MN's right strip up to MP's middle strip, one metal1 piece; its via1
# right of it, and metal2 down to the bottom edge.
r m1 [expr {$XN + 0.105}] [expr {$YNT - 0.1}] [expr {$XN + 0.335}] [expr {$YPB + 0.1}]
r m1 [expr {$XN + 0.105}] [expr {$YB - 0.2}] $XB [expr {$YB + 0.2}]
v1 $XB $YB
r m2 [expr {$XB - 0.15}] 0 [expr {$XB + 0.15}] $YB
# a: MN's left strip and MP's left strip, one metal1 piece; MP's right strip
# down to a via1; the two joined on metal2, which rises to the top edge.
r m1 [expr {$XP - 0.755}] [expr {$YNT - 0.1}] [expr {$XN - 0.105}] [expr {$YPB + 0.1}]
r m1 [expr {$XP + 0.525}] [expr {$YA - 0.1}] [expr {$XP + 0.755}] [expr {$YPB + 0.1}]
v1 [expr {$XP + 0.64}] $YA
r m1 $XA [expr {$YA - 0.15}] [expr {$XP - 0.6}] [expr {$YA + 0.15}]
v1 $XA $YA
r m2 $XA [expr {$YA - 0.15}] [expr {$XP + 0.64}] [expr {$YA + 0.15}]
r m2 [expr {$XA - 0.15}] $YA [expr {$XA + 0.15}] $H

# ---- the gates to their select lines -------------------------------------------------------
# A select: via1 at the gate's metal1 (x, y), metal2 to the via2 at xv,
# metal3 from there to the left edge.
proc selline {x y xv} {
    v1 $x $y
    r m2 [expr {min($x, $xv)}] [expr {$y - 0.2}] [expr {max($x, $xv)}] [expr {$y + 0.2}]
    v2 $xv $y
    r m3 0 [expr {$y - 0.15}] $xv [expr {$y + 0.15}]
}
# en: MN's gate contact down to its via1 under it
r m1 [expr {$XN - 0.145}] [expr {$YEN + 0.1}] [expr {$XN + 0.145}] [expr {$YN - 2.505}]
selline $XN $YEN 0.6
# enb: MP's two gate contacts joined by a bar, up to a via1 over it; the
# metal2 runs right, clear of a's riser, to its via2
r m1 [expr {$XP - 0.475}] [expr {$YP + 2.525}] [expr {$XP + 0.475}] [expr {$YP + 2.755}]
r m1 [expr {$XP + 0.25}] [expr {$YP + 2.6}] [expr {$XP + 0.55}] [expr {$YENB + 0.1}]
selline [expr {$XP + 0.4}] $YENB 2.6

# ---- rails and the nwell -----------------------------------------------------------------------
r nwell 0 7.75 $W $H
r nsubdiff 0.2 [expr {$YVDD - 0.3}] [expr {$W - 0.2}] [expr {$YVDD + 0.3}]   ;# 0.2 inside the nwell's sides
r li 0 [expr {$YVDD - 0.2}] $W [expr {$YVDD + 0.2}]
r m1 0 [expr {$YVDD - 0.3}] $W [expr {$YVDD + 0.3}]
r nsc 0.3 [expr {$YVDD - 0.1}] [expr {$W - 0.3}] [expr {$YVDD + 0.1}]
r mcon 0.3 [expr {$YVDD - 0.1}] [expr {$W - 0.3}] [expr {$YVDD + 0.1}]
r psubdiff 0.15 [expr {$YVSS - 0.3}] [expr {$W - 0.15}] [expr {$YVSS + 0.3}]   ;# its implant inside the outline
r li 0 [expr {$YVSS - 0.2}] $W [expr {$YVSS + 0.2}]
r m1 0 [expr {$YVSS - 0.3}] $W [expr {$YVSS + 0.3}]
r psc 0.3 [expr {$YVSS - 0.1}] [expr {$W - 0.3}] [expr {$YVSS + 0.1}]
r mcon 0.3 [expr {$YVSS - 0.1}] [expr {$W - 0.3}] [expr {$YVSS + 0.1}]

# ---- ports, in the schematic's order, labelled on metal in the top cell ------------------------
port_label a   m2 $XA [expr {$H - 0.15}] 1
port_label b   m2 $XB 0.15 2
port_label en  m3 0.15 $YEN 3
port_label enb m3 0.15 $YENB 4
port_label vdd m1 0.5 $YVDD 5
port_label vss m1 0.5 $YVSS 6

select top cell
save tgate
gds write tgate.gds
puts "tgate: wrote build/layout/tgate.mag and build/layout/tgate.gds ($W x $H um)"
quit -noprompt

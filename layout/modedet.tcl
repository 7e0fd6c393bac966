# modedet layout: the mode-pin detector of Volbiq, drawn as xschem/modedet.sch
# holds it (architecture section 9). Run by `make layout` (or `make layout
# LAYOUT_CELLS=modedet`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/modedet.tcl
# It writes build/layout/modedet.mag and build/layout/modedet.gds (never committed).
#
# Plan (x to the right, y up; um): two rows, signal left to right.
#   y 13-29    PMOS row in one nwell, vdd tap rail on top: the low inverter's
#              weak pull-up MPL1-4 (W 0.42 L 5, a column), the high inverter's
#              lvt pull-up MPH (W 12 L 1), then the PMOS of the restoring
#              inverters and the decode.
#   y 3-14     channel: one metal3 bus a net. mode enters at the left edge;
#              the five outputs (pd bpsel bpselb lpsel lpselb) leave at the
#              right edge.
#   y -5-3     NMOS row: the low inverter's lvt pull-down MNL1-2 (W 2 L 1),
#              the high inverter's weak pull-down MNH1-4 (W 0.42 L 5, a
#              column going down), the NMOS of the inverters and the decode;
#              the vss tap rail below.
# Each inverter is one column: its PMOS over its NMOS, the two gates on one
# metal2 line and the two drains on another, each with a via2 to its bus.
# Gates are joined by metal1 at their contacts, sources run to their rail on
# metal1, series devices are joined by metal1 beside their strips.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the other leaves' scripts write beside them
foreach f [glob -nocomplain modedet.mag modedet_*.mag modedet.gds] { file delete $f }

# ---- drawing helpers (as layout/sccore.tcl: um in, Magic's 5 nm units out) --------
units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 port_label

# ---- devices, from the kit's generators (sky130::*_draw), one cell each ---------------
# Sizes as the schematic's. NMOS gate contacts on top, PMOS gate contacts at
# the bottom: both face the channel. No guard rings: the rows have tap rails.
foreach {cell dev pars} {
    modedet_pw  sky130_fd_pr__pfet_01v8     {w 0.42 l 5 guard 0 topc 0 botc 1}
    modedet_ph  sky130_fd_pr__pfet_01v8_lvt {w 12 l 1 guard 0 topc 0 botc 1}
    modedet_pi  sky130_fd_pr__pfet_01v8     {w 1 l 0.5 guard 0 topc 0 botc 1}
    modedet_nw  sky130_fd_pr__nfet_01v8     {w 0.42 l 5 guard 0 topc 1 botc 0}
    modedet_nl  sky130_fd_pr__nfet_01v8_lvt {w 2 l 1 guard 0 topc 1 botc 0}
    modedet_ni  sky130_fd_pr__nfet_01v8     {w 0.5 l 0.5 guard 0 topc 1 botc 0}
    modedet_nn  sky130_fd_pr__nfet_01v8     {w 1 l 0.5 guard 0 topc 1 botc 0}
} {
    load $cell
    box 0 0 0 0
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $pars]
    save $cell
}
load modedet
units internal

# ---- rows ---------------------------------------------------------------------------
# From the generators' cells: an NMOS (gate contact on top) has its diffusion
# at [y - W/2 - 0.155, y + W/2 - 0.155] about its origin and its gate
# contact's metal1 0.16 um above; a PMOS (contact below) has
# [y - W/2 + 0.18, y + W/2 + 0.18] and its gate metal1 0.205 um below;
# source/drain strips' metal1 at x +- (L/2 + 0.145), 0.23 um wide.
set YNT 1.845               ;# top of the NMOS row's diffusions
set YPB 14.5                ;# bottom of the PMOS row's diffusions
set YNG [expr {$YNT + 0.275}]   ;# centre of the NMOS gate contacts' metal1
set YPG [expr {$YPB - 0.32}]    ;# centre of the PMOS gate contacts' metal1
set YVDD 27.9               ;# vdd tap rail centre (MPH is 12 um tall)
set YVSS -4.5               ;# vss tap rail centre
set BUSES {mode nlo nhi a bpsel lpselb pd bpselb lpsel}
foreach n $BUSES { set BUSY($n) [expr {13.0 - 1.2 * [lsearch $BUSES $n]}] }

# place an NMOS with its diffusion top at ytop, a PMOS with its bottom at ybot
proc nmos {cell x ytop W} { getcell $cell child 0 0 parent [um $x] [um [expr {$ytop - $W / 2.0 + 0.155}]] }
proc pmos {cell x ybot W} { getcell $cell child 0 0 parent [um $x] [um [expr {$ybot + $W / 2.0 - 0.18}]] }
proc land {net x} { global LAND; lappend LAND($net) $x }
# A metal2 line between via1s at (x, y1) and (x, y2), with a via2 onto its
# net's bus (the bus lies between them, or at y2's end for a one-sided line).
proc line {x y1 y2 net} {
    global BUSY
    v1 $x $y1
    if {$y2 ne "bus"} { v1 $x $y2 } else { set y2 $BUSY($net) }
    r m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    c via2 $x $BUSY($net)
    land $net $x
}
proc torail {x y0 yrail} { r m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $yrail }
# gate contact metal1 carried left to a via at x - L/2 - 0.7 (clear of the source strip)
proc gate_ext {x L yg} {
    r m1 [expr {$x - $L / 2.0 - 0.9}] [expr {$yg - 0.115}] $x [expr {$yg + 0.115}]
    return [expr {$x - $L / 2.0 - 0.7}]
}
# A column of four series devices (W 0.42 L 5) at x, diffusion bottoms in yb:
# metal1 links outside the strips (0.62 um clear of the gate contacts) join
# d-c on the right, c-b on the left, b-a on the right; the four gates meet
# on one metal2 line at x.
proc link {x side yk1 yk2} {
    set s [expr {$side eq "r" ? 1 : -1}]
    foreach y [list $yk1 $yk2] { r m1 [expr {$x + $s * 2.53}] $y [expr {$x + $s * 3.4}] [expr {$y + 0.42}] }
    r m1 [expr {$x + $s * 3.1}] [expr {min($yk1, $yk2)}] [expr {$x + $s * 3.4}] [expr {max($yk1, $yk2) + 0.42}]
}

# ---- the low inverter: mode -> nlo, trips near 25% of vdd --------------------------------
# MPL1-4 (weak, pfet W 0.42 L 5 each) from vdd down to nlo: a column, MPL4
# at the bottom on the row's gate line, MPL1 on top. MNL1-2 (nfet_01v8_lvt
# W 2 L 1) from nlo to vss, side by side below it.
set XL 0.0
set XSL 4.0
for {set k 0} {$k < 4} {incr k} {
    set yb($k) [expr {$YPB + 1.6 * $k}]
    pmos modedet_pw $XSL $yb($k) 0.42
    v1 $XSL [expr {$yb($k) - 0.32}]
}
link $XSL r $yb(0) $yb(1)      ;# MPL4 and MPL3: net3
link $XSL l $yb(1) $yb(2)      ;# MPL3 and MPL2: net2
link $XSL r $yb(2) $yb(3)      ;# MPL2 and MPL1: net1
torail [expr {$XSL - 2.645}] [expr {$yb(3) + 0.42}] $YVDD     ;# MPL1's source
r m2 [expr {$XSL - 0.15}] [expr {$yb(3) - 0.32}] [expr {$XSL + 0.15}] $YPG
line $XSL $YPG bus mode
set xn1 [expr {$XSL - 2.0}]    ;# MNL1: drain (left strip) on nlo, under MPL4's drain
set xn2 [expr {$XSL + 0.2}]    ;# MNL2: source (right strip) to vss
nmos modedet_nl $xn1 $YNT 2
nmos modedet_nl $xn2 $YNT 2
r m1 [expr {$xn1 + 0.53}] [expr {$YNT - 2}] [expr {$xn2 - 0.53}] [expr {$YNT - 1.3}]   ;# net4
torail [expr {$xn2 + 0.645}] [expr {$YNT - 2}] $YVSS
r m1 [expr {$xn1 - 0.48}] [expr {$YNT + 0.16}] [expr {$xn2 + 0.48}] [expr {$YNT + 0.39}]   ;# gates
line $xn1 $YNG bus mode
line [expr {$XSL - 2.645}] [expr {$yb(0) + 0.21}] [expr {$YNT - 1.0}] nlo

# ---- the high inverter: mode -> nhi, trips near 75% of vdd -------------------------------
# MPH (pfet_01v8_lvt W 12 L 1) from vdd to nhi; MNH1-4 (weak, nfet W 0.42 L 5
# each) from nhi down to vss: a column, MNH1 on top on the row's gate line.
set XH 10.0
set XSH [expr {$XH + 3.29}]    ;# MNH1's drain (left strip) under MPH's drain
pmos modedet_ph $XH $YPB 12
torail [expr {$XH - 0.645}] [expr {$YPB + 12}] $YVDD
line [gate_ext $XH 1 $YPG] $YPG bus mode
for {set k 0} {$k < 4} {incr k} {
    set yt($k) [expr {$YNT - 1.6 * $k}]
    set ynb($k) [expr {$yt($k) - 0.42}]
    nmos modedet_nw $XSH $yt($k) 0.42
    v1 $XSH [expr {$yt($k) + 0.275}]
}
link $XSH r $ynb(0) $ynb(1)    ;# MNH1 and MNH2: net5
link $XSH l $ynb(1) $ynb(2)    ;# MNH2 and MNH3: net6
link $XSH r $ynb(2) $ynb(3)    ;# MNH3 and MNH4: net7
torail [expr {$XSH - 2.645}] $ynb(3) $YVSS                    ;# MNH4's source
r m2 [expr {$XSH - 0.15}] [expr {$yt(3) + 0.275}] [expr {$XSH + 0.15}] $YNG
line $XSH $YNG bus mode
line [expr {$XH + 0.645}] [expr {$YPB + 6}] [expr {$ynb(0) + 0.21}] nhi

# ---- restoring inverters and decode --------------------------------------------------------
# One column each: PMOS W 1 L 0.5 over NMOS W 0.5 L 0.5 (logic at L 0.5 for
# low leakage), sources to the rails, gates on one line, drains on another.
proc inverter {x in out {ncell modedet_ni} {wn 0.5}} {
    global YPB YNT YPG YNG YVDD YVSS
    pmos modedet_pi $x $YPB 1
    nmos $ncell $x $YNT $wn
    torail [expr {$x - 0.395}] [expr {$YPB + 1}] $YVDD
    torail [expr {$x - 0.395}] [expr {$YNT - $wn}] $YVSS
    set xg [gate_ext $x 0.5 $YPG]
    gate_ext $x 0.5 $YNG
    line $xg $YPG $YNG $in
    line [expr {$x + 0.395}] [expr {$YPB + 0.5}] [expr {$YNT - $wn / 2.0}] $out
}
set XA 18.5
inverter $XA                  nlo   a        ;# MPA/MNA: a = mode above the low trip
inverter [expr {$XA + 2.7}]   nhi   bpsel    ;# MPB/MNB: bpsel = mode above the high trip
inverter [expr {$XA + 5.4}]   a     pd       ;# MPPD/MNPD: pd = mode below the low trip
inverter [expr {$XA + 8.1}]   bpsel bpselb   ;# MPBB/MNBB
# The NAND lpselb = not (a and nhi): MPN2 and MPN1 in parallel to vdd,
# MNN1 (gate a) over MNN2 (gate nhi) to vss, side by side: MNN2's right
# strip joined to MNN1's left (net8) on metal1 under the gate contacts.
set X0 [expr {$XA + 10.8}]     ;# MPN2 over MNN2 (gates nhi)
set X1 [expr {$XA + 13.5}]     ;# MPN1 over MNN1 (gates a)
foreach x [list $X0 $X1] {
    pmos modedet_pi $x $YPB 1
    nmos modedet_nn $x $YNT 1
    torail [expr {$x - 0.395}] [expr {$YPB + 1}] $YVDD
    set xg [gate_ext $x 0.5 $YPG]
    gate_ext $x 0.5 $YNG
    line $xg $YPG $YNG [expr {$x == $X0 ? "nhi" : "a"}]
}
torail [expr {$X0 - 0.395}] [expr {$YNT - 1}] $YVSS                  ;# MNN2's source
r m1 [expr {$X0 + 0.28}] [expr {$YNT - 1}] [expr {$X1 - 0.28}] [expr {$YNT - 0.6}]   ;# net8
line [expr {$X0 + 0.395}] [expr {$YPB + 0.5}] bus lpselb             ;# MPN2's drain
line [expr {$X1 + 0.395}] [expr {$YPB + 0.5}] [expr {$YNT - 0.5}] lpselb   ;# MPN1's and MNN1's drains
inverter [expr {$XA + 16.2}]  lpselb lpsel   ;# MPLP/MNLP
set XR [expr {$XA + 18.0}]

# ---- rails and the nwell --------------------------------------------------------------------------
r nwell [expr {$XL - 0.3}] [expr {$YPB - 1.1}] [expr {$XR + 0.3}] [expr {$YVDD + 0.6}]
r nsubdiff $XL [expr {$YVDD - 0.3}] $XR [expr {$YVDD + 0.3}]
r li $XL [expr {$YVDD - 0.2}] $XR [expr {$YVDD + 0.2}]
r m1 $XL [expr {$YVDD - 0.3}] $XR [expr {$YVDD + 0.3}]
r nsc [expr {$XL + 0.3}] [expr {$YVDD - 0.1}] [expr {$XR - 0.3}] [expr {$YVDD + 0.1}]
r mcon [expr {$XL + 0.3}] [expr {$YVDD - 0.1}] [expr {$XR - 0.3}] [expr {$YVDD + 0.1}]
r psubdiff $XL [expr {$YVSS - 0.3}] $XR [expr {$YVSS + 0.3}]
r li $XL [expr {$YVSS - 0.2}] $XR [expr {$YVSS + 0.2}]
r m1 $XL [expr {$YVSS - 0.3}] $XR [expr {$YVSS + 0.3}]
r psc [expr {$XL + 0.3}] [expr {$YVSS - 0.1}] [expr {$XR - 0.3}] [expr {$YVSS + 0.1}]
r mcon [expr {$XL + 0.3}] [expr {$YVSS - 0.1}] [expr {$XR - 0.3}] [expr {$YVSS + 0.1}]

# ---- buses: mode from the left edge, the outputs to the right edge --------------------------------
set OUTS {pd bpsel bpselb lpsel lpselb}
foreach net $BUSES {
    set xs [lsort -real $LAND($net)]
    set x1 [expr {[lindex $xs 0] - 0.8}]
    set x2 [expr {[lindex $xs end] + 0.8}]
    if {$net eq "mode"} { set x1 $XL }
    if {$net in $OUTS} { set x2 $XR }
    r m3 $x1 [expr {$BUSY($net) - 0.3}] $x2 [expr {$BUSY($net) + 0.3}]
}

# ---- ports, in the schematic's order, labelled on metal in the top cell ------------------------
set i 0
foreach p {vdd vss mode pd bpsel bpselb lpsel lpselb} {
    incr i
    switch $p {
        vdd  { port_label vdd m1 [expr {$XL + 0.5}] $YVDD $i }
        vss  { port_label vss m1 [expr {$XL + 0.5}] $YVSS $i }
        mode { port_label mode m3 [expr {$XL + 0.3}] $BUSY(mode) $i }
        default { port_label $p m3 [expr {$XR - 0.3}] $BUSY($p) $i }
    }
}

select top cell
save modedet
gds write modedet.gds
puts "modedet: wrote build/layout/modedet.mag and build/layout/modedet.gds"
quit -noprompt

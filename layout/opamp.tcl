# opamp layout: the two-stage Miller op-amp of the Volbiq biquad, drawn as
# xschem/opamp.sch holds it (architecture section 9, design review B5). Drawn
# once, placed twice (integrators A and B). Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl
# It writes build/layout/opamp.mag, opamp_*.mag and opamp.gds (never committed).
#
# Plan (x to the right, y up; um):
#   y 0-7     row A: the NMOS mirror, M0 (1 finger), M5 (12) and M7 (25), all
#             from one W 4 / L 4 finger on one diffusion, M5 and M7 pairs
#             spread symmetrically about the row's centre, a dummy finger at
#             each end; M5's gates on the ibf track, M7's on the g7 track
#             above it; the vss rail (p-tap) below it; the pd switches M10,
#             M13 and M9 in a column at its left end.
#   y 8-17    row B: the input pair M1/M2, 24 finger pairs in ABBA order about
#             one centre, a dummy finger at each end, in a p-tap guard ring.
#   y 18-27   row C, one nwell: the PMOS mirror M3/M4 (16 finger pairs, ABBA,
#             end dummies) with the pd switches M8, M11, M12 at its left end,
#             in an n-tap guard ring; M6 (55 fingers) to its right.
#   y 26-38   M14, the power-down header, one 80-finger array over M6, with
#             the vdd rail (n-tap) above it. Left of it, out of the nwell: Rf
#             (ten L 20 pieces in series, folded, a dummy strip at each side)
#             and Rz (one straight W 1.41 / L 3 strip between two dummies).
#   y 44-122  the MIM capacitors, beside the devices and over none of them:
#             Cf (2 x 2 units), Cc (3 x 3) above Rz, Co (2 x 2) above M14;
#             above Cf, the class-AB sink's Cb (one unit, left) and Rb
#             (fifteen W 0.35 / L 20 pieces, folded, right), joined to M7's
#             gates (row A's g7 track) and to n1 by two metal4 risers in the
#             gap between Cf and Cc.
#   x 0.7-6.9 five metal3 spines up the left edge: vss, ib, ibf, pd, pdb.
#   y 9-15    right of row B's ring (x 157-191): the ratio-high sink leg M15
#             (4 fingers W 4 / L 4, gate on ibf) and its source switch M16 (gate
#             on the ratio port), a p-tap bar beside them.
# Devices come from the kit's generators (sky130::*_draw), one cell each, with
# the gate contacts on one side; the script wires their strips: metal1 strips
# extended to the rails for sources on a rail, metal2 tracks across each row
# with via1 only on the strips of their net, metal3 between rows.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the other leaves' scripts write beside them
foreach f [glob -nocomplain opamp.mag opamp_*.mag opamp.gds] { file delete $f }

# ---- drawing helpers (um in, Magic's internal 5 nm units out) ----------------
units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 v2 v3 hw vw net_label port_label
# A tap bar: tap diffusion with its contact strip, local interconnect and metal1.
# Horizontal (x1..x2 at y) or vertical (y1..y2 at x), 0.6 um wide.
proc tapbar {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psubdiff; set k psc } else { set d nsubdiff; set k nsc }
    r $d $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
    r li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    r $k [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
proc ring {kind x1 y1 x2 y2} {
    tapbar $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tapbar $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
    tapbar $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    tapbar $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# ---- devices, from the kit's generators, one cell each -----------------------------------
# A finger array: nf fingers of w x l, gate contacts on top (side t) or
# bottom (b), no guard ring. place puts its leftmost strip at xs and its
# diffusion's bottom at ydb, and records its geometry under name:
#   SX(name,k) strip k's centre x (k = 0..nf), FX(name,i) finger i's centre,
#   DB, DT the diffusion's bottom and top, PL, PH the gate pads' metal1 y range.
# (The generator centres a finger's diffusion 0.155 um (n) or 0.18 um (p)
# off the cell's origin, away from its gate contact; the pad's metal1 lies
# 0.16-0.39 um (n) or 0.205-0.435 um (p) past the diffusion; strips are
# 0.23 um metal1 on a pitch of l + 0.29 um.)
array set DEVCELL {}
proc place {name dev w l nf side xs ydb} {
    global SX FX DB DT PL PH PITCH
    set cell opamp_$name
    load $cell
    box 0 0 0 0
    if {$side eq "t"} { set tb {topc 1 botc 0} } else { set tb {topc 0 botc 1} }
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] [list w $w l $l nf $nf guard 0] $tb]
    save $cell
    load opamp
    units internal
    if {[string match *pfet* $dev]} { set d 0.18; set g1 0.205; set g2 0.435 } else { set d 0.155; set g1 0.16; set g2 0.39 }
    set p [expr {max($l, 0.15) + 0.29}]
    set PITCH($name) $p
    set yc [expr {$ydb + $w / 2.0}]
    if {$side eq "t"} { set y0 [expr {$yc + $d}] } else { set y0 [expr {$yc - $d}] }
    set x0 [expr {$xs + $nf / 2.0 * $p}]
    getcell $cell child 0 0 parent [um $x0] [um $y0]
    for {set k 0} {$k <= $nf} {incr k} { set SX($name,$k) [expr {$xs + $k * $p}] }
    for {set i 0} {$i < $nf} {incr i} { set FX($name,$i) [expr {$xs + ($i + 0.5) * $p}] }
    set DB($name) $ydb
    set DT($name) [expr {$ydb + $w}]
    if {$side eq "t"} {
        set PL($name) [expr {$DT($name) + $g1}]; set PH($name) [expr {$DT($name) + $g2}]
    } else {
        set PL($name) [expr {$ydb - $g2}]; set PH($name) [expr {$ydb - $g1}]
    }
}
proc sx {name k} { global SX; return $SX($name,$k) }
proc fx {name i} { global FX; return $FX($name,$i) }
proc padc {name} { global PL PH; return [expr {($PL($name) + $PH($name)) / 2.0}] }
# Metal1 strip k of device name carried on to y (a rail or a jog).
proc strip_to {name k y} {
    global DB DT
    set x [sx $name $k]
    if {$y < $DB($name)} { r m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $DB($name) } else { r m1 [expr {$x - 0.115}] $DT($name) [expr {$x + 0.115}] $y }
}
# A dummy finger's gate pad (finger i) joined to its outer strip k by metal1.
proc pad_to_strip {name i k} {
    global PL PH DB DT
    set x [sx $name $k]
    set xf [fx $name $i]
    if {$PL($name) > $DT($name)} { set y1 [expr {$DT($name) - 0.2}]; set y2 $PH($name) } else { set y1 $PL($name); set y2 [expr {$DB($name) + 0.2}] }
    if {$xf > $x} { r m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.5}] $y2 } else { r m1 [expr {$x - 0.5}] $y1 [expr {$x + 0.115}] $y2 }
}

# ---- row A: NMOS mirror (nfet_01v8 W 4 / L 4 fingers, gates on top) -----------------------
# Fingers: 0 dummy (gate, both strips on ib), 1 M0 (drain strip 1 = ib,
# source strip 2), 2..37 eighteen finger pairs (unit u: fingers 2+2u, 3+2u
# round drain strip 3+2u, sources on the even strips), 38 the 25th M7 finger
# (source strip 38, drain strip 39 = out), 39 dummy (gate, both strips on out).
# Pairs, left to right (5 = M5, 7 = M7), point-symmetric about the row's
# centre, so the tail and output currents share one centroid:
set UNITS_A {7 5 7 7 5 7 7 5 7 7 5 7 7 5 7 7 5 7}
set YOUT_A 2.7   ;# metal2 tracks in the diffusion: out, tail
set YTAIL_A 3.9
place nmir sky130_fd_pr__nfet_01v8 4 4 40 t 13.0 2.0
set YPAD_A [padc nmir]
# vss rail (p-tap) below, the full width; every source strip runs down to it
tapbar p 0.4 0.0 197.0 0.6
for {set k 2} {$k <= 38} {incr k 2} { strip_to nmir $k 0.3 }
# drains
set xo {}; set xt {}
set u 0
foreach dev $UNITS_A {
    set k [expr {3 + 2 * $u}]
    incr u
    if {$dev == 7} { v1 [sx nmir $k] $YOUT_A; lappend xo [sx nmir $k] } else { v1 [sx nmir $k] $YTAIL_A; lappend xt [sx nmir $k] }
}
foreach k {39 40} { v1 [sx nmir $k] $YOUT_A; lappend xo [sx nmir $k] }
set XOUT_A [list [expr {[lindex [lsort -real $xo] 0] - 0.2}] [expr {[lindex [lsort -real $xo] end] + 0.2}]]
set XTAIL_A [list [expr {[lindex [lsort -real $xt] 0] - 0.2}] [expr {[lindex [lsort -real $xt] end] + 0.2}]]
hw m2 {*}$XOUT_A $YOUT_A
hw m2 {*}$XTAIL_A $YTAIL_A
# gates: M5's fingers on the ibf track at the pads' height; M7's (the class-AB
# sink's gate, g7) each carried up on metal1 to the g7 track above it
set YG7_A 7.1
set x7 {}
set u 0
foreach dev $UNITS_A {
    foreach i [list [expr {2 + 2 * $u}] [expr {3 + 2 * $u}]] {
        if {$dev == 7} { lappend x7 [fx nmir $i] } else { v1 [fx nmir $i] $YPAD_A }
    }
    incr u
}
lappend x7 [fx nmir 38]
foreach x $x7 {
    r m1 [expr {$x - 0.15}] $PL(nmir) [expr {$x + 0.15}] [expr {$YG7_A + 0.2}]
    v1 $x $YG7_A
}
hw m2 21.8 [expr {[fx nmir 38] + 0.2}] $YPAD_A
hw m2 [expr {[lindex $x7 0] - 0.2}] [expr {[lindex $x7 end] + 0.2}] $YG7_A
# ib: strips 0 and 1 with the pads of fingers 0 (dummy) and 1 (M0, diode)
pad_to_strip nmir 0 0
r m1 [expr {[sx nmir 1] - 0.5}] [expr {$DT(nmir) - 0.2}] [expr {[sx nmir 1] + 0.5}] $PH(nmir)
# out: the right dummy's pad on strip 40
pad_to_strip nmir 39 40

# the pd switches M10 (ib), M13 (ibf), M9 (pdb), nfets, gates on top, in a
# column at x 8.2: source strips bridged to a metal1 bar at x 7.55 down to
# the rail, drains jogged right to their vias, gates joined on a bar at x 9.85.
place m10 sky130_fd_pr__nfet_01v8 1   0.15 1 t 8.2 1.4
place m13 sky130_fd_pr__nfet_01v8 1   0.15 1 t 8.2 3.3
place m9  sky130_fd_pr__nfet_01v8 0.5 0.5  1 t 8.2 5.2
r m1 7.4 0.3 7.7 5.6
foreach dev {m10 m13 m9} { r m1 7.4 [expr {$DB($dev) + 0.1}] [expr {[sx $dev 0] + 0.115}] [expr {$DT($dev) - 0.1}] }
foreach {dev y} {m10 1.9 m13 3.8} {
    r m1 [expr {[sx $dev 1] - 0.115}] [expr {$y - 0.2}] 9.4 [expr {$y + 0.2}]
    v1 9.2 $y
}
v1 [sx m9 1] 5.45
foreach dev {m10 m13 m9} {
    r m1 [expr {[fx $dev 0] - 0.145}] $PL($dev) 10.0 $PH($dev)
}
r m1 9.7 $PL(m10) 10.0 $PH(m9)
v1 9.85 2.85

# ---- row B: input pair (nfet_01v8_lvt W 5 / L 2 fingers, gates on top), p-tap ring ---------
# Fingers: 0 and 49 dummies (gate and both strips on tail); 1..48 the 24
# finger pairs, unit u = fingers 1+2u, 2+2u round drain strip 2+2u, sources
# (tail) on the odd strips. ABBA ABBA ...: A = M1 (inn, drain n1a), B = M2
# (inp, drain n1), one centroid for both.
set YTAIL_B 10.5
set YN1A_B 11.9
set YN1_B 13.3
place pair sky130_fd_pr__nfet_01v8_lvt 5 2 50 t 10.0 9.8
set YINN [padc pair]
set YINP 16.0
ring p 8.4 8.0 126.1 17.4
for {set k 1} {$k <= 49} {incr k 2} { v1 [sx pair $k] $YTAIL_B }
foreach k {0 50} { v1 [sx pair $k] $YTAIL_B }
pad_to_strip pair 0 0
pad_to_strip pair 49 50
hw m2 [expr {[sx pair 0] - 0.2}] [expr {[sx pair 50] + 0.2}] $YTAIL_B
set xa {}; set xb {}; set ga {}; set gb {}
for {set u 0} {$u < 24} {incr u} {
    set k [expr {2 + 2 * $u}]
    if {[lsearch {0 3} [expr {$u % 4}]] >= 0} {
        v1 [sx pair $k] $YN1A_B; lappend xa [sx pair $k]
        foreach i [list [expr {1 + 2 * $u}] [expr {2 + 2 * $u}]] { v1 [fx pair $i] $YINN; lappend ga [fx pair $i] }
    } else {
        v1 [sx pair $k] $YN1_B; lappend xb [sx pair $k]
        foreach i [list [expr {1 + 2 * $u}] [expr {2 + 2 * $u}]] {
            set x [fx pair $i]
            r m1 [expr {$x - 0.15}] $PL(pair) [expr {$x + 0.15}] $YINP
            v1 $x $YINP; lappend gb $x
        }
    }
}
hw m2 [expr {[lindex $xa 0] - 0.2}] [expr {[lindex $xa end] + 0.2}] $YN1A_B
hw m2 [expr {[lindex $xb 0] - 0.2}] [expr {[lindex $xb end] + 0.2}] $YN1_B
hw m2 8.0 [expr {[lindex $ga end] + 0.2}] $YINN
hw m2 8.0 [expr {[lindex $gb end] + 0.2}] $YINP
# the ring to the vss spine
v1 8.7 12.0
hw m2 0.7 8.9 12.0
v2 1.0 12.0

# ---- row C: PMOS mirror (pfet_01v8_lvt W 5 / L 2, gates below), n-tap ring; M6 ------------
# Fingers: 0 and 33 dummies (gate and both strips on vdd); 1..32 the 16 finger
# pairs round the even drain strips, sources (vdd) on the odd strips. ABBA:
# A = M3 (drain n1a, the diode), B = M4 (drain n1); every gate on n1a.
set YN1A_C 21.4
set YN1_C 22.9
place pmir sky130_fd_pr__pfet_01v8_lvt 5 2 34 b 15.0 20.6
ring n 7.2 18.6 94.4 27.2
for {set k 1} {$k <= 33} {incr k 2} { strip_to pmir $k 26.9 }
foreach k {0 34} { strip_to pmir $k 26.9 }
pad_to_strip pmir 0 0
pad_to_strip pmir 33 34
set xa {}; set xb {}
for {set u 0} {$u < 16} {incr u} {
    set k [expr {2 + 2 * $u}]
    if {[lsearch {0 3} [expr {$u % 4}]] >= 0} { v1 [sx pmir $k] $YN1A_C; lappend xa [sx pmir $k] } else { v1 [sx pmir $k] $YN1_C; lappend xb [sx pmir $k] }
}
# gates: one metal1 strap over the pads of fingers 1..32, up to the n1a track
# at three finger centres
r m1 [expr {[fx pmir 1] - 0.98}] $PL(pmir) [expr {[fx pmir 32] + 0.98}] $PH(pmir)
foreach i {1 16 32} {
    v1 [fx pmir $i] [padc pmir]
    vw m2 [fx pmir $i] [padc pmir] $YN1A_C
}
# the pd switches inside the ring, left of the mirror: M8 (pd; pdb), M11
# (pdb; n1a), M12 (pdb; n1), pfets, gates below, sources up to the ring
place m8  sky130_fd_pr__pfet_01v8 1 0.5  1 b 8.6 20.6
place m11 sky130_fd_pr__pfet_01v8 1 0.15 1 b 10.6 20.6
place m12 sky130_fd_pr__pfet_01v8 1 0.15 1 b 12.4 20.6
strip_to m8 0 26.9
strip_to m11 1 26.9
strip_to m12 1 26.9
# M8's drain (pdb) to the pdb spine; its gate (pd) down to the pd spine
v1 [sx m8 1] 20.85
hw m2 6.3 [expr {[sx m8 1] + 0.2}] 20.85
v2 6.6 20.85
r m1 [expr {[fx m8 0] - 0.2}] 19.4 [expr {[fx m8 0] + 0.2}] $PH(m8)
v1 [fx m8 0] 19.6
hw m2 4.9 [expr {[fx m8 0] + 0.2}] 19.6
v2 5.2 19.6
# M11's drain jogged left onto the n1a track; M12's drain up and left onto n1
r m1 9.95 [expr {$YN1A_C - 0.2}] [expr {[sx m11 0] + 0.115}] [expr {$YN1A_C + 0.2}]
v1 10.15 $YN1A_C
strip_to m12 0 [expr {$YN1_C + 0.2}]
r m1 11.75 [expr {$YN1_C - 0.2}] [expr {[sx m12 0] + 0.115}] [expr {$YN1_C + 0.2}]
v1 11.95 $YN1_C
# M11 and M12 gates (pdb) joined, to the pdb spine
r m1 [expr {[fx m11 0] - 0.145}] $PL(m11) [expr {[fx m12 0] + 0.145}] $PH(m11)
v1 11.7 [padc m11]
hw m2 6.3 11.9 [padc m11]
v2 6.6 [padc m11]
hw m2 9.95 [expr {[fx pmir 32] + 0.2}] $YN1A_C
hw m2 11.75 95.9 $YN1_C

# M6: pfet_01v8_lvt W 264 / L 1.5, 55 fingers of 4.8, gates below on n1;
# even strips out, odd strips xs
set YOUT_C 21.4
set YXS_C 24.6
place m6 sky130_fd_pr__pfet_01v8_lvt 4.8 1.5 55 b 97.0 20.6
for {set k 0} {$k <= 55} {incr k} {
    if {$k % 2 == 0} { v1 [sx m6 $k] $YOUT_C } else { v1 [sx m6 $k] $YXS_C }
}
hw m2 [expr {[sx m6 0] - 0.2}] [expr {[sx m6 54] + 0.2}] $YOUT_C
hw m2 [expr {[sx m6 1] - 0.2}] [expr {[sx m6 55] + 0.2}] $YXS_C
r m1 95.5 $PL(m6) [expr {[fx m6 54] + 0.73}] $PH(m6)
# n1 from the mirror's track down onto M6's gate strap
vw m2 95.7 [padc m6] [expr {$YN1_C + 0.2}]
v1 95.7 [padc m6]

# ---- M14 over M6: pfet_01v8 W 800 / L 0.5, 80 fingers of 10, gates below on pd ----------------
# even strips vdd (up to the rail), odd strips xs
set YXS_D 27.3
place m14 sky130_fd_pr__pfet_01v8 10 0.5 80 b 114.6 26.6
for {set k 0} {$k <= 80} {incr k 2} { strip_to m14 $k 37.7 }
for {set k 1} {$k <= 79} {incr k 2} { v1 [sx m14 $k] $YXS_D }
hw m2 [expr {[sx m14 1] - 0.2}] [expr {[sx m14 79] + 0.2}] $YXS_D
foreach x {120.0 146.0 172.0} { vw m2 $x $YXS_C $YXS_D }
r m1 113.0 $PL(m14) [expr {[fx m14 79] + 0.23}] $PH(m14)
# pd: from the strap's left end along y 28.3 to the pd spine
v1 113.2 [padc m14]
vw m2 113.2 [padc m14] 28.5
hw m2 4.9 113.4 28.3
v2 5.2 28.3
# vdd rail over M14 (n-tap), joined to the mirror ring's right side
tapbar n 93.8 37.4 178.4 38.0
tapbar n 93.8 18.6 94.4 38.0
# and under M6 (latch-up: every p-diffusion within 15 um of an n-tap, LU.3)
tapbar n 93.8 18.6 195.6 19.2
# one nwell: the mirror's ring, M6, M14 and the rail
r nwell 7.0 18.4 94.6 27.4
r nwell 93.6 18.4 195.8 38.2

# ---- Rf: res_high_po W 0.69, ten L 20 pieces in series, folded; a dummy strip each side ------
# Twelve strips of the generator, turned to run along x; strip j (0..11) from
# the bottom at y 29.565 + 1.17 j; j = 0 and 11 dummies (both ends on vss).
# ib enters at strip 1's left end; the pieces alternate right and left ends
# to strip 10, whose left end is ibf.
load opamp_rf
box 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {w 0.69 l 20 nx 12 guard 0}]
save opamp_rf
load opamp
units internal
set XRF 22.5
set YRF 36.0
getcell opamp_rf 90 child 0 0 parent [um $XRF] [um $YRF]
proc yrf {j} { return [expr {29.565 + 1.17 * $j}] }
set XRFL [expr {$XRF - 11.0}]   ;# the left and right contact pads' centres
set XRFR [expr {$XRF + 11.0}]
foreach {a b} {1 2 3 4 5 6 7 8 9 10} {
    r m1 [expr {$XRFR - 1.0}] [expr {[yrf $a] - 0.295}] [expr {$XRFR + 1.0}] [expr {[yrf $b] + 0.295}]
}
foreach {a b} {2 3 4 5 6 7 8 9} {
    r m1 [expr {$XRFL - 1.0}] [expr {[yrf $a] - 0.295}] [expr {$XRFL + 1.0}] [expr {[yrf $b] + 0.295}]
}
# dummies' ends to two metal1 bars, up to the vss track at y 43.2
foreach j {0 11} {
    r m1 9.6 [expr {[yrf $j] - 0.295}] [expr {$XRFL + 1.0}] [expr {[yrf $j] + 0.295}]
    r m1 [expr {$XRFR - 1.0}] [expr {[yrf $j] - 0.295}] 35.15 [expr {[yrf $j] + 0.295}]
}
r m1 9.6 [yrf 0] 9.9 43.4
r m1 34.85 [yrf 0] 35.15 43.4
v1 9.75 43.2
v1 35.0 43.2
# ib and ibf to their spines
v1 $XRFL [yrf 1]
hw m2 2.1 $XRFL [yrf 1]
v2 2.4 [yrf 1]
v1 $XRFL [yrf 10]
hw m2 3.5 $XRFL [yrf 10]
v2 3.8 [yrf 10]

# ---- Rz: res_high_po W 1.41 / L 3, one straight strip between two dummy strips ----------------
# (design review B5: each piece of res_high_po carries its own head
# resistance, which LVS does not see). Bottom end n1, top end nz; the
# dummies' ends on vss.
load opamp_rz
box 0 0 0 0
set RZL 3.0
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list w 1.41 l $RZL nx 3 guard 0]]
save opamp_rz
load opamp
units internal
set XRZ 62.0
set YRZ 34.5
getcell opamp_rz child 0 0 parent [um $XRZ] [um $YRZ]
# the generator's contact pads: metal1 from L/2 - 0.055 to L/2 + 2.05 past
# the strip's centre, contacts centred at L/2 + 1.0
set RZI [expr {$RZL / 2.0 - 0.055}]
set RZO [expr {$RZL / 2.0 + 2.05}]
set YRZB [expr {$YRZ - $RZL / 2.0 - 1.0}]
set YRZT [expr {$YRZ + $RZL / 2.0 + 1.0}]
foreach dx {-1.89 1.89} bx {58.9 64.8} {
    set x [expr {$XRZ + $dx}]
    r m1 [expr {$x - 0.655}] [expr {$YRZ - $RZO}] [expr {$x + 0.655}] [expr {$YRZ - $RZI}]
    if {$dx < 0} { set xb1 $bx; set xb2 [expr {$x - 0.6}] } else { set xb1 [expr {$x + 0.6}]; set xb2 [expr {$bx + 0.3}] }
    r m1 $xb1 [expr {$YRZ - $RZO}] $xb2 [expr {$YRZ - $RZI}]
    r m1 $xb1 [expr {$YRZ + $RZI}] $xb2 [expr {$YRZ + $RZO}]
    r m1 $bx [expr {$YRZ - $RZO}] [expr {$bx + 0.3}] 43.4
    v1 [expr {$bx + 0.15}] 43.2
}
# n1: from the mirror's n1 track up a metal3 riser to the strip's bottom end
v2 $XRZ $YN1_C
vw m3 $XRZ $YN1_C $YRZB 0.6
v2 $XRZ $YRZB
v1 $XRZ $YRZB
# nz: from the top end up into Cc's bottom plate
v1 $XRZ $YRZT
v2 $XRZ $YRZT
vw m3 $XRZ $YRZT 44.2 0.8
# the vss track over the resistors, to the vss spine
hw m2 0.7 65.3 43.2
v2 1.0 43.2

# ---- the MIM capacitors ----------------------------------------------------------------------
# Each unit's capm painted, a x a (the schematic's units: Magic's generator
# stops at 30 um), mimcc 0.2 inside it; one metal3 sheet (bottom plate) and
# one metal4 sheet (top plate) 0.2 past every unit of a capacitor. The top
# plate (the first terminal) is metal4.
proc mimarray {x0 y0 a nx ny {gap 1.2}} {
    set pitch [expr {$a + $gap}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            r mimcap $x $y [expr {$x + $a}] [expr {$y + $a}]
            r mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $a - 0.2}] [expr {$y + $a - 0.2}]
        }
    }
    set x1 [expr {$x0 - 0.2}]; set y1 [expr {$y0 - 0.2}]
    set x2 [expr {$x0 + $nx * $pitch - $gap + 0.2}]; set y2 [expr {$y0 + $ny * $pitch - $gap + 0.2}]
    r m3 $x1 $y1 $x2 $y2
    r m4 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}
# Cf (ibf / vss): 4 units of 24.925
set CF [mimarray 0.8 44.2 24.925 2 2]
# Cc (out / nz): 9 units of 24.9, over Rz
set CC [mimarray 54.0 44.2 24.9 3 3]
# Co (out / vss): 4 units of 27.425, over M14
set CO [mimarray 133.2 44.2 27.425 2 2]
# vss: the left spine into Cf's bottom plate; Co's bottom plate out to the right spine
vw m3 1.0 0.3 44.2 0.6
v1 1.0 0.3
v2 1.0 0.3
r m3 [lindex $CO 2] 49.7 196.8 50.3
vw m3 196.5 0.3 50.3 0.6
v1 196.5 0.3
v2 196.5 0.3
# ibf: the spine up to a via3 below Cf, metal4 into its top plate
v3 3.8 42.4
vw m4 3.8 42.4 44.2 0.7
# out: Cc's and Co's top plates joined on metal4; M6's out track up a metal3
# riser to a via3 below Co; M7's out track up to M6's
r m4 [expr {[lindex $CC 2] - 0.3}] 45.0 [expr {[lindex $CO 0] + 0.3}] 99.0
v2 187.0 $YOUT_C
vw m3 187.0 $YOUT_C 42.4 0.6
v3 187.0 42.4
vw m4 187.0 42.4 44.2 0.7
v2 182.5 $YOUT_A
vw m3 182.5 $YOUT_A $YOUT_C 0.6
v2 182.5 $YOUT_C

# ---- the class-AB sink's coupling: Cb (n1 / g7) and Rb (ibf / g7) above Cf ------------------------
# Cb: one unit of 24.25 over Cf's left column (capm 1.6 um above Cf's), its
# top plate (metal4) n1, its bottom plate (metal3) g7. Rb: res_high_po W 0.35,
# fifteen L 20 pieces in series over Cf's right column, folded, strips along
# x on a pitch of 0.83 (the generator's); no dummies (Rb sets a time
# constant, its value is matched to nothing). ibf enters at strip 0's left
# end, down onto Cf's top plate (ibf); the pieces alternate right and left
# ends to strip 14, whose right end is g7.
# g7 and n1 come up metal4 risers in the gap between Cf and Cc (metal3 there
# would lie within 1.34 um of both capacitors, capm.11): g7 on a metal3 riser
# from row A's g7 track at x 50 to y 41, n1 by a via stack from the mirror's
# n1 track at x 55 and metal4 to y 41.3, each then jogged into the gap. At
# the top g7 goes down a via stack onto Rb's g7 end and on metal3 over Rb to
# Cb's bottom plate; n1 runs on metal4 over Rb into Cb's top plate.
set CB [mimarray 0.8 96.85 24.25 1 1]
load opamp_rb
box 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 20 nx 15 guard 0}]
save opamp_rb
load opamp
units internal
set XRB 39.4
set YRB 108.9
getcell opamp_rb 90 child 0 0 parent [um $XRB] [um $YRB]
proc yrb {j} { global YRB; return [expr {$YRB + 0.83 * ($j - 7)}] }
set XRBL [expr {$XRB - 11.0}]   ;# the left and right contact pads' centres
set XRBR [expr {$XRB + 11.0}]
foreach {a b} {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
    r m1 [expr {$XRBR - 1.05}] [expr {[yrb $a] - 0.125}] [expr {$XRBR + 1.05}] [expr {[yrb $b] + 0.125}]
}
foreach {a b} {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    r m1 [expr {$XRBL - 1.05}] [expr {[yrb $a] - 0.125}] [expr {$XRBL + 1.05}] [expr {[yrb $b] + 0.125}]
}
# ibf: strip 0's left end down to a via3 and onto Cf's top plate
v1 $XRBL [yrb 0]
v2 $XRBL [yrb 0]
vw m3 $XRBL [expr {[yrb 0] - 1.5}] [yrb 0] 0.6
v3 $XRBL [expr {[yrb 0] - 1.5}]
vw m4 $XRBL [expr {[lindex $CF 3] - 0.2}] [expr {[yrb 0] - 1.5}] 0.7
# the risers in the gap (Cf's sheets end at x 52.05, Cc's start at 53.8)
set XG7 52.6
set XN1 53.2
set YG7T 117.5
set YN1T 120.5
# g7: row A's track, a metal3 riser at x 50, the jog into the gap, up
v2 50.0 $YG7_A
vw m3 50.0 $YG7_A 41.0
v3 50.0 41.0
hw m4 50.0 [expr {$XG7 + 0.15}] 41.0
vw m4 $XG7 41.0 $YG7T 0.3
# at the top: left on metal4 to a via3 above Rb's g7 end, down onto it, and
# on metal3 into Cb's bottom plate
hw m4 $XRBR [expr {$XG7 + 0.15}] $YG7T
v3 $XRBR $YG7T
vw m3 $XRBR [yrb 14] $YG7T 0.6
v2 $XRBR [yrb 14]
v1 $XRBR [yrb 14]
hw m3 [expr {[lindex $CB 2] - 0.2}] $XRBR $YG7T 0.6
# n1: a via stack on the mirror's n1 track at x 55, metal4 up, the jog into
# the gap, up, and over Rb into Cb's top plate
v2 55.0 $YN1_C
v3 55.0 $YN1_C
vw m4 55.0 $YN1_C 41.5
hw m4 [expr {$XN1 - 0.15}] 55.2 41.3
vw m4 $XN1 41.3 $YN1T 0.3
hw m4 [expr {[lindex $CB 2] - 0.2}] [expr {$XN1 + 0.15}] $YN1T

# ---- the other spines and risers ----------------------------------------------------------------
# ib: row A's strip 0 and M10's drain at y 1.9, up to Rf's strip 1
v1 [sx nmir 0] 1.9
hw m2 2.1 [expr {[sx nmir 0] + 0.2}] 1.9
v2 2.4 1.9
vw m3 2.4 1.9 [yrf 1] 0.6
# ibf: M13's drain and row A's ibf track at y 3.8, up to Rf's strip 10 and Cf
vw m2 22.0 3.8 $YPAD_A
hw m2 3.5 22.2 3.8
v2 3.8 3.8
vw m3 3.8 3.8 42.4 0.6
# pd: the switches' gate bar at y 2.85, M8's gate, M14's strap at y 28.3
hw m2 4.9 10.05 2.85
v2 5.2 2.85
vw m3 5.2 2.85 28.3 0.6
# pdb: M9's drain at y 5.45, up to M8's drain and the M11/M12 gates
hw m2 6.3 [expr {[sx m9 1] + 0.2}] 5.45
v2 6.6 5.45
vw m3 6.6 5.45 20.85 0.6
# tail: row B's track down to row A's at two points, symmetric about row B's centre
foreach x {40.4 94.1} {
    v2 $x $YTAIL_B
    vw m3 $x $YTAIL_A $YTAIL_B 0.6
    v2 $x $YTAIL_A
}
# n1a and n1: row B's drains up to the mirror's tracks, symmetric about row B's centre
foreach {x yb yc} [list 66.0 $YN1A_B $YN1A_C 68.5 $YN1_B $YN1_C] {
    v2 $x $yb
    vw m3 $x $yb $yc 0.6
    v2 $x $yc
}

# ---- the ratio-high sink leg: M15 (W 4 / L 4 x 4 fingers, gates on top, on ibf) and its
# source switch M16 (W 4 / L 0.5 x 2, gate on ratio), right of row B's ring, above row A's
# right end (nothing over the input pair). M15: source strips 0, 2, 4 on sk, drain strips 1, 3
# on out; M16: strips 0 and 2 vss, strip 1 sk. Tracks on metal2 across both: sk at y 10.7,
# M16's vss at 11.9 out to the right vss spine (x 196.5) with a p-tap bar, out at 13.1 to
# the out riser (x 182.5); M15's gates up a metal3 riser at x 176 from row A's ibf track.
place m15 sky130_fd_pr__nfet_01v8 4 4 4 t 157.0 10.0
place m16 sky130_fd_pr__nfet_01v8 4 0.5 2 t 185.5 10.0
set YSK 10.7
set YVSS_R 11.9
set YOUT_R 13.1
foreach k {0 2 4} { v1 [sx m15 $k] $YSK }
v1 [sx m16 1] $YSK
hw m2 [expr {[sx m15 0] - 0.2}] [expr {[sx m16 1] + 0.2}] $YSK
foreach k {1 3} { v1 [sx m15 $k] $YOUT_R }
hw m2 [expr {[sx m15 1] - 0.2}] 182.8 $YOUT_R
v2 182.5 $YOUT_R
tapbar p 190.0 9.0 190.6 15.0
foreach x [list [sx m16 0] [sx m16 2] 190.3] { v1 $x $YVSS_R }
hw m2 [expr {[sx m16 0] - 0.2}] 196.8 $YVSS_R
v2 196.5 $YVSS_R
# M15's gate strap, to the ibf riser
r m1 [expr {[fx m15 0] - 0.5}] $PL(m15) 176.3 $PH(m15)
v1 176.0 [padc m15]
v2 176.0 [padc m15]
vw m3 176.0 $YPAD_A [padc m15] 0.6
v2 176.0 $YPAD_A
# M16's gate strap: the ratio port on a metal2 stub
r m1 [expr {[fx m16 0] - 0.2}] $PL(m16) [expr {[fx m16 1] + 0.2}] $PH(m16)
# (the via above the pads, clear of the strips' metal1)
set XRT [expr {([fx m16 0] + [fx m16 1]) / 2.0}]
set YRT [expr {$PH(m16) + 0.45}]
r m1 [expr {$XRT - 0.2}] $PL(m16) [expr {$XRT + 0.2}] [expr {$YRT + 0.2}]
v1 $XRT $YRT
hw m2 [expr {$XRT - 0.2}] 194.0 $YRT

# ---- ports, in the schematic's order, labelled on metal in the top cell; inner nets --------------
port_label vdd m1 177.5 37.7 1
port_label vss m1 195.0 0.3 2
port_label inp m2 8.5 $YINP 3
port_label inn m2 8.5 $YINN 4
port_label out m3 182.5 12.0 5
port_label ib m3 2.4 15.0 6
port_label pd m3 5.2 15.0 7
port_label ratio m2 193.6 $YRT 8
net_label n1 m2 90.0 $YN1_C
net_label nz m3 $XRZ 41.0
net_label n1a m2 50.0 $YN1A_C
net_label tail m2 60.0 $YTAIL_B
net_label ibf m3 3.8 30.0
net_label g7 m2 100.0 $YG7_A
net_label xs m2 150.0 $YXS_D
net_label pdb m3 6.6 15.0
net_label sk m2 180.0 $YSK

select top cell
save opamp
gds write opamp.gds
puts "opamp: wrote build/layout/opamp.mag and build/layout/opamp.gds"
quit -noprompt

# bias layout: the beta-multiplier reference of Volbiq with its start-up and
# power-down devices, drawn as xschem/bias.sch holds it (architecture section 9,
# design review B5). Run by `make layout` (or `make layout LAYOUT_CELLS=bias`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# It writes build/layout/bias.mag and build/layout/bias.gds (never committed).
#
# Plan (x to the right, y up; um):
#   y 11-24    PMOS row in one nwell, vdd tap rail on top. The mirror MP1-MP4
#              (W 20 L 4 each) as eight W 10 fingers in the common-centroid
#              order A B C D D C B A between two dummies; then MPPD, MPI and
#              the weak pull-up stack MPS1a-d (a column, a on top).
#   y 3-11     channel: one metal3 bus a net (ib1 ib2 pdb pb nb su pd, top
#              to bottom); every terminal reaches its bus on a straight
#              metal2 line with a via2.
#   y -5-3     NMOS row: MN2a MN2b MN1 MN2c MN2d (W 4 L 4), MN1 at the
#              centre, a dummy at each end, half a pitch off the PMOS
#              fingers so that no PMOS drop meets an NMOS rise; then MNS3,
#              MNS2, MNS4, MNPD, MNI. The net1 bar (metal2) under the row, the
#              vss tap rail below it.
#   y < -5     R1 (res_high_po W 1 L 52) as one straight strip between two
#              dummy strips of the same size tied to vss: one head resistance
#              on R1, as on the schematic (review B5).
# Gates are joined by metal1 bars at their contacts, sources run to their
# rail on metal1, drains leave through a via1 on the strip to a metal2 line.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the other leaves' scripts write beside them
foreach f [glob -nocomplain bias.mag bias_*.mag bias.gds] { file delete $f }

# ---- drawing helpers (as layout/sccore.tcl: um in, Magic's 5 nm units out) --------
units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 port_label

# ---- devices, from the kit's generators (sky130::*_draw), one cell each ---------------
# Sizes as the schematic's; the mirror PMOS W 20 is drawn as two fingers of
# W 10 (LVS adds parallel fingers). NMOS gate contacts on top, PMOS gate
# contacts at the bottom: both face the channel. No guard rings: the rows have
# tap rails. The res_high_po generator draws any width; W 1 extracts as the
# generic sky130_fd_pr__res_high_po, as the schematic names it.
foreach {cell dev pars} {
    bias_mp   sky130_fd_pr__pfet_01v8 {w 10 l 4 guard 0 topc 0 botc 1}
    bias_pl   sky130_fd_pr__pfet_01v8 {w 1 l 0.5 guard 0 topc 0 botc 1}
    bias_ps   sky130_fd_pr__pfet_01v8 {w 0.42 l 5 guard 0 topc 0 botc 1}
    bias_mn   sky130_fd_pr__nfet_01v8 {w 4 l 4 guard 0 topc 1 botc 0}
    bias_n1   sky130_fd_pr__nfet_01v8 {w 1 l 0.5 guard 0 topc 1 botc 0}
    bias_n05  sky130_fd_pr__nfet_01v8 {w 0.5 l 0.5 guard 0 topc 1 botc 0}
    bias_ns2  sky130_fd_pr__nfet_01v8 {w 1 l 1 guard 0 topc 1 botc 0}
    bias_ns3  sky130_fd_pr__nfet_01v8 {w 0.42 l 1 guard 0 topc 1 botc 0}
    bias_r    sky130_fd_pr__res_high_po_1p41 {w 1 l 52 guard 0}
} {
    load $cell
    box 0 0 0 0
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $pars]
    save $cell
}
load bias
units internal

# ---- rows ---------------------------------------------------------------------------
# The generators centre each device on its origin with its gate contact; from
# their cells: an NMOS (gate contact on top) has its diffusion at
# [y - W/2 - 0.155, y + W/2 - 0.155] and its gate contact's metal1 0.16 um
# above; a PMOS (contact below) has [y - W/2 + 0.18, y + W/2 + 0.18] and its
# gate metal1 0.205 um below. Source/drain strips' metal1 sit at
# x +- (L/2 + 0.145), 0.23 um wide. Every NMOS diffusion ends at YNT, every
# PMOS diffusion starts at YPB, so all gate contacts of a row share one y.
set YNT 1.845               ;# top of every NMOS diffusion
set YPB 11.98               ;# bottom of every PMOS diffusion
set YNG [expr {$YNT + 0.275}]   ;# centre of the NMOS gate contacts' metal1
set YPG [expr {$YPB - 0.32}]    ;# centre of the PMOS gate contacts' metal1
set YVDD 23.7               ;# vdd tap rail centre
set YVSS -4.5               ;# vss tap rail centre
set YNET1 -3.2              ;# net1 bar (metal2) under the NMOS row
set PITCH 5.2               ;# mirror finger pitch: L 4 + strips, 0.62 um of field between

# Channel buses, metal3, top to bottom: the PMOS-only outputs first, then the
# shared nets; a PMOS drop ends at its bus, an NMOS rise at its own, and where
# a drop and a rise share an x the rise's bus lies below the drop's.
set BUSES {ib1 ib2 pdb pb nb su pd}
foreach n $BUSES { set BUSY($n) [expr {10.6 - 1.2 * [lsearch $BUSES $n]}] }

proc nmos {cell x W} {
    global YNT
    getcell $cell child 0 0 parent [um $x] [um [expr {$YNT - $W / 2.0 + 0.155}]]
}
proc pmos {cell x ybot W} {
    getcell $cell child 0 0 parent [um $x] [um [expr {$ybot + $W / 2.0 - 0.18}]]
}
# Every landing on a bus: LAND(net) = list of x.
proc land {net x} { global LAND; lappend LAND($net) $x }
# A metal2 line from a via1 at (x, y) to its net's bus, with the via2 there.
proc tobus {x y net} {
    global BUSY
    v1 $x $y
    set yb $BUSY($net)
    r m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yb
    c via2 $x $yb
    land $net $x
}
# Source strip on metal1 straight to a rail (y0 is the strip's far end).
proc torail {x y0 yrail} {
    r m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $yrail
}

# ---- PMOS mirror: Dm A B C D D C B A Dm --------------------------------------------------
# A MP1 (drain nb), B MP2 (diode, drain pb), C MP3 (ib1), D MP4 (ib2); every
# gate pb. Each pair of fingers is point-symmetric about the row's centre
# (23.4): one centroid for the four devices. Left half: source left, drain
# right; right half mirrored.
set MPNET {A nb B pb C ib1 D ib2}
set MPROW {. A B C D D C B A .}
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$i * $PITCH}]
    set XP($i) $x
    pmos bias_mp $x $YPB 10
    set L [lindex $MPROW $i]
    set xl [expr {$x - 2.145}]; set xr [expr {$x + 2.145}]
    if {$L eq "."} {
        # dummy: both strips and the gate at vdd (the gate tied to its outer strip)
        torail $xl [expr {$YPB + 10}] $YVDD
        torail $xr [expr {$YPB + 10}] $YVDD
        set xo [expr {$i == 0 ? $xl : $xr}]
        set xi [expr {$i == 0 ? $x - 1.9 : $x + 1.9}]
        r m1 [expr {$xo - 0.115 * ($i == 0 ? 1 : -1)}] [expr {$YPB - 0.435}] $xi [expr {$YPB + 0.1}]
        continue
    }
    if {$i <= 4} { set xs $xl; set xd $xr } else { set xs $xr; set xd $xl }
    torail $xs [expr {$YPB + 10}] $YVDD
    if {$L eq "B"} {
        # MP2, the diode: drain strip down to the gate bar on metal1
        r m1 [expr {$xd - 0.115}] [expr {$YPB - 0.3}] [expr {$xd + 0.115}] [expr {$YPB + 0.1}]
    } else {
        tobus $xd [expr {$YPB + 5.0}] [dict get $MPNET $L]
    }
}
# gate bar (pb) under the eight fingers, down to the pb bus at both MP2 fingers' centres
r m1 [expr {$XP(1) - 1.98}] [expr {$YPB - 0.435}] [expr {$XP(8) + 1.98}] [expr {$YPB - 0.205}]
tobus $XP(2) $YPG pb
tobus $XP(7) $YPG pb

# ---- NMOS mirror: Dm 2a 2b 1 2c 2d Dm -------------------------------------------------------
# MN1 (diode, nb) at the centre, the four MN2 units (drain pb, source net1)
# two a side: MN1 and MN2 share one centroid. Centres half a pitch off the
# PMOS fingers.
set MNROW {. a a 1 a a .}
set XN0 [expr {$XP(4) + $PITCH / 2.0 - 3 * $PITCH}]
for {set j 0} {$j < 7} {incr j} {
    set x [expr {$XN0 + $j * $PITCH}]
    set XN($j) $x
    nmos bias_mn $x 4
    set L [lindex $MNROW $j]
    set xl [expr {$x - 2.145}]; set xr [expr {$x + 2.145}]
    set ybot [expr {$YNT - 4}]
    if {$L eq "."} {
        torail $xl $ybot $YVSS
        torail $xr $ybot $YVSS
        set xo [expr {$j == 0 ? $xl : $xr}]
        set xi [expr {$j == 0 ? $x - 1.9 : $x + 1.9}]
        r m1 [expr {$xo - 0.115 * ($j == 0 ? 1 : -1)}] [expr {$YNT - 0.1}] $xi [expr {$YNT + 0.39}]
        continue
    }
    if {$j < 3} { set xs $xl; set xd $xr } else { set xs $xr; set xd $xl }
    if {$L eq "1"} {
        # MN1, the diode: drain strip up to the gate bar, source to vss
        r m1 [expr {$xd - 0.115}] [expr {$YNT - 0.1}] [expr {$xd + 0.115}] [expr {$YNT + 0.3}]
        torail $xs $ybot $YVSS
    } else {
        tobus $xd [expr {$YNT - 2.0}] pb
        # source to the net1 bar
        v1 $xs [expr {$YNT - 3.6}]
        r m2 [expr {$xs - 0.15}] [expr {$YNT - 3.6}] [expr {$xs + 0.15}] $YNET1
        lappend NET1X $xs
    }
}
# gate bar (nb) over the five fingers, up to the nb bus at MN1's centre
r m1 [expr {$XN(1) - 1.98}] [expr {$YNT + 0.16}] [expr {$XN(5) + 1.98}] [expr {$YNT + 0.39}]
tobus $XN(3) $YNG nb

# ---- start-up and power-down devices ----------------------------------------------------------
# Each small device: source (left strip) on metal1 to its rail, drain (right
# strip) by via1 and metal2 to its bus, gate contact's metal1 carried left
# past the source strip to a via1 and metal2 to its bus.
proc small_n {cell x W L g d} {
    global YNT YNG YVSS
    nmos $cell $x $W
    torail [expr {$x - $L / 2.0 - 0.145}] [expr {$YNT - $W}] $YVSS
    tobus [expr {$x + $L / 2.0 + 0.145}] [expr {$YNT - $W / 2.0}] $d
    set xv [expr {$x - $L / 2.0 - 0.7}]
    r m1 [expr {$xv - 0.2}] [expr {$YNT + 0.16}] $x [expr {$YNT + 0.39}]
    tobus $xv $YNG $g
}
proc small_p {cell x W L g d} {
    global YPB YPG YVDD
    pmos $cell $x $YPB $W
    torail [expr {$x - $L / 2.0 - 0.145}] [expr {$YPB + $W}] $YVDD
    tobus [expr {$x + $L / 2.0 + 0.145}] [expr {$YPB + $W / 2.0}] $d
    set xv [expr {$x - $L / 2.0 - 0.7}]
    r m1 [expr {$xv - 0.2}] [expr {$YPB - 0.435}] $x [expr {$YPB - 0.205}]
    tobus $xv $YPG $g
}
# NMOS, right of the mirror row
small_n bias_ns3 45.0 0.42 1   su pb     ;# MNS3, the kick: pulls pb down while su is high
small_n bias_ns2 48.2 1    1   nb su     ;# MNS2: pulls su low once nb is up
small_n bias_n05 51.2 0.5  0.5 pd su     ;# MNS4: holds su low in pd
small_n bias_n1  53.9 1    0.5 pd nb     ;# MNPD: pulls nb to vss in pd
small_n bias_n05 56.6 0.5  0.5 pd pdb    ;# MNI: pd inverter
# PMOS, right of the mirror row
small_p bias_pl  51.5 1    0.5 pdb pb    ;# MPPD: pulls pb to vdd in pd
small_p bias_pl  54.2 1    0.5 pd pdb    ;# MPI: pd inverter

# The weak pull-up MPS1a-d (W 0.42 L 5, gates pd): a column, d at the bottom
# (its gate contact on the row's gate line), a on top. The chain vdd - a - net2
# - b - net3 - c - net4 - d - su zigzags by metal1 links outside the strips
# (0.62 um clear of the gate contacts); the four gates meet on one metal2 line.
set XS 60.5
for {set k 0} {$k < 4} {incr k} {
    set yb($k) [expr {$YPB + 1.6 * $k}]
    pmos bias_ps $XS $yb($k) 0.42
    v1 $XS [expr {$yb($k) - 0.32}]
}
proc link {side k1 k2} {
    global XS yb
    set s [expr {$side eq "r" ? 1 : -1}]
    set xin [expr {$XS + $s * 2.53}]
    set xout [expr {$XS + $s * 3.4}]
    set xm [expr {$XS + $s * 3.1}]
    foreach k [list $k1 $k2] { r m1 $xin $yb($k) $xout [expr {$yb($k) + 0.42}] }
    r m1 $xm $yb($k1) $xout [expr {$yb($k2) + 0.42}]
}
link r 0 1      ;# d and c: net4
link l 1 2      ;# c and b: net3
link r 2 3      ;# b and a: net2
torail [expr {$XS - 2.645}] [expr {$yb(3) + 0.42}] $YVDD     ;# a's source
tobus [expr {$XS - 2.645}] [expr {$yb(0) + 0.21}] su          ;# d's drain
r m2 [expr {$XS - 0.15}] [expr {$yb(3) - 0.32}] [expr {$XS + 0.15}] $YPG
tobus $XS $YPG pd

# ---- R1 and its dummies ------------------------------------------------------------------------
# Three strips of W 1 L 52 on a 2 um pitch, turned to run along x under the
# rows. R1 (the middle one) from net1 (left end) to vss (right end); the dummies
# have both ends at vss.
set XR [expr {$XP(4) + $PITCH / 2.0}]
set YR -8.8
foreach dy {2 0 -2} { getcell bias_r 90 child 0 0 parent [um $XR] [um [expr {$YR + $dy}]] }
set xpl [expr {$XR - 27.0}]     ;# centre of the left end pads (25.945-28.05 from the centre)
set xpr [expr {$XR + 27.0}]
# right ends: one metal1 bar up to the vss rail
r m1 [expr {$xpr - 1.0}] [expr {$YR - 2.45}] [expr {$xpr + 1.0}] $YVSS
# dummies' left ends: a metal1 bar left of R1's end, up to the vss rail
set xb [expr {$xpl - 1.6}]
r m1 [expr {$xb - 0.4}] [expr {$YR - 2.45}] $xb $YVSS
foreach dy {2 -2} {
    r m1 [expr {$xb - 0.4}] [expr {$YR + $dy - 0.45}] [expr {$xpl - 1.0}] [expr {$YR + $dy + 0.45}]
}
# R1's left end: via1 and metal2 up to the net1 bar, which runs under the NMOS row
v1 [expr {$xpl + 0.4}] $YR
r m2 [expr {$xpl + 0.25}] $YR [expr {$xpl + 0.55}] $YNET1
lappend NET1X [expr {$xpl + 0.4}]
set NET1X [lsort -real $NET1X]
r m2 [expr {[lindex $NET1X 0] - 0.15}] [expr {$YNET1 - 0.15}] [expr {[lindex $NET1X end] + 0.15}] [expr {$YNET1 + 0.15}]

# ---- rails and the nwell --------------------------------------------------------------------------
set XL [expr {$XP(0) - 2.6}]
set XRT [expr {$XS + 3.7}]
r nwell [expr {$XL - 0.3}] [expr {$YPB - 1.1}] [expr {$XRT + 0.3}] [expr {$YVDD + 0.6}]
r nsubdiff $XL [expr {$YVDD - 0.3}] $XRT [expr {$YVDD + 0.3}]
r li $XL [expr {$YVDD - 0.2}] $XRT [expr {$YVDD + 0.2}]
r m1 $XL [expr {$YVDD - 0.3}] $XRT [expr {$YVDD + 0.3}]
r nsc [expr {$XL + 0.3}] [expr {$YVDD - 0.1}] [expr {$XRT - 0.3}] [expr {$YVDD + 0.1}]
r mcon [expr {$XL + 0.3}] [expr {$YVDD - 0.1}] [expr {$XRT - 0.3}] [expr {$YVDD + 0.1}]
set XLS [expr {$xb - 0.4}]
set XRS 57.6
r psubdiff $XLS [expr {$YVSS - 0.3}] $XRS [expr {$YVSS + 0.3}]
r li $XLS [expr {$YVSS - 0.2}] $XRS [expr {$YVSS + 0.2}]
r m1 $XLS [expr {$YVSS - 0.3}] $XRS [expr {$YVSS + 0.3}]
r psc [expr {$XLS + 0.3}] [expr {$YVSS - 0.1}] [expr {$XRS - 0.3}] [expr {$YVSS + 0.1}]
r mcon [expr {$XLS + 0.3}] [expr {$YVSS - 0.1}] [expr {$XRS - 0.3}] [expr {$YVSS + 0.1}]

# ---- buses -----------------------------------------------------------------------------------------
foreach net $BUSES {
    set xs [lsort -real $LAND($net)]
    set x1 [expr {[lindex $xs 0] - 0.8}]
    set x2 [expr {[lindex $xs end] + 0.8}]
    r m3 $x1 [expr {$BUSY($net) - 0.3}] $x2 [expr {$BUSY($net) + 0.3}]
    set XBUS($net) [list $x1 $x2]
}

# ---- ports, in the schematic's order, labelled on metal in the top cell ------------------------
set i 0
foreach p {vdd vss pd ib1 ib2} {
    incr i
    switch $p {
        vdd { port_label vdd m1 [expr {$XL + 0.5}] $YVDD $i }
        vss { port_label vss m1 [expr {$XLS + 0.5}] $YVSS $i }
        default { port_label $p m3 [expr {[lindex $XBUS($p) 1] - 0.3}] $BUSY($p) $i }
    }
}

select top cell
save bias
gds write bias.gds
puts "bias: wrote build/layout/bias.mag and build/layout/bias.gds"
quit -noprompt

# clkgen layout: the two-phase non-overlapping clock generator of the Volbiq
# biquad, drawn as xschem/clkgen.sch holds it (architecture section 9). Run
# by `make layout` (or `make layout LAYOUT_CELLS=clkgen`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clkgen.tcl
# It writes build/layout/clkgen.mag and build/layout/clkgen.gds (never committed).
#
# Plan (x to the right, y up; um). Two rows of gates, one a phase, the upper
# row mirrored about the shared vdd rail, so both PMOS rows sit in one nwell:
#   row A (y 0 .. 11.75): phase 1. vss tap rail at the bottom, NMOS row, a
#        routing gap, PMOS row, the vdd tap rail at the centre line.
#   row B (y 11.75 .. 23.5): phase 2, the mirror image: PMOS row under the
#        vdd rail, gap, NMOS row, vss tap rail at the top.
# Signals flow right to left in both rows: input NOR and clock inverter (row
# A only), latch NOR3, delay chain D1 (4 long-L inverters), D2 (4), the tap
# NOR and the early-tap inverter, then the pass gates, pre-drivers and
# drivers at the left end. The eight phase lines leave on the left side,
# where the core sits: its clock lines end at its right side.
# Wiring: metal1 inside the rows (device strips, gate lines, the gap's
# verticals, the links from a gate's output to its left neighbour's input);
# metal2 tracks along each row's gap for the nets that reach further; metal3
# for the crossings between the rows at the right margin and for the phase
# lines; li for the pass gates' gate ties to the rails.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the other leaves' scripts write beside them
foreach f [glob -nocomplain clkgen.mag clkgen_*.mag clkgen.gds] { file delete $f }

# ---- drawing helpers (as layout/sccore.tcl: um in, Magic's 5 nm units out) ----
units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 port_label

# ---- rows: row A as drawn, row B its mirror about the vdd rail's centre ------
set YC 11.75                 ;# vdd rail centre
set H  [expr {2 * $YC}]      ;# cell height, vss rail to vss rail
proc Y {row y} { global H; if {$row eq "A"} { return $y }; return [expr {$H - $y}] }
proc rr {row layer x1 y1 x2 y2} { r $layer $x1 [Y $row $y1] $x2 [Y $row $y2] }
proc v1r {row x y} { v1 $x [Y $row $y] }

# Row-local heights (row A; row B mirrors them).
set YNT  2.0                 ;# top of every NMOS diffusion: gate contacts in line above it
set YLNK 2.75                ;# metal1 links, output to the left neighbour's input
proc yt {i} { return [expr {3.4 + 0.6 * $i}] }   ;# metal2 track i of the gap
set YPB  7.885               ;# bottom of every PMOS diffusion: gate contacts in line below it
set YVR  11.45               ;# lower edge of the vdd rail's metal1
set YLINE {8.1 9.0 9.9 10.8} ;# the phase lines (metal3) over the PMOS row

# ---- devices: the kit's generators, one cell a size and orientation -------------
# In row A the NMOS gate contact is above its diffusion (topc) and the PMOS's
# below (botc), both facing the gap; row B takes the other two, its mirror.
# Every size of the schematic, drawn first (both orientations).
proc devname {kind w l o} {
    return [format "clkgen_%s%03d_%03d_%s" $kind [expr {round($w * 100)}] [expr {round($l * 100)}] $o]
}
foreach {kind w l} {
    n 0.42 0.15  n 0.42 0.25  n 1.0 0.25  n 0.42 1.5  n 0.42 2.0
    p 0.84 0.15  p 0.84 0.25  p 2.0 0.25  p 3.0 0.25  p 0.42 1.5  p 0.42 2.0
    p 1.0 0.15   p 1.5 0.15
} {
    set dev [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    foreach o {t b} {
        load [devname $kind $w $l $o]
        box 0 0 0 0
        sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] \
            [list w $w l $l guard 0 topc [expr {$o eq "t"}] botc [expr {$o eq "b"}]]]
        save [devname $kind $w $l $o]
    }
}
proc devcell {kind w l row} {
    return [devname $kind $w $l [expr {($kind eq "n") == ($row eq "A") ? "t" : "b"}]]
}
load clkgen
units internal
# Place one device with its gate at x: the NMOS's diffusion top at YNT, the
# PMOS's bottom at YPB (row-local).
proc place {row kind x w l} {
    global YNT YPB H
    if {$kind eq "n"} { set oy [expr {$YNT - $w / 2.0 + 0.155}] } else { set oy [expr {$YPB + $w / 2.0 - 0.18}] }
    if {$row eq "B"} { set oy [expr {$H - $oy}] }
    getcell [devcell $kind $w $l $row] child 0 0 parent [um $x] [um $oy]
}

# Offsets from a gate's centre x (from the generator's geometry): its source
# and drain strips' metal1 spans l/2+0.03 .. l/2+0.26; its gate contact's
# metal1 spans +-pe; a signal taken through the gap runs on a metal1 vertical
# at +-(pe+0.2 .. pe+0.5), clear of the contacts and of the gate line (+-0.145);
# a column is 2 h wide, so that two neighbours' verticals and via pads clear.
proc pe {l} { return [expr {max(0.145, $l / 2.0 - 0.02)}] }
proc xv {l} { return [expr {[pe $l] + 0.35}] }
proc hw {l} { return [expr {[pe $l] + 0.65}] }

# A strip (side -1 left, +1 right) to the row's rail: NMOS down to vss, PMOS up to vdd.
proc to_rail {row kind x side w l} {
    global YNT YPB YVR
    set x1 [expr {$x + $side * ($l / 2.0 + 0.03)}]
    set x2 [expr {$x + $side * ($l / 2.0 + 0.26)}]
    if {$kind eq "n"} { rr $row m1 $x1 0.3 $x2 [expr {$YNT - $w + 0.1}] } else { rr $row m1 $x1 [expr {$YPB + $w - 0.1}] $x2 [expr {$YVR + 0.3}] }
}
# A strip joined to the gap vertical on its side: a metal1 jog over the
# diffusion's height.
proc jog {row kind x side w l} {
    global YNT YPB
    set x1 [expr {$x + $side * ($l / 2.0 + 0.03)}]
    set x2 [expr {$x + $side * ([xv $l] + 0.15)}]
    if {$kind eq "n"} { rr $row m1 $x1 [expr {$YNT - $w}] $x2 $YNT } else { rr $row m1 $x1 $YPB $x2 [expr {$YPB + $w}] }
}
# The gap vertical on a side, from y1 to y2 (row-local).
proc vert {row x side l y1 y2} {
    set xc [expr {$x + $side * [xv $l]}]
    rr $row m1 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2
    return $xc
}
# The gate line: NMOS gate contact to PMOS gate contact.
proc gateline {row x} {
    global YNT YPB
    rr $row m1 [expr {$x - 0.145}] [expr {$YNT + 0.2}] [expr {$x + 0.145}] [expr {$YPB - 0.25}]
}

# ---- gates ---------------------------------------------------------------------
# Each returns the x of its pins: in (gate line) and out (left vertical).
# Inverter: both drains on the left (the output), both sources on the right.
proc inv {row x wn ln wp lp {ytop {}}} {
    global YNT YPB
    place $row n $x $wn $ln
    place $row p $x $wp $lp
    set l [expr {max($ln, $lp)}]
    to_rail $row n $x 1 $wn $ln
    to_rail $row p $x 1 $wp $lp
    jog $row n $x -1 $wn $l
    jog $row p $x -1 $wp $l
    if {$ytop eq ""} { set ytop [expr {$YPB + $wp}] }
    set xo [vert $row $x -1 $l [expr {$YNT - $wn}] $ytop]
    gateline $row $x
    return [list $x $xo]
}
# NOR of n inputs on n columns xs (left to right): NMOS in parallel (drain
# left, source right), PMOS in series from vdd at the right column to the
# output at the left one; the NMOS drains meet on track tn. Returns {x of each input's gate line} {x of the
# output vertical} {x of every NMOS drain's vertical, for the local track}.
proc nor {row xs wn wp tn} {
    global YNT YPB
    set n [llength $xs]
    set l 0.15
    set ins {}; set nd {}
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xs $i]
        place $row n $x $wn $l
        place $row p $x $wp $l
        to_rail $row n $x 1 $wn $l
        jog $row n $x -1 $wn $l
        gateline $row $x
        lappend ins $x
        if {$i == 0} {
            jog $row p $x -1 $wp $l
            set xo [vert $row $x -1 $l [expr {$YNT - $wn}] [expr {$YPB + $wp}]]
            lappend nd $xo
        } else {
            lappend nd [vert $row $x -1 $l [expr {$YNT - $wn}] [expr {[yt $tn] + 0.2}]]
            # series link: the previous PMOS's right strip to this one's left strip
            set xp [lindex $xs [expr {$i - 1}]]
            rr $row m1 [expr {$xp + $l / 2.0 + 0.03}] [expr {$YPB + 0.05}] [expr {$x - $l / 2.0 - 0.03}] [expr {$YPB + 0.35}]
        }
        if {$i == $n - 1} { to_rail $row p $x 1 $wp $l }
    }
    return [list $ins $xo $nd]
}
# Always-on pass gate: NMOS gate tied to vdd, PMOS gate to vss, by li from the
# rails (under the gap's metal1); a on the right, y on the left. Returns {xa xy}.
proc pass {row x wn wp} {
    global YNT YPB YC
    set l 0.15
    place $row n $x $wn $l
    place $row p $x $wp $l
    foreach s {-1 1} {
        jog $row n $x $s $wn $l
        jog $row p $x $s $wp $l
    }
    set xy [vert $row $x -1 $l [expr {$YNT - $wn}] [expr {$YPB + $wp}]]
    set xa [vert $row $x 1 $l [expr {$YNT - $wn}] [expr {$YPB + $wp}]]
    # the gate contacts' metal1 joins nothing: widened to metal1's minimum area
    rr $row m1 [expr {$x - 0.2}] [expr {$YNT + 0.16}] [expr {$x + 0.2}] [expr {$YNT + 0.39}]
    rr $row m1 [expr {$x - 0.2}] [expr {$YPB - 0.435}] [expr {$x + 0.2}] [expr {$YPB - 0.205}]
    # NMOS gate to vdd: li down from the vdd rail, left of the column
    rr $row li [expr {$x - 0.665}] [expr {$YNT + 0.22}] [expr {$x - 0.495}] $YC
    rr $row li [expr {$x - 0.665}] [expr {$YNT + 0.22}] $x [expr {$YNT + 0.39}]
    # PMOS gate to vss: li up from the vss rail, right of the column
    rr $row li [expr {$x + 0.495}] 0.3 [expr {$x + 0.665}] [expr {$YPB - 0.26}]
    rr $row li $x [expr {$YPB - 0.43}] [expr {$x + 0.665}] [expr {$YPB - 0.26}]
    return [list $xa $xy]
}
# A metal1 link at YLNK from an output vertical to the input gate line on its left.
proc link {row xo xin} {
    global YLNK
    rr $row m1 [expr {$xin - 0.145}] [expr {$YLNK - 0.15}] [expr {$xo + 0.15}] [expr {$YLNK + 0.15}]
}
# A pin on a metal2 track: via1 at (x, track), remembered for the track's span.
proc pin {row net x} {
    global TRK SPAN
    v1r $row $x [yt $TRK($row,$net)]
    lappend SPAN($row,$net) $x
}

# ---- columns ------------------------------------------------------------------
# Columns from the left: x of each gate, 2 hw apart from its neighbours.
set XCOL 0.8
proc col {l} {
    global XCOL LASTH
    if {[info exists LASTH]} { set XCOL [expr {$XCOL + $LASTH + [hw $l]}] } else { set XCOL [expr {$XCOL + [hw $l]}] }
    set LASTH [hw $l]
    return $XCOL
}
proc restart {} { global XCOL LASTH; set XCOL 0.8; unset -nocomplain LASTH }

# Metal2 tracks of each row's gap (track 0 next to the NMOS gate contacts).
# Nets on one track never overlap in x (checked below).
array set TRK {
    A,p1 0  A,s1y 1  A,nY 4  A,s1z 2  A,s1a1 3  A,nLA 1  A,nIN 1
    A,ckn 2  A,p2 3  A,pd 4  A,ck 5  A,clk 6
    B,p2 0  B,s2y 1  B,nY 4  B,s2z 2  B,s2a1 3  B,nLB 1
    B,p1 3  B,pd 4  B,ck 5
}

# Sizes as the schematic (scripts/gen_clkgen.py), each device W/L in um.
# Delay chains: 0.42/2.0 (D1) and 0.42/1.5 (D2); drivers NMOS 1.0/0.25, PMOS
# 3.0/0.25 (p, pe) and 2.0/0.25 (pb, peb); pre-drivers 0.42/0.25 and
# 0.84/0.25; pass gates 0.42/0.15 and 0.84/0.15; tap NOR 0.42/0.15 and
# 1.0/0.15; early-tap and clock inverters 0.42/0.15 and 0.84/0.15; latch
# NOR3 0.42/0.15 and 1.5/0.15; input NOR 0.42/0.15 and 1.0/0.15.
# Each driver's output vertical reaches up to its phase line.
proc side {row k} {
    global YLINE OUT TRK XCOL
    set py [expr {$row eq "A" ? "p1" : "p2"}]
    set s "s$k"
    restart
    # drivers and pre-drivers, left end: pb, its pre-driver, p, its pass gate,
    # then the same for the early phase
    set c_pbd [inv $row [col 0.25] 1.0 0.25 2.0 0.25 [expr {[lindex $YLINE 0] + 0.25}]]
    set c_pi  [inv $row [col 0.25] 0.42 0.25 0.84 0.25]
    set c_pd  [inv $row [col 0.25] 1.0 0.25 3.0 0.25 [expr {[lindex $YLINE 1] + 0.25}]]
    set c_pt  [pass $row [col 0.15] 0.42 0.84]
    set c_ebd [inv $row [col 0.25] 1.0 0.25 2.0 0.25 [expr {[lindex $YLINE 2] + 0.25}]]
    set c_ei  [inv $row [col 0.25] 0.42 0.25 0.84 0.25]
    set c_ed  [inv $row [col 0.25] 1.0 0.25 3.0 0.25 [expr {[lindex $YLINE 3] + 0.25}]]
    set c_et  [pass $row [col 0.15] 0.42 0.84]
    set c_z   [inv $row [col 0.15] 0.42 0.15 0.84 0.15]
    set xy0 [col 0.15]; set xy1 [col 0.15]
    set c_y   [nor $row [list $xy0 $xy1] 0.42 1.0 $TRK($row,nY)]
    set d2 {}; foreach i {4 3 2 1} { lappend d2 [inv $row [col 1.5] 0.42 1.5 0.42 1.5] }
    set d1 {}; foreach i {4 3 2 1} { lappend d1 [inv $row [col 2.0] 0.42 2.0 0.42 2.0] }
    # outputs to the phase lines
    set OUT(${py}b)  [lindex $c_pbd 1]
    set OUT($py)     [lindex $c_pd 1]
    set OUT(${py}eb) [lindex $c_ebd 1]
    set OUT(${py}e)  [lindex $c_ed 1]
    # links (right to left): pre-driver -> pb driver, pass -> p driver, ...
    link $row [lindex $c_pi 1] [lindex $c_pbd 0]
    link $row [lindex $c_pt 1] [lindex $c_pd 0]
    link $row [lindex $c_ei 1] [lindex $c_ebd 0]
    link $row [lindex $c_et 1] [lindex $c_ed 0]
    # D1 chain (rightmost first), D1 -> D2, D2 chain, D2 -> tap NOR's vdd-end input
    for {set i 0} {$i < 3} {incr i} { link $row [lindex $d1 [expr {$i + 1}] 1] [lindex $d1 $i 0] }
    link $row [lindex $d1 0 1] [lindex $d2 3 0]
    for {set i 0} {$i < 3} {incr i} { link $row [lindex $d2 [expr {$i + 1}] 1] [lindex $d2 $i 0] }
    link $row [lindex $d2 0 1] [lindex $c_y 0 1]
    # tracks
    pin $row ${s}y [lindex $c_pi 0]
    pin $row ${s}y [lindex $c_pt 0]
    pin $row ${s}y [lindex $c_y 1]
    pin $row ${s}z [lindex $c_ei 0]
    pin $row ${s}z [lindex $c_et 0]
    pin $row ${s}z [lindex $c_z 1]
    pin $row ${s}a1 [lindex $c_z 0]
    pin $row ${s}a1 [lindex $c_y 0 0]
    pin $row ${s}a1 [lindex $d1 0 1]
    foreach x [lindex $c_y 2] { pin $row nY $x }
    pin $row $py [lindex $c_pd 1]
    # the latch output 'a' / 'b' enters D1's rightmost inverter
    return [list [lindex $d1 3 0] $XCOL]
}

# Row A: phase 1, then the latch NOR3 (ckn, p2, pd from the output end), the
# clock inverter and the input NOR (clk, pd).
lassign [side A 1] xa_in xend
set la [nor A [list [col 0.15] [col 0.15] [col 0.15]] 0.42 1.5 $TRK(A,nLA)]
set ck [inv A [col 0.15] 0.42 0.15 0.84 0.15]
set in [nor A [list [col 0.15] [col 0.15]] 0.42 1.0 $TRK(A,nIN)]
set XA_END [expr {$XCOL + [hw 0.15]}]
link A [lindex $la 1] $xa_in
link A [lindex $in 1] [lindex $ck 0]
pin A ckn [lindex $la 0 0]
pin A ckn [lindex $in 1]
pin A p2  [lindex $la 0 1]
pin A pd  [lindex $la 0 2]
pin A pd  [lindex $in 0 1]
pin A ck  [lindex $ck 1]
pin A clk [lindex $in 0 0]
foreach x [lindex $la 2] { pin A nLA $x }
foreach x [lindex $in 2] { pin A nIN $x }

# Row B: phase 2, then the latch NOR3 (ck, p1, pd from the output end).
lassign [side B 2] xb_in xend
set lb [nor B [list [col 0.15] [col 0.15] [col 0.15]] 0.42 1.5 $TRK(B,nLB)]
link B [lindex $lb 1] $xb_in
pin B ck [lindex $lb 0 0]
pin B p1 [lindex $lb 0 1]
pin B pd [lindex $lb 0 2]
foreach x [lindex $lb 2] { pin B nLB $x }

# ---- the right margin: metal3 crossings between the rows -------------------------
# Each net that both rows use rises on its own metal3 vertical, from its
# track in row A to its track in row B; vss joins the two rails there too.
set XM0 [expr {$XA_END + 0.8}]
set k 0
foreach net {ck p2 p1 pd} {
    set x [expr {$XM0 + 1.0 * $k}]
    set XM($net) $x
    foreach row {A B} {
        lappend SPAN($row,$net) $x
        set y [Y $row [yt $TRK($row,$net)]]
        r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        c via2 $x $y
    }
    r m3 [expr {$x - 0.2}] [Y A [yt $TRK(A,$net)]] [expr {$x + 0.2}] [Y B [yt $TRK(B,$net)]]
    incr k
}
set XVSS [expr {$XM0 + 1.0 * $k}]
foreach y [list 0.3 [expr {$H - 0.3}]] {
    v1 $XVSS $y
    c via2 $XVSS $y
}
r m3 [expr {$XVSS - 0.2}] 0.1 [expr {$XVSS + 0.2}] [expr {$H - 0.1}]
set XR [expr {$XVSS + 0.8}]
# clk runs on to the right edge, where its port is
lappend SPAN(A,clk) [expr {$XR - 0.2}]

# ---- metal2 tracks, each over its pins' span; no two nets of a track overlap ----
foreach key [lsort [array names SPAN]] {
    lassign [split $key ,] row net
    set xs [lsort -real $SPAN($key)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    set y [yt $TRK($key)]
    rr $row m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend USED($row,$TRK($key)) [list $x1 $x2 $net]
    set XSPAN($key) [list $x1 $x2]
}
foreach key [array names USED] {
    set segs [lsort -real -index 0 $USED($key)]
    for {set i 1} {$i < [llength $segs]} {incr i} {
        lassign [lindex $segs [expr {$i - 1}]] a1 a2 an
        lassign [lindex $segs $i] b1 b2 bn
        if {$b1 < $a2 + 0.3} { error "clkgen: track $key: $an and $bn overlap" }
    }
}

# ---- the phase lines: metal3 from the left edge, all eight of one length --------
# Every line spans x 0 .. the rightmost driver's output + 0.5, so each carries
# the same metal whatever its driver's place; each is reached from its
# driver's output vertical by via1 and via2.
set XLEND [expr {max($OUT(p1e), $OUT(p1)) + 0.5}]
foreach {row py} {A p1 B p2} {
    foreach net [list ${py}b $py ${py}eb ${py}e] y $YLINE {
        set ya [Y $row $y]
        v1 $OUT($net) $ya
        c via2 $OUT($net) $ya
        r m3 0 [expr {$ya - 0.2}] $XLEND [expr {$ya + 0.2}]
        set YL($net) $ya
    }
}

# ---- tap rails and the one nwell ---------------------------------------------------
set XL 0.0
foreach row {A B} {
    rr $row psubdiff $XL 0.0 $XR 0.6
    rr $row li $XL 0.1 $XR 0.5
    rr $row m1 $XL 0.0 $XR 0.6
    rr $row psc [expr {$XL + 0.3}] 0.2 [expr {$XR - 0.3}] 0.4
    rr $row mcon [expr {$XL + 0.3}] 0.2 [expr {$XR - 0.3}] 0.4
}
r nwell [expr {$XL - 0.3}] [expr {$YPB - 0.6}] [expr {$XR + 0.3}] [expr {$H - $YPB + 0.6}]
r nsubdiff $XL [expr {$YC - 0.3}] $XR [expr {$YC + 0.3}]
r li $XL [expr {$YC - 0.2}] $XR [expr {$YC + 0.2}]
r m1 $XL [expr {$YC - 0.3}] $XR [expr {$YC + 0.3}]
r nsc [expr {$XL + 0.3}] [expr {$YC - 0.1}] [expr {$XR - 0.3}] [expr {$YC + 0.1}]
r mcon [expr {$XL + 0.3}] [expr {$YC - 0.1}] [expr {$XR - 0.3}] [expr {$YC + 0.1}]

# ---- ports, in the schematic's order, labelled on metal in the top cell ------------
set i 0
foreach p {vdd vss clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb} {
    incr i
    switch -glob $p {
        vdd { port_label vdd m1 [expr {$XR - 0.5}] $YC $i }
        vss { port_label vss m1 [expr {$XR - 0.5}] 0.3 $i }
        clk { port_label clk m2 [expr {$XR - 0.4}] [yt $TRK(A,clk)] $i }
        pd  { port_label pd m3 $XM(pd) $YC $i }
        default { port_label $p m3 0.3 $YL($p) $i }
    }
}

select top cell
save clkgen
gds write clkgen.gds
puts [format "clkgen: wrote build/layout/clkgen.mag and build/layout/clkgen.gds (%.2f x %.2f um)" $XR $H]
quit -noprompt

# sccore layout: the capacitor array, switches and trim of the Volbiq biquad,
# drawn as xschem/sccore.sch holds it (architecture sections 7 and 10, design
# review R7, P1, P5, B2), with the second clock ratio's added branches. Run by
# `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sccore.tcl
# It writes build/layout/sccore.mag and build/layout/sccore.gds (never committed).
#
# Plan (x to the right, y up; um):
#   y > 57   the arrays. Group A (CI1 64, Cl2 8, Cin 2, and for ratio high
#            Cin2 2, Cl2b 8) and group B (CI2 64, Cl1 8, Cl1b 8) of 8 x 8 um
#            units on an 11 um pitch, 9 rows each, split by a column of agnd
#            dummies and ringed by one. Left of them, in one ringed array of
#            their own: the sixteenth units, the first damping array (Cd 18,
#            trim 1+2+4+8), a middle column with the loop capacitors' two
#            sixteenths each (Cl2b, Cl1b), and the second damping array (Cd2
#            19, trim 1+2+4+8) beside it, the first one's mirror image.
#   37-57    upper channel, metal4: the virtual-ground-side buses (vg1, vg2
#            and the branches' right plates), one track each, over an agnd
#            metal3 plane.
#   17-36    lower channel, metal3: the driven-side buses (in, bp, lp, the
#            branches' left plates, trim plates), agnd on top; the two trim
#            arrays' bit k plates share a track (their spans do not meet).
#   -4-16    the switch row: transmission gates and inverters, NMOS at the
#            bottom on a vss tap rail, PMOS above in one nwell with a vdd tap
#            rail; each gate sits under or beside the branch it serves.
#   y < -4   the clock, trim and ratio lines, metal3, on the far side of the
#            row from the vg buses.
# Layers: each unit's bottom plate (metal3) drops through via2 to a metal2
# track under its column; its top plate (capm, via mimcc to metal4) rises
# through via4 to a metal5 strap over its column (8 um units) or joins a
# metal4 row strap and collector (sixteenth units). Tracks and straps run
# straight down to their bus; gate risers and drops are metal2.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the other leaves' scripts write beside them
foreach f [glob -nocomplain sccore.mag sccore_*.mag sccore.gds] { file delete $f }

# ---- drawing helpers (um in, Magic's internal 5 nm units out) ----------------
units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 port_label
# A plan that breaks one of this script's own rules stops the drawing (no GDS).
proc need {cond msg} { if {![uplevel 1 [list expr $cond]]} { error "sccore layout: $msg" } }

# ---- devices, from the kit's generators (sky130::*_draw), one cell each ---------------
# Switches: nfet_01v8_lvt 5/0.15 with its gate contact below, pfet_01v8_lvt
# 10/0.35 with its gate contact above, as the schematic sizes them; a ratio
# series switch (10/20) is two of these side by side, which LVS merges in
# parallel. Ratio hold switches: nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 2/0.35.
# Inverters: nfet_01v8 0.42/0.15 and pfet_01v8 0.84/0.15, gates contacted
# between them. No guard rings: the row has continuous tap rails.
foreach {cell dev pars} {
    sccore_swn  sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 guard 0 topc 0 botc 1}
    sccore_swp  sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 guard 0 topc 1 botc 0}
    sccore_hn   sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 guard 0 topc 0 botc 1}
    sccore_hp   sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 guard 0 topc 1 botc 0}
    sccore_invn sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 guard 0 topc 1 botc 0}
    sccore_invp sky130_fd_pr__pfet_01v8     {w 0.84 l 0.15 guard 0 topc 0 botc 1}
} {
    load $cell
    box 0 0 0 0
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $pars]
    save $cell
}
load sccore
units internal

# ---- sizes ---------------------------------------------------------------------
set S    8.0    ;# unit Cu, 8 x 8 um, as the schematic
set S16  1.89   ;# sixteenth unit: (1.89+0.15)^2 = (8+0.15)^2/16 at tt; painted,
                ;# since Magic's MIM generator clamps w and l at 2.00 um (review R7)
set PB   11.0   ;# unit pitch: capm.11 keeps another net's metal3 1.34 um from a capm
set PSX  4.4    ;# sixteenth-unit pitch, x: the same 1.34 um rule, and a gate
                ;# with its two risers between two columns' metal2 tracks
set PSY  4.2    ;# and y, with the via strip below each plate
set SUR  0.2    ;# metal3 plate and mimcc margin round the capm (capm.3, capm.4)
set EXT  1.2    ;# strip under each 8 um plate for its via2 and via4, off the capm
                ;# (capm.8; no via4 on mimcc: Magic cannot stack them)
set EXT16 0.6   ;# strip under each sixteenth unit, for its via2 only

# Nets of each map letter: {top plate (first terminal), bottom plate}. The top
# plate faces the virtual-ground side, the bottom plate (metal3, the larger
# stray) a driven node. A ratio-high capacitor X2 has its own plates (X2_r,
# X2_l), joined to its branch's by the series switches. x is a dummy of the
# sixteenth array with both plates on cd_r, so that the row strap of the first
# damping array passes over it to its one collector.
array set NETS {
    I {vg1 bp}      l {cl2_r cl2_l}  n {cin_r cin_l}  m {cin2_r cin2_l}  L {cl2b_r cl2b_l}
    J {vg2 lp}      k {cl1_r cl1_l}  K {cl1b_r cl1b_l}
    d {cd_r cd_l}   0 {cd_r ct0} 1 {cd_r ct1} 2 {cd_r ct2} 3 {cd_r ct3}
    D {cd2_r cd2_l} 4 {cd2_r ct20} 5 {cd2_r ct21} 6 {cd2_r ct22} 7 {cd2_r ct23}
    a {cl2b_r cl2b_l}  b {cl1b_r cl1b_l}
    . {agnd agnd}   x {cd_r cd_r}
}
# Group A, top row first: CI1 (I) 64, Cl2 (l) 8, Cl2b (L) 8, Cin (n) 2,
# Cin2 (m) 2, dummies (.) 6. Every branch mirrors in x and in y about the
# group's centre (the middle of row 4), so each ratio's centroid is shared at
# both ratios; no column holds more than two branches besides CI1 (three
# metal5 straps fit over a column).
set MAPA {
    {. I I I I I I I I .}
    {I I L l I I l L I I}
    {I l I I L L I I l I}
    {I I I I I I I I I I}
    {. I I m n n m I I .}
    {I I I I I I I I I I}
    {I l I I L L I I l I}
    {I I L l I I l L I I}
    {. I I I I I I I I .}
}
# Group B: CI2 (J) 64, Cl1 (k) 8, Cl1b (K) 8, mirrored in x and y about its
# centre, which is an agnd dummy.
set MAPB {
    {J J J J k J J J J}
    {J K J J J J J K J}
    {J J k J J J k J J}
    {J J J K k K J J J}
    {J J J J . J J J J}
    {J J J K k K J J J}
    {J J k J J J k J J}
    {J K J J J J J K J}
    {J J J J k J J J J}
}
# Sixteenth units, top row first. Columns 1-7: Cd (d) 18 and trim bit k (k)
# 2^k, ct0 at the block's centre and every other set point-symmetric about
# it, one corner an agnd dummy and the other a cd_r dummy (x). Column 8: the
# loop capacitors' sixteenths, Cl2b (a) and Cl1b (b), symmetric about the
# array's centre (an agnd dummy). Columns 9-15: the second damping array, the
# first one's mirror image: Cd2 (D) 19, its bit k (k+4) 2^k; its 19th fixed
# unit stands where the mirror puts a dummy. In the big array a sixteenth
# would leave its 8 um neighbours an odd neighbour, and the row holds those
# ratios to 0.2 %; here the loop's four sixteenths have neighbours of their
# own size, as the damping units do, so their ratio to Cu moves with the
# corners as the damping units' does (review P1), and each pair's centroid is
# the array's centre.
set MAPS {
    {x d d 3 d d d a D D D 7 D D D}
    {d d 3 2 3 d d b D D 7 6 7 D D}
    {3 2 1 0 1 2 3 . 7 6 5 4 5 6 7}
    {d d 3 2 3 d d b D D 7 6 7 D D}
    {d d d 3 d d . a . D D 7 D D D}
}

# Metal5 strap slot of each top net in a big-unit column (three fit on 8 um at
# metal5's 1.6 um width and space); metal2 track offset of each bottom net.
# In the gaps between units a track is seen only by the straps beside it, so
# the branches' left plates run midway between straps, 0.65 um from either
# edge; bp and lp run beside their own integrator's strap (which only adds to
# CI1 or CI2). The maps keep the nets that share a slot or an offset out of
# one column; the drawing checks it.
array set SLOT {vg1 0.0 cl2_r -3.2 cl2b_r -3.2 cin_r 3.2 cin2_r 3.2 vg2 3.2 cl1_r -3.2 cl1b_r -3.2}
array set OFF  {agnd -2.2 cin_l -1.6 cin2_l -1.6 bp -1.0 lp 1.0 cl2_l 1.6 cl2b_l 1.6 cl1_l 1.6 cl1b_l -1.6}

# ---- floor plan --------------------------------------------------------------------
set YB 63.0                        ;# centre of the big array's bottom ring row
set YS [expr {$YB - 0.655}]        ;# small array's bottom ring, 3 um above the big
                                   ;# one's, for its collectors' via4 below it
set YV [expr {$YB - 4.3}]          ;# those via4s: metal4 collectors to metal5
set XS -92.4                       ;# small array's left ring column (its right
                                   ;# ring column at -22: six gates between the arrays)
# Upper channel, metal4 tracks. The sixteenth array's collectors and the big
# array's straps come down on metal5, so the order is free.
set TTRACK {cd_r cd2_r cl2b_r cl1b_r vg1 cl2_r cin_r cin2_r vg2 cl1_r}
# Lower channel, metal3 tracks; agnd first, between the driven buses and the
# virtual-ground buses above. A track of two nets holds both where their
# spans do not meet (checked when the buses are drawn).
set BTRACK {agnd in bp lp cin_l cl2_l cl1_l cd_l {ct0 ct20} {ct1 ct21} {ct2 ct22} {ct3 ct23}
            cin2_l cl2b_l cl1b_l cd2_l}
foreach n $TTRACK { set YBUS($n) [expr {$YB - 7.1 - 2.0 * [lsearch $TTRACK $n]}] }
set i 0
foreach t $BTRACK {
    foreach n $t { set YBUS($n) [expr {$YB - 7.1 - 2.0 * [llength $TTRACK] - 1.2 * $i}] }
    incr i
}
proc is_top {net} { global TTRACK; return [expr {[lsearch $TTRACK $net] >= 0}] }

# Every point where a wire lands on a bus: LAND(net) = list of x. Every
# array track: TRACKS = list of {x, y of its bus, net}.
set TRACKS {}
proc land {net x} { global LAND; lappend LAND($net) $x }

# ---- one MIM unit ---------------------------------------------------------------------
# Capm a x a centred at (cx, cy), metal3 plate with a via strip of height ext
# below, mimcc and metal4 on the top plate. With cover, the top plate's metal4
# covers the whole metal3 plate and strip: every 8 um unit then carries the
# same plate-to-plate wiring, and no strap above sees its bottom plate.
# Returns the y of the via strip's centre.
proc mim {cx cy a ext cover} {
    global SUR
    set h [expr {$a / 2.0}]
    set yb [expr {$cy - $h - $SUR - $ext}]
    r m3 [expr {$cx - $h - $SUR}] $yb [expr {$cx + $h + $SUR}] [expr {$cy + $h + $SUR}]
    r mimcap [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    if {$cover} {
        r m4 [expr {$cx - $h - $SUR}] $yb [expr {$cx + $h + $SUR}] [expr {$cy + $h + $SUR}]
    } else {
        r m4 [expr {$cx - $h + 0.195}] [expr {$cy - $h + 0.195}] [expr {$cx + $h - 0.195}] [expr {$cy + $h - 0.195}]
    }
    r mimcc [expr {$cx - $h + $SUR}] [expr {$cy - $h + $SUR}] [expr {$cx + $h - $SUR}] [expr {$cy + $h - $SUR}]
    return [expr {$yb + $ext / 2.0}]
}
# A dummy: both plates on one net, the top tied down to the strip by a via3 at
# dx (with metal4 down to it where the top plate does not cover the strip).
proc tie_dummy {cx cy a ys dx} {
    set h [expr {$a / 2.0}]
    r m4 [expr {$cx + $dx - 0.3}] [expr {$ys - 0.3}] [expr {$cx + $dx + 0.3}] [expr {$cy - $h + 0.5}]
    c via3 [expr {$cx + $dx}] $ys
}

# ---- the big array -----------------------------------------------------------------------
# Column j (0..21): 0 ring, 1..10 group A, 11 divider, 12..20 group B, 21 ring.
# Row k (0..10): 0 and 10 ring, 1..9 the groups' rows (map row 0 at k = 9).
proc big_letter {j k} {
    global MAPA MAPB
    if {$k == 0 || $k == 10 || $j == 0 || $j == 11 || $j == 21} { return . }
    set row [expr {9 - $k}]
    if {$j <= 10} { return [lindex $MAPA $row [expr {$j - 1}]] }
    return [lindex $MAPB $row [expr {$j - 12}]]
}
set h [expr {$S / 2.0}]
for {set j 0} {$j < 22} {incr j} {
    set cx [expr {$j * $PB}]
    array unset top_hi; array unset bot_hi
    for {set k 0} {$k < 11} {incr k} {
        set cy [expr {$YB + $k * $PB}]
        set L [big_letter $j $k]
        lassign $NETS($L) top bot
        set ys [mim $cx $cy $S $EXT 1]
        # bottom plate: via2 from the strip down to its net's metal2 track
        c via2 [expr {$cx + $OFF($bot)}] $ys
        set bot_hi($bot) $ys
        if {$L eq "."} {
            c via3 [expr {$cx + 3.5}] $ys
        } else {
            # top plate: via4 from the metal4 over the strip up to its net's strap
            c via4 [expr {$cx + $SLOT($top)}] $ys 1.18 1.18
            set top_hi($top) [expr {$ys + 0.9}]
        }
    }
    set offs {}; foreach bot [array names bot_hi] { lappend offs $OFF($bot) }
    need {[llength [lsort -unique $offs]] == [llength $offs]} "two bottom nets share a track offset in big column $j"
    set slots {}; foreach top [array names top_hi] { lappend slots $SLOT($top) }
    need {[llength [lsort -unique $slots]] == [llength $slots]} "two top nets share a strap slot in big column $j"
    # metal2 tracks from each bottom net's highest unit down to its bus
    foreach bot [array names bot_hi] {
        set x [expr {$cx + $OFF($bot)}]
        r m2 [expr {$x - 0.15}] [expr {$bot_hi($bot) + 0.2}] [expr {$x + 0.15}] [expr {$YBUS($bot) - 0.2}]
        c via2 $x $YBUS($bot)
        land $bot $x
        lappend TRACKS [list $x $YBUS($bot) $bot]
    }
    # metal5 straps over the column's own group only (review P5)
    foreach top [array names top_hi] {
        set x [expr {$cx + $SLOT($top)}]
        r m5 [expr {$x - 0.8}] $top_hi($top) [expr {$x + 0.8}] [expr {$YBUS($top) - 0.9}]
        c via4 $x $YBUS($top) 1.18 1.18
        land $top $x
    }
}

# ---- the sixteenth-unit array ------------------------------------------------------------
# Column i (0..16, 0 and 16 ring), row q (0..6, 0 and 6 ring). Top plates join
# by metal4: each row's first-array units by a strap to the left collector
# (between the ring and column 1), its second-array units by a strap to the
# right collector (between column 15 and the ring); the middle column's units
# by a stub to a collector in the gap on either side, Cl2b's on the left and
# Cl1b's on the right. Below the array each collector turns to metal5 (via4)
# and runs down to its bus.
proc small_letter {i q} {
    global MAPS
    if {$i == 0 || $i == 16 || $q == 0 || $q == 6} { return . }
    return [lindex $MAPS [expr {5 - $q}] [expr {$i - 1}]]
}
proc small_top {i q} { global NETS; lindex $NETS([small_letter $i $q]) 0 }
proc xs {i} { global XS PSX; expr {$XS + $i * $PSX} }
set COLL [list [expr {[xs 0] + $PSX / 2.0}] cd_r [expr {[xs 7] + $PSX / 2.0}] cl2b_r \
               [expr {[xs 8] + $PSX / 2.0}] cl1b_r [expr {[xs 15] + $PSX / 2.0}] cd2_r]
array set XCOLL {}
foreach {x net} $COLL { set XCOLL($net) $x; set ytop($net) {} }
set BORDER {agnd cd_l cd2_l ct3 ct2 ct1 ct0 ct23 ct22 ct21 ct20 cl2b_l cl1b_l}
for {set i 0} {$i < 17} {incr i} {
    set cx [xs $i]
    # this column's bottom nets, each on its own metal2 track
    set nets {}
    for {set q 0} {$q < 7} {incr q} {
        set L [small_letter $i $q]
        if {$L eq "x"} continue
        set bot [lindex $NETS($L) 1]
        if {[lsearch $nets $bot] < 0} { lappend nets $bot }
    }
    set nets [lsort -command {apply {{a b} {
        expr {[lsearch $::BORDER $a] - [lsearch $::BORDER $b]}}}} $nets]
    need {[llength $nets] <= 4} "small column $i has [llength $nets] bottom nets (four fit beside its gates)"
    array unset bot_hi
    for {set q 0} {$q < 7} {incr q} {
        set cy [expr {$YS + $q * $PSY}]
        set L [small_letter $i $q]
        set ys [mim $cx $cy $S16 $EXT16 0]
        # a cd_r dummy: its tie within the top plate's metal4, under the row strap
        if {$L eq "x"} { tie_dummy $cx $cy $S16 $ys 0.0; continue }
        set bot [lindex $NETS($L) 1]
        set x [expr {$cx - 0.825 + 0.55 * [lsearch $nets $bot]}]
        c via2 $x $ys
        set bot_hi($bot) $ys
        if {$L eq "."} { tie_dummy $cx $cy $S16 $ys 0.6 }   ;# agnd's via2 is at -0.825
    }
    foreach bot [array names bot_hi] {
        set x [expr {$cx - 0.825 + 0.55 * [lsearch $nets $bot]}]
        r m2 [expr {$x - 0.15}] [expr {$bot_hi($bot) + 0.2}] [expr {$x + 0.15}] [expr {$YBUS($bot) - 0.2}]
        c via2 $x $YBUS($bot)
        land $bot $x
        lappend TRACKS [list $x $YBUS($bot) $bot]
    }
}
for {set q 1} {$q <= 5} {incr q} {
    set cy [expr {$YS + $q * $PSY}]
    # first array: the run of cd_r tops from column 1; second: of cd2_r from 15
    foreach {net i0 step} {cd_r 1 1 cd2_r 15 -1} {
        set i $i0
        while {[small_top $i $q] eq $net} { incr i $step }
        set last [expr {$i - $step}]
        for {} {$i >= 1 && $i <= 15} {incr i $step} {
            need {[small_top $i $q] ne $net} "a $net unit in row $q, column $i, is cut off from its strap"
        }
        if {$last == $i0 - $step} continue
        r m4 $XCOLL($net) [expr {$cy - 0.3}] [xs $last] [expr {$cy + 0.3}]
        r m4 [expr {$XCOLL($net) - 0.3}] [expr {$cy - 0.3}] [expr {$XCOLL($net) + 0.3}] [expr {$cy + 0.3}]
        if {$ytop($net) eq {}} { set ytop($net) [expr {$cy + 0.3}] }
        set ytop($net) [expr {max($ytop($net), $cy + 0.3)}]
    }
    # the middle column: a stub to its net's collector
    set net [small_top 8 $q]
    if {$net eq "agnd"} continue
    need {$net eq "cl2b_r" || $net eq "cl1b_r"} "middle column, row $q: $net has no collector there"
    r m4 [expr {$XCOLL($net) - 0.3}] [expr {$cy - 0.3}] [expr {$XCOLL($net) + 0.3}] [expr {$cy + 0.3}]
    r m4 $XCOLL($net) [expr {$cy - 0.3}] [xs 8] [expr {$cy + 0.3}]
    if {$ytop($net) eq {}} { set ytop($net) [expr {$cy + 0.3}] }
    set ytop($net) [expr {max($ytop($net), $cy + 0.3)}]
}
foreach {x net} $COLL {
    r m4 [expr {$x - 0.3}] $ytop($net) [expr {$x + 0.3}] $YV
    c via4 $x $YV 1.18 1.18
    r m5 [expr {$x - 0.8}] [expr {$YV + 0.8}] [expr {$x + 0.8}] [expr {$YBUS($net) - 0.9}]
    c via4 $x $YBUS($net) 1.18 1.18
    land $net $x
}

# ---- switch-row geometry (y of the devices' origins, from the generators' cells) -------
# A switch's NMOS strips end at y 2.655 and its PMOS strips start at 4.255,
# whatever their widths: m1 joins them across the gap.
set YNI -2.0       ;# inverter NMOS origin
set YPI 13.0       ;# inverter PMOS origin
set YRISE 3.3      ;# risers leave the switch at the gap between its devices
set YCLK0 -5.0     ;# first line; one every 0.9 um below
set LINES {p1 p1b p2 p2b p1e p1eb p2e p2eb trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b ratio ratiob}
proc yline {net} {
    global LINES YCLK0
    set k [lsearch $LINES $net]
    need {$k >= 0} "no line for $net"
    return [expr {$YCLK0 - 0.9 * $k}]
}
# A metal2 drop from (x, y) to a clock, trim or ratio line, with its via2.
proc drop {x y net} {
    global LINE
    set yl [yline $net]
    r m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yl - 0.2}]
    c via2 $x $yl
    lappend LINE($net) $x
}
# A metal2 riser from (x, YRISE) to its bus: via2 onto a metal3 bus, or via2
# and via3 onto a metal4 bus.
proc riser {x net} {
    global YBUS YRISE TRACKS HOLES
    set yb $YBUS($net)
    # no array track (from the arrays down to its bus) beside it, and no
    # sliver of the agnd plane between two holes on one bus
    foreach t $TRACKS {
        lassign $t xt yt nt
        need {$yt >= $yb || abs($xt - $x) >= 0.65} "the $net riser at $x meets the $nt track at $xt"
    }
    r m2 [expr {$x - 0.15}] [expr {$YRISE - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.2}]
    if {[is_top $net]} {
        # through a hole in the agnd plane, 0.45 um round its pad
        foreach xh [expr {[info exists HOLES($net)] ? $HOLES($net) : {}}] {
            need {abs($xh - $x) >= 1.8} "holes of the $net risers at $xh and $x leave a sliver of plane"
        }
        lappend HOLES($net) $x
        box values [g [expr {$x - 0.75}]] [g [expr {$yb - 0.75}]] [g [expr {$x + 0.75}]] [g [expr {$yb + 0.75}]]
        erase m3
        r m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$yb + 0.3}]
        c via3 $x $yb
    }
    c via2 $x $yb
    land $net $x
}

# One transmission gate at column x between nets a and b, NMOS gate en, PMOS
# gate enb; size sw (5/10) or h (the ratio hold switch, 1/2). The two devices'
# strips join across the gap (a left, b right); a and b rise on metal2 to
# their buses, en and enb drop on metal2 to their lines. Where b is a
# virtual-ground net, callers put it on a: the enb drop runs beside b's riser.
proc tgate {x a b en enb {size sw}} {
    global YRISE
    lassign [dict get {sw {5.0 10.0} h {1.0 2.0}} $size] wn wp
    set yn [expr {2.5 - $wn / 2.0}]     ;# NMOS strips end at 2.655
    set yp [expr {4.435 + $wp / 2.0}]   ;# PMOS strips start at 4.255
    getcell sccore_${size}n child 0 0 parent [um $x] [um $yn]
    getcell sccore_${size}p child 0 0 parent [um $x] [um $yp]
    r m1 [expr {$x - 0.435}] 2.5 [expr {$x - 0.105}] 4.4
    r m1 [expr {$x + 0.105}] 2.5 [expr {$x + 0.435}] 4.4
    r m1 [expr {$x - 1.0}] 3.0 [expr {$x - 0.105}] 3.6
    r m1 [expr {$x + 0.105}] 3.0 [expr {$x + 1.0}] 3.6
    v1 [expr {$x - 0.7}] $YRISE
    v1 [expr {$x + 0.7}] $YRISE
    riser [expr {$x - 0.7}] $a
    riser [expr {$x + 0.7}] $b
    # en: the NMOS gate contact, extended down for its via1
    r m1 [expr {$x - 0.15}] -3.05 [expr {$x + 0.15}] [expr {$yn - $wn / 2.0 - 0.005}]
    v1 $x -2.9
    drop $x -2.9 $en
    # enb: the PMOS gate contact, jogged right clear of the b riser
    set yg [expr {$yp + $wp / 2.0 + 0.025}]
    r m1 [expr {$x - 0.155}] $yg [expr {$x + 1.6}] [expr {$yg + 0.3}]
    v1 [expr {$x + 1.35}] [expr {$yg + 0.15}]
    drop [expr {$x + 1.35}] [expr {$yg + 0.15}] $enb
}
# One inverter at column x: in on the joined gates, out on the joined
# drains; both drop to their lines. Sources run straight to the tap rails.
proc inverter {x in out} {
    global YNI YPI
    getcell sccore_invn child 0 0 parent [um $x] [um $YNI]
    getcell sccore_invp child 0 0 parent [um $x] [um $YPI]
    # sources to the rails
    r m1 [expr {$x - 0.335}] -3.5 [expr {$x - 0.105}] [expr {$YNI - 0.3}]
    r m1 [expr {$x - 0.335}] [expr {$YPI + 0.5}] [expr {$x - 0.105}] 15.2
    # in: gate contact to gate contact
    r m1 [expr {$x - 0.145}] [expr {$YNI + 0.215}] [expr {$x + 0.145}] [expr {$YPI - 0.445}]
    r m1 [expr {$x - 0.6}] 5.0 [expr {$x + 0.145}] 5.4
    v1 [expr {$x - 0.4}] 5.2
    drop [expr {$x - 0.4}] 5.2 $in
    # out: drain to drain, round the gate line
    r m1 [expr {$x + 0.105}] [expr {$YNI - 0.365}] [expr {$x + 0.85}] [expr {$YNI + 0.055}]
    r m1 [expr {$x + 0.55}] [expr {$YNI - 0.365}] [expr {$x + 0.85}] [expr {$YPI + 0.6}]
    r m1 [expr {$x + 0.105}] [expr {$YPI - 0.24}] [expr {$x + 0.85}] [expr {$YPI + 0.6}]
    v1 [expr {$x + 0.7}] 5.2
    drop [expr {$x + 0.7}] 5.2 $out
}

# ---- the agnd plane under the virtual-ground buses -----------------------------------
# Metal3 from the agnd bus up to 1.2 um short of the big array's plates
# (capm.2b): where a metal2 track of a driven plate crosses a metal4
# virtual-ground bus, it sees agnd instead. Risers of the virtual-ground nets
# pass through holes.
r m3 [expr {$XS - 1.2}] [expr {$YBUS(agnd) - 0.3}] [expr {21 * $PB + $h + $SUR}] [expr {$YB - 6.0}]

# ---- the switch row ----------------------------------------------------------------------
# Under the arrays, gates sit in the free gaps between columns (no array
# track there; a big gap holds two, a small one one), under their branch;
# beside the arrays, where no track runs, one every 3 um. The left-plate gates
# (ls, lr, and the ratio's sl, hl) sit under their branch's units. A
# right-plate gate's risers (rs, rr, and the ratio's sr, hr) run beside the
# columns' metal2 tracks from the lower channel to the upper one, 20-40 um:
# at 1 um from a left-plate track such a pair held 0.9-1.5 fF (Cl2 at ratio
# high is 16 units, where 0.2 % is 4.5 fF; Cin at ratio low is 2 units, where
# it is 0.5 fF). So a right-plate gate sits in a gap beside no left-plate
# track, or beside the arrays; and it sits outside the span of the
# left-plate buses of Cin, Cin2 and Cl2 and of the other integrator's output
# bus, so that no virtual-ground riser crosses them (a riser under a bus adds
# about 0.09 fF). Cl2b's left-plate bus comes from the sixteenth array and
# spans group A's right-plate gates; each crossing adds to Cl2 at ratio high
# (14 crossings, about 1.2 fF). Cd's and Cd2's right-plate gates, whose errors
# the trim absorbs, sit left of every left-plate bus.
# Right-plate gates put the virtual-ground side on a, away from their enb
# drop, where the drop is a clock. A ratio series switch is two gates; a hold
# switch is one of size h, its gates swapped.
proc xd {i} { global XS PSX; return [expr {$XS + ($i + 0.5) * $PSX}] }   ;# gap right of small column i
proc gap {j k} { global PB; return [expr {$j * $PB + 3.3 + 4.0 * $k}] }   ;# gate k of big gap j|j+1
# Inverters, left of everything: the trim bits and the ratio pin.
foreach k {0 1 2 3} { inverter [expr {$XS - 46.0 + 3.0 * $k}] trim$k trim${k}b }
inverter [expr {$XS - 34.0}] ratio ratiob
# Left of the sixteenth array: Cd's and Cd2's right-plate gates, then their
# left-plate gates.
tgate [expr {$XS - 30.0}] cd2_r agnd  ratiob ratio h
tgate [expr {$XS - 27.0}] cd_r  cd2_r ratio ratiob
tgate [expr {$XS - 24.0}] cd_r  cd2_r ratio ratiob
tgate [expr {$XS - 21.0}] cd_r  agnd  p2e p2eb
tgate [expr {$XS - 18.0}] vg1   cd_r  p1e p1eb
tgate [expr {$XS - 15.0}] agnd  cd2_l ratiob ratio h
tgate [expr {$XS - 12.0}] cd_l  cd2_l ratio ratiob
tgate [expr {$XS - 9.0}]  cd_l  cd2_l ratio ratiob
tgate [expr {$XS - 6.0}]  agnd  cd_l  p2  p2b
tgate [expr {$XS - 3.0}]  bp    cd_l  p1  p1b
# Under it: the trim gates, each array's under its own units.
foreach k {0 1 2 3} {
    tgate [xd [expr {2 * $k}]]      cd_l ct$k trim$k trim${k}b
    tgate [xd [expr {2 * $k + 1}]]  agnd ct$k trim${k}b trim$k
    tgate [xd [expr {15 - 2 * $k}]] cd2_l ct2$k trim$k trim${k}b
    tgate [xd [expr {14 - 2 * $k}]] agnd  ct2$k trim${k}b trim$k
}
# Between the arrays, left of every left-plate bus of group A but Cl2b's
# (which comes from the sixteenth array): Cl2b's and Cin2's right-plate
# gates, each hold switch's agnd riser between its net's holes and the last.
tgate -20.5 cl2_r  cl2b_r ratio ratiob
tgate -17.5 cl2_r  cl2b_r ratio ratiob
tgate -14.5 agnd   cl2b_r ratiob ratio h
tgate -11.5 cin_r  cin2_r ratio ratiob
tgate -8.5  cin_r  cin2_r ratio ratiob
tgate -5.5  agnd   cin2_r ratiob ratio h
# Group A's clocked right-plate gates, at its left end, where no left-plate
# track lies (every column's agnd track, at -2.2 um for its ring units,
# bounds a gap on the right).
tgate [gap 0 0] cin_r  agnd   p2e p2eb
tgate [gap 0 1] vg1    cin_r  p1e p1eb
tgate [gap 1 0] vg1    cl2_r  p1e p1eb
tgate [gap 1 1] cl2_r  agnd   p2e p2eb
# Group A's left-plate gates, under Cin and Cin2, then under Cl2 and Cl2b.
tgate [gap 4 0] in     cin_l  p1  p1b
tgate [gap 4 1] agnd   cin_l  p2  p2b
tgate [gap 5 0] cin_l  cin2_l ratio ratiob
tgate [gap 5 1] cin_l  cin2_l ratio ratiob
tgate [gap 6 0] agnd   cin2_l ratiob ratio h
tgate [gap 7 0] agnd   cl2_l  p2  p2b
tgate [gap 7 1] lp     cl2_l  p1  p1b
tgate [gap 8 0] cl2_l  cl2b_l ratio ratiob
tgate [gap 8 1] cl2_l  cl2b_l ratio ratiob
tgate [gap 9 0] agnd   cl2b_l ratiob ratio h
# Group B. Cl1, delayed: samples bp in p1 (right plate to agnd on p1e),
# transfers in p2. Left-plate gates under its units, right-plate gates at
# its right end and past the ring.
tgate [gap 13 0] cl1_l  cl1b_l ratio ratiob
tgate [gap 13 1] cl1_l  cl1b_l ratio ratiob
tgate [gap 14 0] bp     cl1_l  p1  p1b
tgate [gap 14 1] agnd   cl1_l  p2  p2b
tgate [gap 15 0] agnd   cl1b_l ratiob ratio h
tgate [gap 19 0] vg2    cl1_r  p2e p2eb
tgate [gap 19 1] cl1_r  agnd   p1e p1eb
tgate [gap 20 0] cl1_r  cl1b_r ratio ratiob
tgate [gap 20 1] cl1_r  cl1b_r ratio ratiob
tgate [expr {21 * $PB + 8.0}] cl1b_r agnd ratiob ratio h

# Tap rails and the one nwell, the row's whole width.
set XL [expr {$XS - 48.0}]
set XR [expr {21 * $PB + 11.0}]
r psubdiff $XL -4.0 $XR -3.4
r li $XL -3.9 $XR -3.5
r m1 $XL -4.0 $XR -3.4
r psc [expr {$XL + 0.3}] -3.8 [expr {$XR - 0.3}] -3.6
r mcon [expr {$XL + 0.3}] -3.8 [expr {$XR - 0.3}] -3.6
r nwell [expr {$XL - 0.3}] 3.9 [expr {$XR + 0.3}] 16.0
r nsubdiff $XL 15.1 $XR 15.7
r li $XL 15.2 $XR 15.6
r m1 $XL 15.1 $XR 15.7
r nsc [expr {$XL + 0.3}] 15.3 [expr {$XR - 0.3}] 15.5
r mcon [expr {$XL + 0.3}] 15.3 [expr {$XR - 0.3}] 15.5

# ---- buses and lines ---------------------------------------------------------------------
foreach net [array names LAND] {
    set xs [lsort -real $LAND($net)]
    set x1 [expr {[lindex $xs 0] - 0.8}]
    set x2 [expr {[lindex $xs end] + 0.8}]
    set y $YBUS($net)
    if {[is_top $net]} { r m4 $x1 [expr {$y - 0.7}] $x2 [expr {$y + 0.7}] } else { r m3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
    set XBUS($net) [list $x1 $x2]
}
# nets that share a track must not meet on it
foreach t $BTRACK {
    if {[llength $t] < 2} continue
    lassign $t n1 n2
    lassign $XBUS($n1) a1 a2; lassign $XBUS($n2) b1 b2
    need {$a2 + 0.3 <= $b1 || $b2 + 0.3 <= $a1} "buses $n1 and $n2 meet on their shared track"
}
foreach net [array names LINE] {
    set xs [lsort -real $LINE($net)]
    set y [yline $net]
    r m3 [expr {[lindex $xs 0] - 0.8}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.8}] [expr {$y + 0.2}]
    set XLINE($net) [list [expr {[lindex $xs 0] - 0.8}] [expr {[lindex $xs end] + 0.8}]]
}

# ---- ports, in the schematic's order, labelled on metal in the top cell ------------------
set i 0
foreach p {vdd vss agnd in bp lp vg1 vg2 p1 p1b p2 p2b p1e p1eb p2e p2eb trim0 trim1 trim2 trim3 ratio} {
    incr i
    switch -glob $p {
        vdd  { port_label vdd m1 [expr {$XL + 0.5}] 15.4 $i }
        vss  { port_label vss m1 [expr {$XL + 0.5}] -3.7 $i }
        vg*  { port_label $p m4 [expr {[lindex $XBUS($p) 1] - 0.5}] $YBUS($p) $i }
        trim* - ratio { port_label $p m3 [expr {[lindex $XLINE($p) 0] + 0.3}] [yline $p] $i }
        p*   { port_label $p m3 [expr {[lindex $XLINE($p) 1] - 0.3}] [yline $p] $i }
        default { port_label $p m3 [expr {[lindex $XBUS($p) 0] + 0.3}] $YBUS($p) $i }
    }
}

select top cell
save sccore
gds write sccore.gds
puts "sccore: wrote build/layout/sccore.mag and build/layout/sccore.gds"
quit -noprompt

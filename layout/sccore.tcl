# sccore layout: the capacitor array, switches and trim of the Volbiq biquad,
# drawn as xschem/sccore.sch holds it (architecture section 7, design review
# R7, P1, P5). Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sccore.tcl
# It writes build/layout/sccore.mag and build/layout/sccore.gds (never committed).
#
# Plan (x to the right, y up; um):
#   y > 44   the arrays. Group A (CI1 64, Cl2 8, Cin 2) and group B (CI2 64,
#            Cl1 8) of 8 x 8 um units on an 11 um pitch, split by a column of
#            agnd dummies and ringed by one; the sixteenth units (Cd 18, trim
#            1+2+4+8) in their own 5 x 7 array left of group A, ringed too.
#   32-44    upper channel, metal4: the virtual-ground-side buses (vg1, vg2
#            and the branches' right plates), one track each, over an agnd
#            metal3 plane.
#   17-31    lower channel, metal3: the driven-side buses (in, bp, lp, the
#            branches' left plates, trim plates), agnd on top.
#   -4-16    the switch row: transmission gates and trim inverters, NMOS at
#            the bottom on a vss tap rail, PMOS above in one nwell with a vdd
#            tap rail; each gate sits under the branch it serves.
#   y < -4   the clock and trim lines, metal3, on the far side of the row
#            from the vg buses.
# Layers: each unit's bottom plate (metal3) drops through via2 to a metal2
# track under its column; its top plate (capm, via mimcc to metal4) rises
# through via4 to a metal5 strap over its column. Tracks and straps run
# straight down to their bus; gate risers and drops are metal2.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
# only this cell's files: the other leaves' scripts write beside them
foreach f [glob -nocomplain sccore.mag sccore_*.mag sccore.gds] { file delete $f }

# ---- drawing helpers (um in, Magic's internal 5 nm units out) ----------------
units internal
source [file join $root scripts magic_draw.tcl]   ;# g um r c v1 port_label

# ---- devices, from the kit's generators (sky130::*_draw), one cell each ---------------
# Switches: nfet_01v8_lvt 5/0.15 with its gate contact below, pfet_01v8_lvt
# 10/0.35 with its gate contact above, as the schematic sizes them. Trim
# inverters: nfet_01v8 0.42/0.15 and pfet_01v8 0.84/0.15, gates contacted
# between them. No guard rings: the row has continuous tap rails.
foreach {cell dev pars} {
    sccore_swn  sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 guard 0 topc 0 botc 1}
    sccore_swp  sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 guard 0 topc 1 botc 0}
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
# stray) a driven node.
array set NETS {
    I {vg1 bp}      l {cl2_r cl2_l}  n {cin_r cin_l}
    J {vg2 lp}      k {cl1_r cl1_l}
    d {cd_r cd_l}   0 {cd_r ct0} 1 {cd_r ct1} 2 {cd_r ct2} 3 {cd_r ct3}
    . {agnd agnd}
}
# Group A, top row first: CI1 (I) 64, Cl2 (l) 8, Cin (n) 2, dummies (.) 6.
# Every branch is point-symmetric about the group's centre (Cl2 and the
# corner dummies also mirror in x and y), so each ratio's centroid is shared.
set MAPA {
    {. I I I I I I I I .}
    {I I l I I I I l I I}
    {I I I I l l I I I I}
    {. I I I n I I I I I}
    {I I I I I n I I I .}
    {I I I I l l I I I I}
    {I I l I I I I l I I}
    {. I I I I I I I I .}
}
# Group B: CI2 (J) 64, Cl1 (k) 8, mirrored in x and y about its centre.
set MAPB {
    {J J J J k J J J J}
    {J J k J J J k J J}
    {J J J J J J J J J}
    {J J J J k J J J J}
    {J J J J k J J J J}
    {J J J J J J J J J}
    {J J k J J J k J J}
    {J J J J k J J J J}
}
# Sixteenth units: Cd (d) 18, trim bit k (k) 2^k, dummies 2; ct0 at the centre,
# every other set point-symmetric about it.
set MAPD {
    {. d d 3 d d d}
    {d d 3 2 3 d d}
    {3 2 1 0 1 2 3}
    {d d 3 2 3 d d}
    {d d d 3 d d .}
}

# Metal5 strap slot of each top net in a big-unit column (three fit on 8 um at
# metal5's 1.6 um width and space); metal2 track offset of each bottom net.
# In the gaps between units a track is seen only by the straps beside it, so
# the branches' left plates (cin_l, cl2_l, cl1_l) run midway between straps,
# 0.65 um from either edge; bp and lp run beside their own integrator's strap
# (which only adds to CI1 or CI2). No two nets of one column share an offset.
array set SLOT {vg1 0.0 cl2_r -3.2 cin_r 3.2 vg2 3.2 cl1_r -3.2}
array set OFF  {agnd -2.2 cin_l -1.6 bp -1.0 lp 1.0 cl2_l 1.6 cl1_l 1.6}

# ---- floor plan --------------------------------------------------------------------
set YB 50.0                        ;# centre of the big array's bottom ring row
set YS [expr {$YB - 3.655}]        ;# small array's bottom ring: via strips aligned
set XS -46.2                       ;# small array's left ring column (its right
                                   ;# ring column at -11, 11 um left of the big ring)
# Upper channel, metal4 tracks (the topmost, cd_r, meets the small array's
# metal4 collectors without crossing another bus).
set TTRACK {cd_r vg1 cl2_r cin_r vg2 cl1_r}
# Lower channel, metal3 tracks; agnd first, between the driven buses and the
# virtual-ground buses above.
set BTRACK {agnd in bp lp cin_l cl2_l cl1_l cd_l ct0 ct1 ct2 ct3}
foreach n $TTRACK { set YBUS($n) [expr {$YB - 7.1 - 2.0 * [lsearch $TTRACK $n]}] }
foreach n $BTRACK { set YBUS($n) [expr {$YB - 19.1 - 1.2 * [lsearch $BTRACK $n]}] }
proc is_top {net} { return [expr {[lsearch {cd_r vg1 cl2_r cin_r vg2 cl1_r} $net] >= 0}] }

# Every point where a wire lands on a bus: LAND(net) = list of x.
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
# A dummy: both plates on agnd, the top tied down to the strip by a via3 at dx
# (with metal4 down to it where the top plate does not cover the strip).
proc tie_dummy {cx cy a ys dx} {
    set h [expr {$a / 2.0}]
    r m4 [expr {$cx + $dx - 0.3}] [expr {$ys - 0.3}] [expr {$cx + $dx + 0.3}] [expr {$cy - $h + 0.5}]
    c via3 [expr {$cx + $dx}] $ys
}

# ---- the big array -----------------------------------------------------------------------
# Column j (0..21): 0 ring, 1..10 group A, 11 divider, 12..20 group B, 21 ring.
# Row k (0..9): 0 and 9 ring, 1..8 the groups' rows (map row 0 at k = 8).
proc big_letter {j k} {
    global MAPA MAPB
    if {$k == 0 || $k == 9 || $j == 0 || $j == 11 || $j == 21} { return . }
    set row [expr {8 - $k}]
    if {$j <= 10} { return [lindex $MAPA $row [expr {$j - 1}]] }
    return [lindex $MAPB $row [expr {$j - 12}]]
}
set h [expr {$S / 2.0}]
for {set j 0} {$j < 22} {incr j} {
    set cx [expr {$j * $PB}]
    array unset top_hi; array unset bot_hi
    for {set k 0} {$k < 10} {incr k} {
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
    # metal2 tracks from each bottom net's highest unit down to its bus
    foreach bot [array names bot_hi] {
        set x [expr {$cx + $OFF($bot)}]
        r m2 [expr {$x - 0.15}] [expr {$bot_hi($bot) + 0.2}] [expr {$x + 0.15}] [expr {$YBUS($bot) - 0.2}]
        c via2 $x $YBUS($bot)
        land $bot $x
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
# Column i (0..8, 0 and 8 ring), row q (0..6, 0 and 6 ring). Top plates are all
# cd_r: metal4 straps along each row join two metal4 collectors, between the
# ring and the inner columns, which run down to the cd_r bus.
proc small_letter {i q} {
    global MAPD
    if {$i == 0 || $i == 8 || $q == 0 || $q == 6} { return . }
    return [lindex $MAPD [expr {5 - $q}] [expr {$i - 1}]]
}
set XCL [expr {$XS + $PSX / 2.0}]          ;# left collector
set XCR [expr {$XS + 7.5 * $PSX}]          ;# right collector
for {set i 0} {$i < 9} {incr i} {
    set cx [expr {$XS + $i * $PSX}]
    # this column's bottom nets, each on its own metal2 track
    set nets {}
    for {set q 0} {$q < 7} {incr q} {
        set bot [lindex $NETS([small_letter $i $q]) 1]
        if {[lsearch $nets $bot] < 0} { lappend nets $bot }
    }
    set nets [lsort -command {apply {{a b} {
        set o {agnd cd_l ct3 ct2 ct1 ct0}; expr {[lsearch $o $a] - [lsearch $o $b]}}}} $nets]
    array unset bot_hi
    for {set q 0} {$q < 7} {incr q} {
        set cy [expr {$YS + $q * $PSY}]
        set L [small_letter $i $q]
        set bot [lindex $NETS($L) 1]
        set ys [mim $cx $cy $S16 $EXT16 0]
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
    }
}
set ytop(L) 0; set ytop(R) 0
for {set q 1} {$q <= 5} {incr q} {
    set cy [expr {$YS + $q * $PSY}]
    # a row strap reaches each collector past which no dummy lies
    set x1 [expr {$XCL - 0.3}]; set x2 [expr {$XCR + 0.3}]
    if {[small_letter 1 $q] eq "."} { set x1 [expr {$XS + 2 * $PSX}] } else { set ytop(L) [expr {$cy + 0.3}] }
    if {[small_letter 7 $q] eq "."} { set x2 [expr {$XS + 6 * $PSX}] } else { set ytop(R) [expr {$cy + 0.3}] }
    r m4 $x1 [expr {$cy - 0.3}] $x2 [expr {$cy + 0.3}]
}
foreach {x side} [list $XCL L $XCR R] {
    r m4 [expr {$x - 0.3}] $ytop($side) [expr {$x + 0.3}] $YBUS(cd_r)
    land cd_r $x
}

# ---- switch-row geometry (y of the devices' origins, from the generators' cells) -------
set YP 9.435       ;# switch PMOS origin: its drain and source strips meet the NMOS's across a 1.6 um gap
set YNI -2.0       ;# inverter NMOS origin
set YPI 13.0       ;# inverter PMOS origin
set YRISE 3.3      ;# risers leave the switch at the gap between its devices
set YCLK0 -5.0     ;# first clock/trim line; one every 0.9 um below
set CLK {p1 p1b p2 p2b p1e p1eb p2e p2eb}
set TRIMS {trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b}
proc yline {net} {
    global CLK TRIMS YCLK0
    set k [lsearch $CLK $net]
    if {$k < 0} { set k [lsearch $TRIMS $net] }
    return [expr {$YCLK0 - 0.9 * $k}]
}
# A metal2 drop from (x, y) to a clock or trim line, with its via2.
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
    global YBUS YRISE
    set yb $YBUS($net)
    r m2 [expr {$x - 0.15}] [expr {$YRISE - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.2}]
    if {[is_top $net]} {
        # through a hole in the agnd plane, 0.45 um round its pad
        box values [g [expr {$x - 0.75}]] [g [expr {$yb - 0.75}]] [g [expr {$x + 0.75}]] [g [expr {$yb + 0.75}]]
        erase m3
        r m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$yb + 0.3}]
        c via3 $x $yb
    }
    c via2 $x $yb
    land $net $x
}

# One transmission gate at column x between nets a and b, NMOS gate en, PMOS
# gate enb. The two devices' strips join across the gap (a left, b right);
# a and b rise on metal2 to their buses, en and enb drop on metal2 to their
# lines. Where b is a virtual-ground net, callers put it on a: the enb drop
# runs beside b's riser.
proc tgate {x a b en enb} {
    global YP YRISE
    getcell sccore_swn child 0 0 parent [um $x] 0um
    getcell sccore_swp child 0 0 parent [um $x] [um $YP]
    r m1 [expr {$x - 0.435}] 2.5 [expr {$x - 0.105}] 4.4
    r m1 [expr {$x + 0.105}] 2.5 [expr {$x + 0.435}] 4.4
    r m1 [expr {$x - 1.0}] 3.0 [expr {$x - 0.105}] 3.6
    r m1 [expr {$x + 0.105}] 3.0 [expr {$x + 1.0}] 3.6
    v1 [expr {$x - 0.7}] $YRISE
    v1 [expr {$x + 0.7}] $YRISE
    riser [expr {$x - 0.7}] $a
    riser [expr {$x + 0.7}] $b
    # en: the NMOS gate contact, extended down for its via1
    r m1 [expr {$x - 0.15}] -3.05 [expr {$x + 0.15}] -2.505
    v1 $x -2.9
    drop $x -2.9 $en
    # enb: the PMOS gate contact, jogged right clear of the b riser
    set yg [expr {$YP + 5.025}]
    r m1 [expr {$x - 0.155}] $yg [expr {$x + 1.6}] [expr {$yg + 0.3}]
    v1 [expr {$x + 1.35}] [expr {$yg + 0.15}]
    drop [expr {$x + 1.35}] [expr {$yg + 0.15}] $enb
}
# One trim inverter at column x: in on the joined gates, out on the joined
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
# Metal3 from the agnd bus up to 1.2 um short of the arrays' plates (capm.2b):
# where a metal2 track of a driven plate crosses a metal4 virtual-ground bus,
# it sees agnd instead. Risers of the virtual-ground nets pass through holes.
r m3 [expr {$XS - 1.2}] [expr {$YBUS(agnd) - 0.3}] [expr {21 * $PB + $h + $SUR}] [expr {$YB - 6.0}]

# ---- the switch row ----------------------------------------------------------------------
# Gates sit in the free gaps between array columns (no array track there; a
# gap holds two), under their branch: trim and Cd below the sixteenth units,
# Cin and Cl2 below group A, Cl1 below group B. The left-plate gates (ls, lr)
# sit under their branch's units; the right-plate gates (rs, rr) sit outside
# the span of every left-plate bus and of the other integrator's output bus,
# so that no virtual-ground riser crosses them (a riser under a bus adds about
# 0.1 fF; Cin is 2 units, where 0.2% is 0.5 fF). Right-plate gates put the
# virtual-ground side on a, away from their enb drop.
set XA [expr {$PB / 2.0}]
proc xd {i} { global XS PSX; return [expr {$XS + ($i + 0.5) * $PSX}] }   ;# gap right of small column i
foreach k {0 1 2 3} {
    inverter [expr {-72.0 + 3.0 * $k}] trim$k trim${k}b
    tgate [xd [expr {2 * $k - 3}]] cd_l ct$k trim$k trim${k}b
    tgate [xd [expr {2 * $k - 2}]] agnd ct$k trim${k}b trim$k
}
tgate [xd 5] bp    cd_l  p1  p1b
tgate [xd 6] agnd  cd_l  p2  p2b
tgate [xd 7] cd_r  agnd  p2e p2eb
tgate -5.5   vg1   cd_r  p1e p1eb    ;# between the two arrays, where vg1 meets cd_r
tgate  3.3 cin_r agnd  p2e p2eb
tgate  7.3 vg1   cin_r p1e p1eb
tgate 14.3 vg1   cl2_r p1e p1eb
tgate 18.3 cl2_r agnd  p2e p2eb
tgate [expr {5 * $PB + $XA}] in    cin_l p1  p1b
tgate [expr {6 * $PB + $XA}] agnd  cin_l p2  p2b
tgate [expr {7 * $PB + $XA}] agnd  cl2_l p2  p2b
tgate [expr {8 * $PB + $XA}] lp    cl2_l p1  p1b
# Cl1, delayed: samples bp in p1 (right plate to agnd on p1e), transfers in p2
tgate [expr {14 * $PB + $XA}] bp    cl1_l p1  p1b
tgate [expr {15 * $PB + $XA}] agnd  cl1_l p2  p2b
tgate [expr {19 * $PB + 3.3}] vg2   cl1_r p2e p2eb
tgate [expr {19 * $PB + 7.3}] cl1_r agnd  p1e p1eb

# Tap rails and the one nwell, the row's whole width.
set XL -74.0
set XR [expr {19 * $PB + 10.3}]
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
foreach net [array names LINE] {
    set xs [lsort -real $LINE($net)]
    set y [yline $net]
    r m3 [expr {[lindex $xs 0] - 0.8}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.8}] [expr {$y + 0.2}]
    set XLINE($net) [list [expr {[lindex $xs 0] - 0.8}] [expr {[lindex $xs end] + 0.8}]]
}

# ---- ports, in the schematic's order, labelled on metal in the top cell ------------------
set i 0
foreach p {vdd vss agnd in bp lp vg1 vg2 p1 p1b p2 p2b p1e p1eb p2e p2eb trim0 trim1 trim2 trim3} {
    incr i
    switch -glob $p {
        vdd  { port_label vdd m1 [expr {$XL + 0.5}] 15.4 $i }
        vss  { port_label vss m1 [expr {$XL + 0.5}] -3.7 $i }
        vg*  { port_label $p m4 [expr {[lindex $XBUS($p) 1] - 0.5}] $YBUS($p) $i }
        trim* { port_label $p m3 [expr {[lindex $XLINE($p) 0] + 0.3}] [yline $p] $i }
        p*   { port_label $p m3 [expr {[lindex $XLINE($p) 1] - 0.3}] [yline $p] $i }
        default { port_label $p m3 [expr {[lindex $XBUS($p) 0] + 0.3}] $YBUS($p) $i }
    }
}

select top cell
save sccore
gds write sccore.gds
puts "sccore: wrote build/layout/sccore.mag and build/layout/sccore.gds"
quit -noprompt

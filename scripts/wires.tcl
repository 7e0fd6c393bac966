#!/usr/bin/env tclsh
# The wires between blocks as drawn (issue 15, design review M1-M5): for
# each net that runs between the leaves of the macro, its capacitance in the
# macro's extraction (build/layout/volbiq.merged.spice) less what the
# leaves' own extractions (build/layout/CELL.merged.spice) hold on the pins
# it joins. A net's capacitance is the sum of every capacitor on it, to
# ground and to other nets (Magic's extraction, cthresh 0). Both come from
# `make layout` (scripts/extract.tcl).
#
#   tclsh scripts/wires.tcl write   writes spice/wires.spice (the drawn loads,
#                                    included by every whole-filter deck) and
#                                    docs/wires.md (the table and the virtual
#                                    grounds' couplings)
#   tclsh scripts/wires.tcl check   fails if either file differs from what
#                                    the extractions give now
# A missing or unreadable extraction, a net or pin not found, or a value
# that is not a number fails.

namespace eval wires {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Each net between blocks: its name in the macro (a label in its top
    # cell), its parameter in spice/wires.spice, and the leaf pins it joins
    # (cell pin), one entry for each instance.
    variable NETS {
        vg1    cw_vg1    {sccore vg1 opamp inn}
        vg2    cw_vg2    {sccore vg2 opamp inn}
        bp     cw_bp     {sccore bp opamp out tgate a}
        lp     cw_lp     {sccore lp opamp out tgate a}
        p1     cw_p1     {sccore p1 clkgen p1}
        p1b    cw_p1b    {sccore p1b clkgen p1b}
        p2     cw_p2     {sccore p2 clkgen p2}
        p2b    cw_p2b    {sccore p2b clkgen p2b}
        p1e    cw_p1e    {sccore p1e clkgen p1e}
        p1eb   cw_p1eb   {sccore p1eb clkgen p1eb}
        p2e    cw_p2e    {sccore p2e clkgen p2e}
        p2eb   cw_p2eb   {sccore p2eb clkgen p2eb}
        ib1    cw_ib1    {bias ib1 opamp ib}
        ib2    cw_ib2    {bias ib2 opamp ib}
        pd     cw_pd     {modedet pd clkgen pd bias pd opamp pd opamp pd}
        bpsel  cw_bpsel  {modedet bpsel tgate en}
        bpselb cw_bpselb {modedet bpselb tgate enb}
        lpsel  cw_lpsel  {modedet lpsel tgate en}
        lpselb cw_lpselb {modedet lpselb tgate enb}
        out    cw_out    {tgate b tgate b}
        clk    cw_clk    {clkgen clk}
        mode   cw_mode   {modedet mode}
        ratio  cw_ratio  {sccore ratio opamp ratio opamp ratio}
    }
    # The estimate from the floorplan redrawn from the final leaves (design
    # review M5; docs/macro-plan.md, the routes layout/volbiq.tcl draws):
    # each net's pieces as {layer width_um length_um}, lengths between via
    # centres along the route, each piece to substrate only by Magic's
    # sky130A rules (area aF/um2, fringe aF/um a side).
    variable ROUTES {
        vg1    {m5 1.6 94.9}
        vg2    {m5 1.6 86.9}
        bp     {m4 0.4 68.3  m4 0.4 59.5  m3 0.4 47.2  m4 0.4 57.6  m2 0.4 1.2}
        lp     {m4 0.4 7.3  m3 0.4 186.0  m4 0.4 115.9  m3 0.4 4.0  m2 0.4 1.2}
        p1     {m4 0.4 29.1}
        p1b    {m4 0.4 28.2}
        p2     {m4 0.4 27.3}
        p2b    {m4 0.4 26.4}
        p1e    {m4 0.4 25.5}
        p1eb   {m4 0.4 24.6}
        p2e    {m4 0.4 23.7}
        p2eb   {m4 0.4 22.8}
        ib1    {m5 1.6 33.9  m4 0.4 51.7}
        ib2    {m5 1.6 63.1  m4 0.4 52.9}
        pd     {m5 1.6 106.6  m4 0.4 35.0  m4 0.4 2.7  m4 0.4 62.9}
        bpsel  {m3 0.6 1.3  m4 0.4 44.55  m3 0.4 1.7}
        bpselb {m3 0.6 2.1  m4 0.4 27.85  m3 0.4 0.9}
        lpsel  {m3 0.6 10.1  m4 0.4 39.75  m3 0.4 0.7}
        lpselb {m3 0.6 11.1  m4 0.4 30.25  m3 0.4 1.7}
        out    {m2 0.3 2.4  m2 0.4 2.7  m4 0.4 66.0}
        clk    {m2 0.4 2.7  m3 0.4 21.5  m4 0.4 74.0}
        mode   {m4 0.4 117.5}
        ratio  {m3 0.4 30.4  m4 0.4 27.4  m4 0.4 10.1  m3 0.4 164.0  m4 0.4 17.3}
    }
    variable AREA   {m2 17.50 m3 12.37 m4 8.42 m5 6.32}
    variable FRINGE {m2 37.76 m3 40.99 m4 36.68 m5 38.85}
    # Nets that do not swing in operation (a virtual ground's coupling to
    # them moves no charge): the supplies, agnd, the static pins and the
    # bias lines.
    variable QUIET {vdd vss agnd trim0 trim1 trim2 trim3 ratio ib1 ib2 pd bpsel bpselb lpsel lpselb mode pb nb}
}

# A SPICE value with an optional scale suffix, in farads; anything else fails.
proc wires::value {s} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumak])?$} $s - n u]} {
        error "wires: '$s' is not a value"
    }
    set mul [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 k 1e3 meg 1e6} [string tolower $u]]
    expr {$n * $mul}
}

# The capacitors of an extracted netlist: a list of {a b farads}; an inline
# comment after `$` is dropped. A file with no capacitor, or a C line that does not read as NAME A B VALUE, fails.
proc wires::caps {file} {
    if {![file readable $file]} { error "wires: no extraction $file (run make layout)" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^C} $line]} continue
        # an inline comment (Magic marks a net with no device "$ **FLOATING")
        regsub {\s+\$.*$} $line "" line
        if {[llength $line] != 4} { error "wires: unreadable line in $file: $line" }
        lassign $line - a b v
        lappend out [list $a $b [wires::value $v]]
    }
    if {[llength $out] == 0} { error "wires: no capacitor in $file" }
    return $out
}

# Each net's total: every capacitor on it, to ground or to another net.
proc wires::totals {caps} {
    set t [dict create]
    foreach c $caps {
        lassign $c a b v
        foreach n [lsort -unique [list $a $b]] {
            dict set t $n [expr {([dict exists $t $n] ? [dict get $t $n] : 0.0) + $v}]
        }
    }
    return $t
}

# A route's estimate in fF: each piece w x area + 2 x fringe, times its length.
proc wires::estimate {pieces} {
    variable AREA
    variable FRINGE
    set c 0.0
    foreach {layer w len} $pieces {
        if {![dict exists $AREA $layer]} { error "wires: no capacitance figures for layer $layer" }
        set c [expr {$c + $len * ($w * [dict get $AREA $layer] + 2.0 * [dict get $FRINGE $layer])}]
    }
    expr {$c * 1e-3}
}

# The table: for each net, {net param estimate_fF macro_fF leaves_fF drawn_fF}.
# MACRO is the totals of the macro; LEAF(cell) each leaf's totals.
proc wires::table {macro leafvar} {
    variable NETS
    variable ROUTES
    upvar $leafvar leaf
    set rows {}
    foreach {net par pins} $NETS {
        if {![dict exists $ROUTES $net]} { error "wires: no route of $net" }
        set est [wires::estimate [dict get $ROUTES $net]]
        if {![dict exists $macro $net]} { error "wires: net $net not in the macro's extraction" }
        set m [dict get $macro $net]
        set l 0.0
        foreach {cell pin} $pins {
            if {![info exists leaf($cell)]} { error "wires: no extraction of $cell" }
            if {![dict exists $leaf($cell) $pin]} { error "wires: pin $pin not in the extraction of $cell" }
            set l [expr {$l + [dict get $leaf($cell) $pin]}]
        }
        lappend rows [list $net $par $est [expr {$m * 1e15}] [expr {$l * 1e15}] [expr {($m - $l) * 1e15}]]
    }
    return $rows
}

# The couplings of NET in CAPS to every other net, summed per net, in fF,
# largest first as printed (to 0.001 fF), equal ones by name: a list of
# {other fF}, the same whatever the order of the extraction's lines.
proc wires::couplings {caps net} {
    set d [dict create]
    foreach c $caps {
        lassign $c a b v
        if {$a eq $b} continue
        if {$a eq $net} { set o $b } elseif {$b eq $net} { set o $a } else continue
        dict set d $o [expr {([dict exists $d $o] ? [dict get $d $o] : 0.0) + $v * 1e15}]
    }
    set l [lsort -ascii -index 0 [lmap {k v} $d {list $k $v [format %.3f $v]}]]
    lmap c [lsort -real -decreasing -index 2 $l] { lrange $c 0 1 }
}

# The leaves in which a virtual ground lies, each with its name there and the
# macro's instance of it: vg1 is sccore's vg1 and opamp A's (opamp_0) inn;
# vg2 sccore's vg2 and opamp B's (opamp_1) inn.
proc wires::vg_leaves {vg} {
    dict get {vg1 {sccore sccore_0 vg1 opamp opamp_0 inn} vg2 {sccore sccore_0 vg2 opamp opamp_1 inn}} $vg
}
# The name in a leaf (CELL, instance INST) of the macro's net NET, or "" if the
# net is not in that leaf: an inner net labelled in the leaf is INST.x in the
# flattened macro (INST/x had it been extracted by hierarchy), x in the leaf;
# a net of the top cell is the leaf's pin on it (the op-amp's inp is agnd, its
# out bp or lp, its ib ib1 or ib2; sccore's pins have the macro's names). An
# unlabelled net is named by its position, which is the same in sccore and in
# the macro (sccore sits at the macro's origin, unturned).
proc wires::leaf_name {cell inst net} {
    if {[regexp {^([^/.]+)[/.](.+)$} $net - i x]} { return [expr {$i eq $inst ? $x : ""}] }
    if {$cell eq "sccore"} { return $net }
    if {$cell eq "opamp"} {
        set map [dict create vdd vdd vss vss agnd inp pd pd ratio ratio]
        if {$inst eq "opamp_0"} { dict set map bp out; dict set map ib1 ib; dict set map vg1 inn }
        if {$inst eq "opamp_1"} { dict set map lp out; dict set map ib2 ib; dict set map vg2 inn }
        if {[dict exists $map $net]} { return [dict get $map $net] }
    }
    return ""
}
# A virtual ground's coupling to each net: {net macro_fF leaves_fF}, the
# leaves' part summed over the leaves that hold both nets.
proc wires::vg_couplings {macro leafcapsvar vg} {
    upvar $leafcapsvar leafcaps
    set out {}
    foreach c [wires::couplings $macro $vg] {
        lassign $c o m
        set l 0.0
        foreach {cell inst vgname} [wires::vg_leaves $vg] {
            set on [wires::leaf_name $cell $inst $o]
            if {$on eq ""} continue
            foreach lc [wires::couplings $leafcaps($cell) $vgname] {
                if {[lindex $lc 0] eq $on} { set l [expr {$l + [lindex $lc 1]}] }
            }
        }
        lappend out [list $o $m $l]
    }
    return $out
}

# ---- the files written --------------------------------------------------------------
proc wires::read_all {} {
    variable root
    set macro [wires::caps [file join $root build layout volbiq.merged.spice]]
    foreach cell {sccore opamp tgate clkgen bias modedet} {
        set leaf($cell) [wires::caps [file join $root build layout $cell.merged.spice]]
    }
    list $macro [array get leaf]
}

proc wires::spice_text {rows} {
    set s "* wires: the loads of the wires between the leaves, as drawn in the macro\n"
    append s "* (layout/volbiq.tcl). Generated by scripts/wires.tcl from `make layout`'s\n"
    append s "* extractions (do not edit): each net's capacitance in the macro's extraction\n"
    append s "* (build/layout/volbiq.merged.spice) less what the leaves' own extractions\n"
    append s "* (build/layout/CELL.merged.spice) hold on the pins it joins; every\n"
    append s "* capacitor on the net counted, to ground and to other nets, and lumped here\n"
    append s "* to vss. The macro's own row (signoff/volbiq_macro.toml) simulates the\n"
    append s "* drawn couplings as they are. Included by every deck that instantiates\n"
    append s "* biquad or volbiq, and by the integ and opamp_pm decks. docs/wires.md holds\n"
    append s "* the table beside the redrawn floorplan's estimates.\n"
    foreach r $rows {
        lassign $r net par est m l w
        if {$w < 0} { error "wires: $net's drawn load is negative ([format %.3f $w] fF)" }
        append s [format "* %s: macro %.2f fF, leaves %.2f fF\n.param %s = %.2ff\n" $net $m $l $par $w]
    }
    return $s
}

proc wires::doc_text {rows macro leaflist} {
    variable QUIET
    array set leafcaps $leaflist
    set s "# The wires between blocks, as drawn\n\n"
    append s "Generated by scripts/wires.tcl from the extractions of `make layout` (do not\n"
    append s "edit): the macro's (build/layout/volbiq.merged.spice: layout/volbiq.tcl,\n"
    append s "flattened, capacitance only) and each leaf's own. A net's capacitance is\n"
    append s "the sum of every capacitor on it, to ground and to other nets. *Drawn* is\n"
    append s "the macro's figure less the leaves' figures on the pins that the net\n"
    append s "joins: the wire between the blocks, with what it couples to in the\n"
    append s "leaves it passes; spice/wires.spice holds it. *Estimate* is the\n"
    append s "floorplan's, redrawn from the final leaves (design review M5;\n"
    append s "docs/macro-plan.md): each route's pieces by layer, width and length, to\n"
    append s "substrate only, by Magic's sky130A figures (scripts/wires.tcl, ROUTES).\n"
    append s "The estimates made before the second ratio (spice/wires.spice up to\n"
    append s "commit 0e8ada1) described a floorplan that no longer exists and are not\n"
    append s "compared (M5).\n\n"
    append s "| net | estimate (fF) | drawn (fF) | drawn / estimate | macro (fF) | leaves' own (fF) |\n|---|---|---|---|---|---|\n"
    foreach r $rows {
        lassign $r net par est m l w
        append s [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f |\n" $net $est $w [expr {$w / $est}] $m $l]
    }
    append s "\n## The virtual grounds' couplings\n\n"
    append s "Every capacitor between vg1 or vg2 and another net in the macro's\n"
    append s "extraction, summed per net (the op-amps' labelled inner nets named by\n"
    append s "their instance: opamp_0 is A, opamp_1 is B; an unlabelled net by its\n"
    append s "position, in sccore's frame, the macro's), beside what the leaves'\n"
    append s "own extractions hold between the same two nets (sccore's, and the\n"
    append s "op-amp's between its inn and the net's pin) and the difference, which the\n"
    append s "drawn wiring adds. Nets that swing in operation first; then those that\n"
    append s "do not (supplies, agnd, static pins, bias and power-down lines). Rows\n"
    append s "under 0.005 fF in the macro are not listed; the totals count them.\n"
    foreach vg {vg1 vg2} {
        append s "\n### $vg\n\n| net | swings | macro (fF) | leaves' own (fF) | added by the wiring (fF) |\n|---|---|---|---|---|\n"
        set tot {0 0.0 1 0.0}; set totl {0 0.0 1 0.0}
        set all [wires::vg_couplings $macro leafcaps $vg]
        foreach quiet {0 1} {
            foreach c $all {
                lassign $c o m l
                set q [expr {[lsearch -exact $QUIET $o] >= 0}]
                if {$q != $quiet} continue
                dict set tot $q [expr {[dict get $tot $q] + $m}]
                dict set totl $q [expr {[dict get $totl $q] + $l}]
                if {$m < 0.005} continue
                append s [format "| %s | %s | %.3f | %.3f | %.3f |\n" $o [expr {$q ? "no" : "yes"}] $m $l [expr {$m - $l}]]
            }
        }
        append s [format "\nIn all, to nets that swing: %.3f fF in the macro, %.3f fF in the leaves, %.3f fF added; to nets that do not: %.3f, %.3f, %.3f fF.\n" \
            [dict get $tot 0] [dict get $totl 0] [expr {[dict get $tot 0] - [dict get $totl 0]}] \
            [dict get $tot 1] [dict get $totl 1] [expr {[dict get $tot 1] - [dict get $totl 1]}]]
    }
    return $s
}

proc wires::main {mode} {
    variable root
    lassign [wires::read_all] macro leaflist
    array set leafcaps $leaflist
    foreach cell [array names leafcaps] { set leaf($cell) [wires::totals $leafcaps($cell)] }
    set rows [wires::table [wires::totals $macro] leaf]
    set files [list [file join $root spice wires.spice] [wires::spice_text $rows] \
                    [file join $root docs wires.md] [wires::doc_text $rows $macro [array get leafcaps]]]
    set bad 0
    foreach {f text} $files {
        if {$mode eq "write"} {
            set fh [open $f w]; puts -nonewline $fh $text; close $fh
            puts "wires: wrote [file tail [file dirname $f]]/[file tail $f]"
        } else {
            set old ""
            if {[file exists $f]} { set fh [open $f]; set old [read $fh]; close $fh }
            if {$old ne $text} { puts "wires: [file tail [file dirname $f]]/[file tail $f] differs from the extractions (tclsh scripts/wires.tcl write)"; set bad 1 }
        }
    }
    foreach r $rows {
        lassign $r net par est m l w
        puts [format "  %-7s estimate %6.2f fF  drawn %7.2f fF" $net $est $w]
    }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode ni {write check}} { puts stderr "usage: tclsh scripts/wires.tcl write|check"; exit 2 }
    if {[catch {wires::main $mode} bad]} { puts stderr $bad; exit 1 }
    exit $bad
}

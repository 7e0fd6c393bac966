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
    # (cell pin), one entry for each instance. The floorplan's estimate
    # (fF) is the value spice/wires.spice held before the macro was drawn
    # (commit 0e8ada1), kept for the table.
    variable NETS {
        vg1    cw_vg1    6.4  {sccore vg1 opamp inn}
        vg2    cw_vg2    5.9  {sccore vg2 opamp inn}
        bp     cw_bp     19.8 {sccore bp opamp out tgate a}
        lp     cw_lp     29.6 {sccore lp opamp out tgate a}
        p1     cw_p1     0.9  {sccore p1 clkgen p1}
        p1b    cw_p1b    0.8  {sccore p1b clkgen p1b}
        p2     cw_p2     0.7  {sccore p2 clkgen p2}
        p2b    cw_p2b    0.7  {sccore p2b clkgen p2b}
        p1e    cw_p1e    0.6  {sccore p1e clkgen p1e}
        p1eb   cw_p1eb   0.5  {sccore p1eb clkgen p1eb}
        p2e    cw_p2e    0.5  {sccore p2e clkgen p2e}
        p2eb   cw_p2eb   0.4  {sccore p2eb clkgen p2eb}
        ib1    cw_ib1    8.3  {bias ib1 opamp ib}
        ib2    cw_ib2    7.0  {bias ib2 opamp ib}
        pd     cw_pd     22.6 {modedet pd clkgen pd bias pd opamp pd opamp pd}
        bpsel  cw_bpsel  0.3  {modedet bpsel tgate en}
        bpselb cw_bpselb 0.3  {modedet bpselb tgate enb}
        lpsel  cw_lpsel  0.3  {modedet lpsel tgate en}
        lpselb cw_lpselb 0.3  {modedet lpselb tgate enb}
        out    cw_out    2.9  {tgate b tgate b}
        clk    cw_clk    4.9  {clkgen clk}
        mode   cw_mode   3.4  {modedet mode}
        ratio  cw_ratio  {}   {sccore ratio opamp ratio opamp ratio}
    }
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

# The table: for each net, {net param estimate_fF macro_fF leaves_fF drawn_fF}.
# MACRO is the totals of the macro; LEAF(cell) each leaf's totals.
proc wires::table {macro leafvar} {
    variable NETS
    upvar $leafvar leaf
    set rows {}
    foreach {net par est pins} $NETS {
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
# largest first: a list of {other fF}.
proc wires::couplings {caps net} {
    set d [dict create]
    foreach c $caps {
        lassign $c a b v
        if {$a eq $b} continue
        if {$a eq $net} { set o $b } elseif {$b eq $net} { set o $a } else continue
        dict set d $o [expr {([dict exists $d $o] ? [dict get $d $o] : 0.0) + $v * 1e15}]
    }
    lsort -real -decreasing -index 1 [lmap {k v} $d {list $k $v}]
}

# The leaves in which a virtual ground lies, each with its name there and the
# macro's instance of it: vg1 is sccore's vg1 and opamp A's (opamp_0) inn;
# vg2 sccore's vg2 and opamp B's (opamp_1) inn.
proc wires::vg_leaves {vg} {
    dict get {vg1 {sccore sccore_0 vg1 opamp opamp_0 inn} vg2 {sccore sccore_0 vg2 opamp opamp_1 inn}} $vg
}
# The name in a leaf (CELL, instance INST) of the macro's net NET, or "" if the
# net is not in that leaf: an inner net INST/x is x; a net of the top cell is
# the leaf's pin on it (the op-amp's inp is agnd, its out bp or lp, its ib
# ib1 or ib2; sccore's pins have the macro's names).
proc wires::leaf_name {cell inst net} {
    if {[regexp {^([^/]+)/(.+)$} $net - i x]} { return [expr {$i eq $inst ? $x : ""}] }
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
    append s "* the table against the floorplan's estimates.\n"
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
    append s "leaves it passes. *Estimate* is what spice/wires.spice held from the\n"
    append s "floorplan before the macro was drawn (commit 0e8ada1). spice/wires.spice\n"
    append s "now holds the drawn figures.\n\n"
    append s "| net | estimate (fF) | drawn (fF) | macro (fF) | leaves' own (fF) |\n|---|---|---|---|---|\n"
    foreach r $rows {
        lassign $r net par est m l w
        set e [expr {$est eq "" ? "not loaded" : $est}]
        append s [format "| %s | %s | %.2f | %.2f | %.2f |\n" $net $e $w $m $l]
    }
    append s "\n## The virtual grounds' couplings\n\n"
    append s "Every capacitor between vg1 or vg2 and another net in the macro's\n"
    append s "extraction, summed per net (the leaves' inner nets named by their\n"
    append s "instance: sccore_0; opamp_0 is A, opamp_1 is B), beside what the leaves'\n"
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
        puts [format "  %-7s estimate %-5s fF  drawn %7.2f fF" $net [expr {$est eq "" ? "-" : $est}] $w]
    }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode ni {write check}} { puts stderr "usage: tclsh scripts/wires.tcl write|check"; exit 2 }
    if {[catch {wires::main $mode} bad]} { puts stderr $bad; exit 1 }
    exit $bad
}

#!/usr/bin/env tclsh
# Netlists each xschem leaf (xschem/CELL.sch) to build/netlist/CELL.spice.
# Each cell is netlisted through its own symbol, placed alone in a wrapper
# schematic, so that the .subckt line carries any parameters of the symbol
# (none today: every leaf is a fixed cell, as its layout is; tgate's wn and wp
# went with review M2); the cell's .subckt block is then cut from that netlist
# unchanged.
# Usage: tclsh scripts/netlist.tcl [CELL ...]   (default: every xschem/*.sch)
# A cell that xschem cannot netlist, or whose .subckt block is missing, fails.

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build netlist]
set work [file join $root build netlist wrap]
file mkdir $out $work
if {![info exists ::env(HOME)] || $::env(HOME) eq ""} { set ::env(HOME) [file join $root build home] }
file mkdir [file join $::env(HOME) .xschem]

set cells $argv
if {[llength $cells] == 0} {
    foreach f [lsort [glob -nocomplain [file join $root xschem *.sch]]] {
        lappend cells [file rootname [file tail $f]]
    }
}
if {[llength $cells] == 0} { puts stderr "netlist: no schematics in xschem/"; exit 1 }

proc wrapper {symfile cell} {
    # One instance of the cell's symbol, each pin tied to a label of its own
    # name (pin centres read from the symbol's pin boxes); only the .subckt
    # block of the child is kept from the netlist.
    set fh [open $symfile]; set sym [read $fh]; close $fh
    set s "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append s "C {$cell.sym} 0 0 0 0 {name=xwrap}\n"
    set n 0
    foreach {- x1 y1 x2 y2 pin} [regexp -all -inline {(?n)^B 5 (\S+) (\S+) (\S+) (\S+) \{[^\n]*?name=(\S+)} $sym] {
        set x [expr {($x1 + $x2) / 2.0}]; set y [expr {($y1 + $y2) / 2.0}]
        append s "C {lab_pin.sym} $x $y 0 0 {name=lw[incr n] lab=$pin}\n"
    }
    if {$n == 0} { error "no pins in $symfile" }
    return $s
}

set failed 0
foreach cell $cells {
    set sch [file join $root xschem $cell.sch]
    set sym [file join $root xschem $cell.sym]
    foreach f [list $sch $sym] {
        if {![file exists $f]} { puts stderr "netlist: missing $f"; incr failed; continue }
    }
    # The leaf alone must netlist cleanly (exit status 0) ...
    if {[catch {exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
                   --tcl {set undo_type memory} -o $work $sch 2>@1} msg]} {
        puts stderr "netlist: xschem failed on $cell: $msg"; incr failed; continue
    }
    # ... and the wrapper gives its block with the symbol's parameters. xschem
    # exits 10 on every hierarchical netlist, good or bad, so that status says
    # nothing: the netlist is read instead (a missing symbol reads 'IS MISSING').
    set wsch [file join $work wrap_$cell.sch]
    set fh [open $wsch w]; puts -nonewline $fh [wrapper $sym $cell]; close $fh
    set net [file join $work wrap_$cell.spice]
    file delete $net
    catch {exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
               --tcl {set undo_type memory} -o $work $wsch 2>@1} msg
    if {![file exists $net]} { puts stderr "netlist: xschem wrote no netlist for $cell: $msg"; incr failed; continue }
    set fh [open $net]; set text [read $fh]; close $fh
    if {[string match "*IS MISSING*" $text]} { puts stderr "netlist: a symbol is missing under $cell"; incr failed; continue }
    set block ""; set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} { set inside 1 }
        if {$inside} { append block $line \n }
        if {$inside && [regexp -nocase {^\.ends} $line]} { break }
    }
    if {$block eq "" || ![regexp -nocase {\.ends} $block]} {
        puts stderr "netlist: no complete .subckt $cell in the xschem netlist"; incr failed; continue
    }
    set fh [open [file join $out $cell.spice] w]
    puts $fh "* $cell: netlisted by scripts/netlist.tcl from xschem/$cell.sch (generated; do not edit)"
    puts -nonewline $fh $block
    close $fh
    puts "netlist: $cell -> build/netlist/$cell.spice"
}

# The macro's reference for LVS (signoff/volbiq_macro.toml): the leaves, then
# spice/biquad.spice and spice/volbiq.spice with the estimated wire loads
# (the CW_* lines, design review M1) left out: a wire is drawn, not a device.
# Written when every leaf was netlisted and no cell was named on the command line.
if {!$failed && [llength $argv] == 0} {
    set ref "* volbiq: the macro's LVS reference, written by scripts/netlist.tcl from\n"
    append ref "* build/netlist/{sccore,opamp,tgate,clkgen,bias,modedet}.spice, spice/biquad.spice and\n"
    append ref "* spice/volbiq.spice without their CW_* lines (generated; do not edit)\n"
    foreach cell {sccore opamp tgate clkgen bias modedet} {
        set fh [open [file join $out $cell.spice]]; append ref [read $fh]; close $fh
    }
    set dropped 0
    foreach f {biquad volbiq} {
        set fh [open [file join $root spice $f.spice]]; set text [read $fh]; close $fh
        foreach line [split $text \n] {
            if {[regexp -nocase {^CW_} $line]} { incr dropped; continue }
            append ref $line \n
        }
    }
    # vg1 and vg2 in biquad, 21 lines in volbiq
    if {$dropped != 23} { puts stderr "netlist: expected 23 CW_* lines in spice/biquad.spice and spice/volbiq.spice, found $dropped"; exit 1 }
    set fh [open [file join $out volbiq.spice] w]; puts -nonewline $fh $ref; close $fh
    puts "netlist: volbiq (LVS reference) -> build/netlist/volbiq.spice"
}
exit [expr {$failed ? 1 : 0}]

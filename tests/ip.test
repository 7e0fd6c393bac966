# The IP is transistors and the kit's passives: no ideal source, switch,
# controlled source or behavioural element in any of its subcircuits (the leaf
# netlists that `make netlist` writes and the hand-written levels), no m= on an
# instance of the project's own subcircuits, plain capacitors only as
# estimated wire loads (named CW_*: the floorplan's, in the levels above), and
# no plain resistor.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cells {opamp tgate sccore clkgen bias modedet}

proc lines_of {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    lsearch -all -inline -not -regexp [split $t \n] {^\s*(\*|$)}
}
proc ideal_lines {file} {
    set bad {}
    foreach l [lines_of $file] {
        set name [string tolower [lindex $l 0]]
        switch -regexp -- $name {
            {^[efghbswvi]} { lappend bad $l }
            {^r} { lappend bad $l }
            {^c} { if {![string match cw_* $name]} { lappend bad $l } }
            {^l} { lappend bad $l }
        }
    }
    return $bad
}
proc own_m {file own} {
    set bad {}
    foreach l [lines_of $file] {
        if {[regexp -nocase {^x} $l]} {
            set words [regexp -all -inline {\S+} $l]
            set model [lindex [lsearch -all -inline -not -regexp $words {=}] end]
            if {[lsearch -exact $own [string tolower $model]] >= 0 && [regexp -nocase {\mm\s*=} $l]} { lappend bad $l }
        }
    }
    return $bad
}

foreach c $cells {
    test ip-$c "$c: no ideal element" -body {
        ideal_lines [file join $root build netlist $c.spice]
    } -result {}
}
foreach f {biquad volbiq} {
    test ip-$f "$f: no ideal element, no m= on the project's own cells" -body {
        set p [file join $root spice $f.spice]
        list [ideal_lines $p] [own_m $p [concat $cells biquad volbiq]]
    } -result {{} {}}
}
test ip-missing {a missing netlist is an error, not a pass} -body {
    ideal_lines [file join $root build netlist nocell.spice]
} -returnCodes error -match glob -result {*no such file*}
test ip-catch {the screen finds an ideal source and an m= on an own cell} -body {
    set f [makeFile "xa a b opamp m=2\ne1 a 0 b 0 1e4\nCW_x a 0 1f\nc2 a 0 1p\n" bad.spice]
    list [llength [ideal_lines $f]] [llength [own_m $f {opamp}]]
} -result {2 1}
cleanupTests

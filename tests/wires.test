# Unit tests of scripts/wires.tcl: the drawn wires' loads read from the
# extractions (known answers in fF, the couplings' order, and inputs that
# must fail). Cases in tests/cases/wires/, written for these tests.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts wires.tcl]
set cases [file normalize [file join [file dirname [info script]] cases wires]]
proc caps {name} { wires::caps [file join $::cases $name] }
proc fF {x} { format %.4f [expr {$x * 1e15}] }

test wires-1 {values with and without a scale} -body {
    lmap v {1.5f 2p 3e-15 1.2meg 40a} { format %.3g [wires::value $v] }
} -result {1.5e-15 2e-12 3e-15 1.2e+06 4e-17}
test wires-2 {a value that is not one fails} -body { wires::value 1.5x } -returnCodes error -match glob -result {*not a value*}
test wires-3 {capacitors read; the inline comment after $ dropped} -body {
    llength [caps macro.spice]
} -result 5
test wires-4 {a net's total counts every capacitor on it, to ground and to other nets} -body {
    set t [wires::totals [caps macro.spice]]
    list [fF [dict get $t bp]] [fF [dict get $t vg1]] [fF [dict get $t vss]]
} -result {3.5000 4.7500 5.5000}
test wires-5 {drawn = macro less the leaves' pins it joins (bp: 3.5 - (1.0 + 0.8) - 0.5 fF)} -body {
    unset -nocomplain save leaf r rc msg
    set save $wires::NETS
    set wires::NETS {bp cw_bp {sccore bp opamp out}}
    set leaf(sccore) [wires::totals [caps sccore.spice]]
    set leaf(opamp) [wires::totals [caps opamp.spice]]
    set r [lindex [wires::table [wires::totals [caps macro.spice]] leaf] 0]
    set wires::NETS $save
    list [lindex $r 0] [lindex $r 1] [format %.2f [lindex $r 3]] [format %.2f [lindex $r 4]] [format %.2f [lindex $r 5]]
} -result {bp cw_bp 3.50 2.30 1.20}
test wires-5b {a route's estimate: 100 um of metal4 0.4 wide is 100 x (0.4 x 8.42 + 2 x 36.68) aF = 7.67 fF; 10 um of metal5 1.6 wide 0.878 fF} -body {
    list [format %.3f [wires::estimate {m4 0.4 100}]] [format %.3f [wires::estimate {m5 1.6 10 m4 0.4 0}]]
} -result {7.673 0.878}
test wires-5c {a layer with no figures fails} -body { wires::estimate {m6 1 1} } -returnCodes error -match glob -result {*no capacitance figures*}
test wires-6 {couplings largest first, in either order of the lines} -body {
    lmap f {macro.spice reversed.spice} { lmap c [wires::couplings [caps $f] vg1] { format "%s %.2f" {*}$c } }
} -result {{{vss 3.00} {bp 1.00} {x 0.50} {opamp_0.tail 0.25}} {{vss 3.00} {bp 1.00} {x 0.50} {opamp_0.tail 0.25}}}
test wires-6b {equal couplings by name, in either order of the lines} -body {
    set a {{vg1 zz 1e-15} {vg1 aa 1e-15} {vg1 mm 2e-15}}
    set b {{mm vg1 2e-15} {aa vg1 1e-15} {zz vg1 1e-15}}
    list [lmap c [wires::couplings $a vg1] { lindex $c 0 }] [lmap c [wires::couplings $b vg1] { lindex $c 0 }]
} -result {{mm aa zz} {mm aa zz}}
test wires-7 {a virtual ground's coupling less the leaves' own: sccore's vg1 and opamp A's inn} -body {
    unset -nocomplain lc
    array set lc [list sccore [caps sccore.spice] opamp [caps opamp.spice]]
    lmap c [wires::vg_couplings [caps macro.spice] lc vg1] { format "%s %.2f %.2f" {*}$c }
} -result {{vss 3.00 2.00} {bp 1.00 0.80} {x 0.50 0.50} {opamp_0.tail 0.25 0.20}}
test wires-8 {a net that the macro's extraction lacks fails} -body {
    unset -nocomplain save leaf r rc msg
    set save $wires::NETS
    set wires::NETS {lp cw_lp {sccore lp}}
    set leaf(sccore) [wires::totals [caps sccore.spice]]
    set rc [catch {wires::table [wires::totals [caps macro.spice]] leaf} msg]
    set wires::NETS $save
    list $rc $msg
} -result {1 {wires: net lp not in the macro's extraction}}
test wires-9 {a pin that a leaf's extraction lacks fails} -body {
    unset -nocomplain save leaf r rc msg
    set save $wires::NETS
    set wires::NETS {bp cw_bp {opamp bp}}
    set leaf(opamp) [wires::totals [caps opamp.spice]]
    set rc [catch {wires::table [wires::totals [caps macro.spice]] leaf} msg]
    set wires::NETS $save
    list $rc $msg
} -result {1 {wires: pin bp not in the extraction of opamp}}
test wires-10 {a capacitor line with no value fails} -body { caps garbled.spice } -returnCodes error -match glob -result {*unreadable line*}
test wires-11 {an extraction with no capacitor fails} -body { caps nocaps.spice } -returnCodes error -match glob -result {*no capacitor*}
test wires-12 {a missing extraction fails} -body { caps none.spice } -returnCodes error -match glob -result {*no extraction*}
test wires-13 {a negative drawn load fails when the file is written} -body {
    wires::spice_text {{bp cw_bp 19.8 1.0 2.0 -1.0}}
} -returnCodes error -match glob -result {*negative*}
cleanupTests

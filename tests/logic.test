# Unit tests of benches/logic_q.sv, the logic bench's measurements: the tone
# fit, the tester's Q of the ideal loop, the reading from two fits, and the
# parameter reader. tests/cases/logic/q_check.sv drives them with signals of
# known answer in Icarus and prints `name value` lines.
package require tcltest
namespace import ::tcltest::*
set here [file normalize [file dirname [info script]]]
set lc [file join $here cases logic]
set tmp [makeDirectory logictest]

# compiles the driver once; a failed compile fails every test below
set vvp [file join $tmp q_check.vvp]
set compiled [expr {![catch {exec iverilog -g2012 -o $vvp \
    [file join $here .. benches logic_q.sv] [file join $lc q_check.sv] 2>@1} cerr]}]
if {!$compiled} { puts "logic.test: iverilog failed: $cerr" }
proc qcheck {args} {
    global vvp compiled
    if {!$compiled} { error "the driver did not compile" }
    set d [dict create]
    foreach line [split [exec vvp -n $vvp {*}$args] \n] {
        if {[regexp {^(\w+) (.*)$} $line - k v]} { dict set d $k $v }
    }
    return $d
}
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

test fit-1 {a tone of 0.2 on 0.3: amplitude and offset to 1e-6 (a factor of 2 or a peak-to-peak fails)} -body {
    set d [qcheck]
    list [dict get $d fit_ok] [near [dict get $d fit_amp] 0.2 1e-6] [near [dict get $d fit_c] 0.3 1e-6]
} -result {1 1 1}
test fit-2 {a sine of 0.05 on -0.4 from cycle 17: the offset's sign kept} -body {
    set d [qcheck]
    list [dict get $d fit2_ok] [near [dict get $d fit2_amp] 0.05 1e-6] [near [dict get $d fit2_c] -0.4 1e-6]
} -result {1 1 1}
test fit-3 {too short a record and a record with no tone fail} -body {
    set d [qcheck]
    list [dict get $d short_ok] [dict get $d notone_ok]
} -result {0 0}
test q-1 {the ideal loop's tester's Q at codes 0, 8, 15: 7.12, 4.93, 3.88 (architecture section 1)} -body {
    set d [qcheck]
    list [format %.2f [dict get $d q_0]] [format %.2f [dict get $d q_8]] [format %.2f [dict get $d q_15]]
} -result {7.12 4.93 3.88}
test q-2 {codes 7 and 8 stand 3.8 % apart: Q rises as the code falls} -body {
    set d [qcheck]
    expr {[dict get $d q_0] > [dict get $d q_8] && [dict get $d q_8] > [dict get $d q_15]}
} -result 1
test reading-1 {tone gain 1.25 over DC gain 0.25 reads 5, in either order of the levels} -body {
    set d [qcheck]
    list [near [dict get $d reading] 5.0 1e-6] [near [dict get $d reading_swapped] 5.0 1e-6]
} -result {1 1}
test reading-2 {equal DC levels give no reading} -body {
    dict get [qcheck] reading_nodc
} -result -1.000000
test params-1 {the nominal-like file: every key read, Q at code 8 from it} -body {
    set d [qcheck +params=[file join $lc good.params]]
    list [dict get $d params_ok] [format %.4f [dict get $d params_q8]]
} -result {1 4.9288}
test params-2 {a missing key fails, naming it} -body {
    set d [qcheck +params=[file join $lc missing_cd7.params]]
    list [dict get $d params_ok] [dict get $d params_error]
} -result {0 {missing key cd_7}}
test params-3 {a garbled number fails} -body {
    set d [qcheck +params=[file join $lc garbled.params]]
    list [dict get $d params_ok] [dict get $d params_error]
} -result {0 {no number for ci2}}
test params-4 {a missing file fails} -body {
    set d [qcheck +params=[file join $lc no_such.params]]
    dict get $d params_ok
} -result 0

cleanupTests

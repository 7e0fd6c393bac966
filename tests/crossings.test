# Unit tests of scripts/crossings.tcl: which runs count as having produced
# their figures and verdicts (a check that can't run fails), the figures read
# from a bench log, and the corners read from a configuration.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts crossings.tcl]

set cases [file normalize [file join [file dirname [info script]] cases crossings]]
proc case {name} { crossings::readfile [file join $::cases $name] }
set want {settle_ns 2 pm_deg 4}
set rows {settling phase_margin}

test crossings-1 {figures in print order; measure lines with padded = are not figures} -body {
    crossings::figures [case integ_full.log]
} -result {{settle_ns 3.1407700000e+02} {a_step_v 0.509768} {settle_ns 2.9285900000e+02} {b_step_v 0.510185} {a_hold_fc_hz 5.81296E+06} {pm_deg 7.5265800000e+01} {pm_deg 7.6791700000e+01} {pm_deg 7.6920600000e+01} {pm_deg 7.4758000000e+01}}
test crossings-2 {a complete run with its rows met passes} -body {
    crossings::problems 0 [case sim_met.out] [case integ_full.log] $want $rows
} -result {}
test crossings-3 {a missed row with every figure passes, though signoff sim exits 1} -body {
    crossings::problems 1 [case sim_missed.out] [case integ_full.log] $want $rows
} -result {}
test crossings-4 {a figure printed too few times fails} -body {
    crossings::problems 0 [case sim_met.out] [case integ_short.log] $want $rows
} -result {{pm_deg printed 3 times, 4 expected}}
test crossings-5 {a figure that is not a number fails} -body {
    crossings::problems 0 [case sim_met.out] [case integ_nan.log] $want $rows
} -result {{settle_ns = nan is not a number}}
test crossings-6 {a row not measured fails, and so does the exit code it brings} -body {
    crossings::problems 1 [case sim_notmeasured.out] [case integ_full.log] $want $rows
} -result {{no met or missed verdict for row settling} {signoff sim exited 1}}
test crossings-7 {a non-zero exit with every row met fails} -body {
    crossings::problems 2 [case sim_met.out] [case integ_full.log] $want $rows
} -result {{signoff sim exited 2}}
test crossings-8 {an empty log and no output fail on every figure and row} -body {
    llength [crossings::problems 1 "" "" $want $rows]
} -result 5
test crossings-9 {the crossings' corners are read from their configuration, in order} -body {
    lmap c [crossings::corners [file join [file dirname [info script]] .. crossings volbiq-crossings.toml]] {
        list [dict get $c name] [crossings::describe $c]
    }
} -result {{ss_cold_hv {ss, 1.98 V, -20 C, res/cap high}} {ff_hot_lv {ff, 1.62 V, 85 C, res/cap low}} {ss_cold_reslow {ss, 1.62 V, -20 C, res/cap low}} {ff_hot_reshigh {ff, 1.98 V, 85 C, res/cap high}}}
test crossings-10 {a corner without its temperature is refused} -setup {
    set f [makeFile "\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 1.8\n" nocorner.toml]
} -body {
    crossings::corners $f
} -returnCodes error -match glob -result {*without temp}
cleanupTests

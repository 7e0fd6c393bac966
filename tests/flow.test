# Unit tests of scripts/flowreport.tcl: the trim register's flow reports
# (routing DRC, the router's log, flow/sta.tcl's timing at each corner) summed
# into violations and the worst slack. Cases in tests/cases/flow/.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts flowreport.tcl]
set fc [file normalize [file join [file dirname [info script]] cases flow]]
proc fcase {name} { global fc; file join $fc $name }

test drc-1 {an empty DRC report is no violation} -body {
    flowrep::drc_count [fcase drc_clean.rpt]
} -result 0
test drc-2 {each violation entry counts once, not each of its lines} -body {
    flowrep::drc_count [fcase drc_two.rpt]
} -result 2
test drc-3 {a garbled DRC report fails} -body {
    flowrep::drc_count [fcase drc_garbled.rpt]
} -returnCodes error -match glob -result {flowrep: *unexpected line*}
test drc-4 {a missing DRC report fails} -body {
    flowrep::drc_count [fcase no_such.rpt]
} -returnCodes error -match glob -result {flowrep: *missing}
test route-1 {the router's last count, not its first} -body {
    flowrep::route_log_count [fcase route_two.log]
} -result 2
test route-2 {a router log without a count fails} -body {
    flowrep::route_log_count [fcase route_none.log]
} -returnCodes error -match glob -result {flowrep: *no `Number of violations`*}

test sta-1 {a timing report read as written} -body {
    set d [flowrep::read_sta [fcase sta_slow.txt]]
    set u [dict get $d unconstrained]
    list [dict get $d setup_ws_ns] [dict get $d hold_ws_ns] [dict get $d setup_viol] [llength $u] [string map {$ S} [lindex $u 0]]
} -result {26.1365 1.2414 0 1 we_s1S_DFF_PN1_/D}
test sta-2 {a timing report cut before `end` fails} -body {
    flowrep::read_sta [fcase sta_noend.txt]
} -returnCodes error -match glob -result {flowrep: *no `end`*}
test sta-3 {a garbled slack fails} -body {
    flowrep::read_sta [fcase sta_garbled.txt]
} -returnCodes error -match glob -result {flowrep: *hold_ws_ns is not a number*}
test sta-4 {a timing report without one of its counts fails} -body {
    flowrep::read_sta [fcase sta_nocap.txt]
} -returnCodes error -match glob -result {flowrep: *no cap_viol}
test sta-5 {a missing timing report fails} -body {
    flowrep::read_sta [fcase sta_none.txt]
} -returnCodes error -match glob -result {flowrep: *missing}

proc stas {args} {
    set d [dict create]
    foreach {corner file} $args { dict set d $corner [flowrep::read_sta [fcase $file]] }
    return $d
}
test sum-1 {clean run: no violation; the worst slack is the fast corner's hold} -body {
    set s [flowrep::summary 0 [stas slow sta_slow.txt fast sta_fast.txt] {we_s1*/D}]
    list [dict get $s violations] [dict get $s slack_ns] [dict get $s slack_setup_slow_ns] [dict get $s slack_hold_fast_ns]
} -result {0 0.0719 26.1365 0.0719}
test sum-2 {the worst slack is picked whichever corner holds it (order swapped)} -body {
    set a [flowrep::summary 0 [stas slow sta_slow.txt fast sta_bad.txt] {we_s1*/D}]
    set b [flowrep::summary 0 [stas slow sta_bad.txt fast sta_slow.txt] {we_s1*/D}]
    list [dict get $a slack_ns] [dict get $b slack_ns]
} -result {-0.2500 -0.2500}
test sum-3 {the worst of setup and hold: the unequal slacks in both orders} -body {
    # sta_fast: setup 28.43, hold 0.07 (hold worse); sta_bad: setup -0.25, hold -0.03 (setup worse)
    list [dict get [flowrep::summary 0 [stas c sta_fast.txt] {}] slack_ns] \
         [dict get [flowrep::summary 0 [stas c sta_bad.txt] {}] slack_ns]
} -result {0.0719 -0.2500}
test sum-4 {violations: DRC + every count at every corner + unexpected unconstrained endpoints} -body {
    # DRC 2, and sta_bad: setup 2, hold 1, slew 1, antenna 3, one unexpected endpoint (trim[2]): 10
    dict get [flowrep::summary 2 [stas slow sta_slow.txt fast sta_bad.txt] {we_s1*/D}] violations
} -result 10
test sum-5 {the synchroniser's first stage counts when it is not listed as expected} -body {
    dict get [flowrep::summary 0 [stas slow sta_slow.txt fast sta_fast.txt] {}] violations
} -result 2
test sum-6 {no corner timed fails} -body {
    flowrep::summary 0 {} {}
} -returnCodes error -match glob -result {flowrep: no corner*}

cleanupTests

# Unit tests of measure::wakeup (scripts/measure.tcl): the wake-up time of a
# tone's amplitude to 1 % of its final value. Known answers: a tone of
# amplitude A whose envelope is A (1 -+ r^n), r = exp(-1/tau), sampled 50 times
# a period. Over the period ending at sample e the amplitude reads about
# A (1 -+ g r^(e-49)), g = (1 - r^50) / (50 (1 - r)) (the envelope's mean over
# the period; the period's double-frequency part moves it by a few samples), so
# it stays within 1 % from e = 49 + tau ln(100 g): 394 for tau = 80, 211 for
# tau = 40; 339 at 2 %. The tolerance, 8 samples, catches a factor 2 in tau,
# a window end taken as its start (49 samples) and a rising envelope read as a
# falling one. A missing or garbled input fails.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# the record: offset c, tone amplitude a at 1/50 of the sample rate, phase ph,
# envelope a (1 + s r^n) (s = -1 rises to a, s = +1 falls to it), n samples
proc envtone {c a ph s tau n} {
    set pi [expr {acos(-1.0)}]
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        lappend y [expr {$c + $a*(1.0 + $s*exp(-$i/double($tau)))*sin(2*$pi*$i/50.0 + $ph)}]
    }
    return $y
}
proc expected {tau tol} {
    set r [expr {exp(-1.0/$tau)}]
    set g [expr {(1 - pow($r, 50)) / (50*(1 - $r))}]
    expr {49 + $tau*log($g/$tol)}
}

test wakeup-1 {a rising envelope, tau 80: within 1 % from sample 394} -body {
    set d [measure::wakeup [envtone 0.9 0.125 0.3 -1 80 1200] 50 0.01 100]
    list [near [dict get $d index] [expected 80 0.01] 8] [near [dict get $d index] 394 8] \
         [near [dict get $d final] 0.125 0.0002] [near [dict get $d first] [expr {0.125*(1 - 0.748)}] 0.01]
} -result {1 1 1 1}
test wakeup-2 {a falling envelope (the other order), tau 80: the same time} -body {
    set d [measure::wakeup [envtone 0.9 0.125 1.1 1 80 1200] 50 0.01 100]
    list [near [dict get $d index] 394 8] [near [dict get $d first] [expr {0.125*(1 + 0.748)}] 0.01]
} -result {1 1}
test wakeup-3 {tau 40: within 1 % from sample 211 (half the time constant, not the same time)} -body {
    dict get [measure::wakeup [envtone -0.2 0.05 0.0 -1 40 800] 50 0.01 100] index
} -match regexp -result {^(20[3-9]|21[0-9])$}
test wakeup-4 {at 2 %: from sample 339} -body {
    near [dict get [measure::wakeup [envtone 0.9 0.125 0.3 -1 80 1200] 50 0.02 100] index] [expected 80 0.02] 8
} -result 1
test wakeup-5 {a tone settled from the start: the first period's end} -body {
    dict get [measure::wakeup [envtone 0.9 0.125 0.3 1 1e-3 400] 50 0.01 100] index
} -result 49
test wakeup-6 {a record too short to settle fails (tau 800 over 1200 samples)} -body {
    measure::wakeup [envtone 0.9 0.125 0.3 -1 800 1200] 50 0.01 100
} -returnCodes error -match glob -result {*wakeup*}
test wakeup-7 {a record that settles only near its end fails} -body {
    measure::wakeup [envtone 0.9 0.125 0.3 -1 80 450] 50 0.01 100
} -returnCodes error -match glob -result {*fewer than 100 samples after it*}
test wakeup-8 {no tone fails} -body {
    measure::wakeup [lrepeat 400 0.9] 50 0.01 100
} -returnCodes error -match glob -result {*no tone*}
test wakeup-9 {a garbled sample fails} -body {
    set y [envtone 0.9 0.125 0.3 -1 80 1200]
    lset y 500 1.2.3
    measure::wakeup $y 50 0.01 100
} -returnCodes error -match glob -result {*not a number*}
test wakeup-10 {an empty or short record fails} -body {
    list [catch {measure::wakeup {} 50 0.01 100}] [catch {measure::wakeup [lrepeat 150 0.1] 50 0.01 100} m] $m
} -match glob -result {1 1 *fewer than 2 periods*}
test wakeup-11 {a bad tolerance or period fails} -body {
    list [catch {measure::wakeup [envtone 0.9 0.125 0.3 -1 80 1200] 50 0 100}] \
         [catch {measure::wakeup [envtone 0.9 0.125 0.3 -1 80 1200] x 0.01 100}]
} -result {1 1}

# scripts/wakeup.tcl's check of a run: each figure once, a number; exit code 0
source [file join [file dirname [info script]] .. scripts wakeup.tcl]
set goodlog "pd_bp_v = 0.0336\nwake_us = 612.50\nwake_cycles = 612.5\n"
test wakeup-run-1 {a run with its figures has no problem} -body {
    wakeup::problems 0 $goodlog {pd_bp_v wake_us wake_cycles}
} -result {}
test wakeup-run-2 {a missing figure, a repeated one, nan and a non-zero exit are problems} -body {
    list [llength [wakeup::problems 0 $goodlog {wake_us amp_final_mv}]] \
         [llength [wakeup::problems 0 "$goodlog\nwake_us = 1.0\n" {wake_us}]] \
         [llength [wakeup::problems 0 "wake_us = nan\n" {wake_us}]] \
         [llength [wakeup::problems 1 $goodlog {wake_us}]]
} -result {1 1 1 1}
# the second clock ratio: measure::wakeup on a tone at 1/25 of the sample
# rate (ratio high, fclk/25), 50 samples held. Over the period ending at sample
# e the amplitude reads about A (1 - g r^(e-24)), g = (1 - r^25) / (25 (1 - r)),
# within 1 % from e = 24 + tau ln(100 g): 197 for tau = 40.
proc envtone_p {c a ph s tau n per} {
    set pi [expr {acos(-1.0)}]
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        lappend y [expr {$c + $a*(1.0 + $s*exp(-$i/double($tau)))*sin(2*$pi*$i/double($per) + $ph)}]
    }
    return $y
}
test wakeup-12 {a tone at 1/25 of the rate, tau 40, 25 samples a period, 50 held: within 1 % from sample 197} -body {
    set r [expr {exp(-1.0/40)}]
    set g [expr {(1 - pow($r, 25)) / (25*(1 - $r))}]
    set e [expr {24 + 40*log($g/0.01)}]
    set d [measure::wakeup [envtone_p 0.9 0.12 0.3 -1 40 500 25] 25 0.01 50]
    list [near [dict get $d index] $e 5] [near [dict get $d index] 197 5] [near [dict get $d final] 0.12 0.0002]
} -result {1 1 1}
test wakeup-13 {the same record read with ratio low's 50-sample period (a tone not following the ratio) fails} -body {
    measure::wakeup [envtone_p 0.9 0.12 0.3 -1 40 500 25] 50 0.01 100
} -returnCodes error -match glob -result {measure: wakeup: *}

set cases [file normalize [file join [file dirname [info script]] cases wakeup]]
proc wcase {name} { wakeup::readfile [file join $::cases $name] }
set wwant [dict get $wakeup::benches wakeup want]
set wexpect [dict get $wakeup::benches wakeup expect]
test wakeup-run-3 {the bench's log at tt, 1 MHz, ratio high (a run of it) passes against --at ratio=1} -body {
    list [wakeup::problems 0 [wcase wakeup_r2.log] $wwant $wexpect {fclk=1e6 ratio=1}] \
         [lsearch -inline -index 0 [wakeup::figures [wcase wakeup_r2.log]] wake_cycles]
} -result {{} {wake_cycles 217.9}}
test wakeup-run-4 {the same log against --at ratio=0 fails: the bench ran at another ratio} -body {
    wakeup::problems 0 [wcase wakeup_r2.log] $wwant $wexpect {fclk=1e6 ratio=0}
} -result {{ratio = 1 printed, 0 expected at ratio=0} {tone_cycles = 25 printed, 50 expected at ratio=0}}
test wakeup-run-5 {a log without the ratio and the tone's period (the bench before it took the ratio) fails} -body {
    wakeup::problems 0 [wcase wakeup_noratio.log] $wwant $wexpect {fclk=1e6 ratio=1}
} -result {{ratio printed 0 times} {tone_cycles printed 0 times}}
test wakeup-run-6 {a run with no --at ratio to check the printed ratio against fails} -body {
    wakeup::problems 0 [wcase wakeup_r2.log] $wwant $wexpect {fclk=1e6}
} -result {{the run's --at options (fclk=1e6) hold none of ratio=0, ratio=1: its figures can't be checked}}
test wakeup-run-6b {a tone left at fclk/50 at ratio high fails} -body {
    wakeup::problems 0 [string map {"tone_cycles = 25" "tone_cycles = 50"} [wcase wakeup_r2.log]] $wwant $wexpect {fclk=1e6 ratio=1}
} -result {{tone_cycles = 50 printed, 25 expected at ratio=1}}
test wakeup-run-7 {a garbled ratio fails} -body {
    wakeup::problems 0 [string map {"ratio = 1" "ratio = high"} [wcase wakeup_r2.log]] $wwant $wexpect {fclk=1e6 ratio=1}
} -result {{ratio = high is not a number}}
test wakeup-run-8 {the record names each ratio; a run without one is an error} -body {
    list [wakeup::rationame {fclk=1e6 ratio=0}] [wakeup::rationame {fclk=50e3 ratio=1}] [catch {wakeup::rationame {fclk=1e6}}]
} -result {{low (--at ratio=0, f0 = fclk/50.27)} {high (--at ratio=1, f0 = fclk/25.13)} 1}
test wakeup-run-9 {the plan: 4 runs a corner (1 MHz and 50 kHz at each ratio), ratio low's first in the queue} -body {
    lassign [wakeup::plan wakeup {tt ss_cold ff_hot} build/wakeup] runs queue
    list [llength $runs] [lmap d [lrange $runs 0 3] { dict get $d at }] \
         [lmap i [lrange $queue 0 5] { dict get [lindex $runs $i] name }] \
         [lrange [dict get [lindex $runs 2] cmd] 3 end]
} -result {12 {{fclk=1e6 ratio=0} {fclk=50e3 ratio=0} {fclk=1e6 ratio=1} {fclk=50e3 ratio=1}} {{tt, fclk=1e6, ratio=0} {ss_cold, fclk=1e6, ratio=0} {ff_hot, fclk=1e6, ratio=0} {tt, fclk=50e3, ratio=0} {ss_cold, fclk=50e3, ratio=0} {ff_hot, fclk=50e3, ratio=0}} {wakeup --corner tt --samples 0 --at fclk=1e6 --at ratio=1 --out build/wakeup/runs/tt-fclk1e6-ratio1}}
test wakeup-run-10 {ratiochange's plan is unchanged: to ratio low and to ratio high at 1 MHz} -body {
    lassign [wakeup::plan ratiochange {tt} build/ratiochange] runs queue
    list [lmap d $runs { dict get $d dir }] $queue
} -result {{build/ratiochange/runs/tt-fclk1e6-ratio0 build/ratiochange/runs/tt-fclk1e6-ratio1} {0 1}}
cleanupTests

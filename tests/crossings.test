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
# ---- the second clock ratio: integ and ringing once a ratio ----
set rows_r2 {settling_r2 phase_margin_r2}
test crossings-11 {a ratio-high integ run (--at ratio=1) with its _r2 rows met passes} -body {
    crossings::problems 0 [case sim_r2_met.out] [case integ_r2.log] $want $rows_r2 1
} -result {}
test crossings-12 {the same run taken for ratio low fails on each verdict's ratio} -body {
    crossings::problems 0 [case sim_r2_met.out] [case integ_r2.log] $want {settling phase_margin} 0
} -result {{the verdict for row settling is not at ratio=0} {the verdict for row phase_margin is not at ratio=0}}
test crossings-13 {a ratio-high ringing run at 1 MHz with f0_r2 and ringing_fit_r2 met passes} -body {
    crossings::problems 0 [case sim_ringing_r2_met.out] [case ringing_r2.log] {f0_err_pct 1 fit_res_uv 1} {f0_r2 ringing_fit_r2} 1
} -result {}
test crossings-14 {a run without --at ratio (rows at no ratio and at ratio=1) taken for ratio low fails} -body {
    crossings::problems 0 [case sim_noratio.out] [case integ_full.log] $want {settling phase_margin} 0
} -result {{the verdict for row settling is not at ratio=0} {the verdict for row phase_margin is not at ratio=0}}
test crossings-15 {a missed _r2 row passes the check and is listed, the other ratio's row (judged at ratio 1) is not} -body {
    list [crossings::problems 1 [case sim_r2_missed.out] [case integ_r2.log] $want $rows_r2 1] \
         [crossings::missed [case sim_r2_missed.out] $rows_r2]
} -result {{} settling_r2}
test crossings-16 {the other ratio's row missed, the run's own met: signoff's exit 1 is accepted, nothing listed} -body {
    list [crossings::problems 1 [case sim_r2_othermissed.out] [case integ_r2.log] $want $rows_r2 1] \
         [crossings::missed [case sim_r2_othermissed.out] $rows_r2]
} -result {{} {}}
test crossings-17 {a garbled verdict line fails, and so does the exit code} -body {
    crossings::problems 1 [case sim_r2_garbled.out] [case integ_r2.log] $want $rows_r2 1
} -result {{no met or missed verdict for row settling_r2} {signoff sim exited 1}}
test crossings-18 {a ratio other than 0, 1 or - is refused} -body {
    crossings::problems 0 [case sim_r2_met.out] [case integ_r2.log] $want $rows_r2 2
} -returnCodes error -match glob -result {*ratio '2'*}
test crossings-19 {a bench without a ratio (-): the verdict's ratio is not checked} -body {
    crossings::problems 0 [case sim_met.out] [case integ_full.log] $want $rows -
} -result {}
test crossings-20 {folders and --at options of a run at each ratio} -body {
    list [crossings::runargs integ ff_hot_lv {} 0] [crossings::runargs integ ff_hot_lv {} 1] \
         [crossings::runargs ringing ff_hot_lv {fclk=1e6} 1] [crossings::runargs bias ff_hot_lv {} -]
} -result {{integ-ff_hot_lv {--at ratio=0}} {integ-ff_hot_lv-r2 {--at ratio=1}} {ringing-ff_hot_lv-r2 {--at fclk=1e6 --at ratio=1}} {bias-ff_hot_lv {}}}
test crossings-21 {the plan: 7 runs a crossing, integ and ringing at both ratios, the rest once} -body {
    set plan [crossings::plan [crossings::corners [file join [file dirname [info script]] .. crossings volbiq-crossings.toml]] build/crossings]
    set c1 [lmap d [lrange $plan 0 6] { list [dict get $d bench] [dict get $d ratio] [dict get $d rows] [lrange [dict get $d cmd] 10 end] }]
    list [llength $plan] $c1 [dict get [lindex $plan 6] dir]
} -result {28 {{integ 0 {settling phase_margin} {--out build/crossings/runs/integ-ss_cold_hv --at ratio=0}} {integ 1 {settling_r2 phase_margin_r2} {--out build/crossings/runs/integ-ss_cold_hv-r2 --at ratio=1}} {bias - startup {--out build/crossings/runs/bias-ss_cold_hv}} {mode - {mode_low mode_high} {--out build/crossings/runs/mode-ss_cold_hv}} {clkgen - {clock_nonoverlap clock_lead} {--out build/crossings/runs/clkgen-ss_cold_hv}} {ringing 0 {f0 ringing_fit} {--out build/crossings/runs/ringing-ss_cold_hv --at fclk=1e6 --at ratio=0}} {ringing 1 {f0_r2 ringing_fit_r2} {--out build/crossings/runs/ringing-ss_cold_hv-r2 --at fclk=1e6 --at ratio=1}}} build/crossings/runs/ringing-ss_cold_hv-r2}
test crossings-22 {one bench log in a run folder is found; two (a run without --at ratio) give none: the run fails} -setup {
    set d [makeDirectory twologs]
    file mkdir $d/spec/integ/c_ratio_1.0
    close [open $d/spec/integ/c_ratio_1.0/run.log w]
} -body {
    set one [file tail [file dirname [crossings::benchlog $d integ]]]
    file mkdir $d/spec/integ/c
    close [open $d/spec/integ/c/run.log w]
    list $one [crossings::benchlog $d integ]
} -cleanup { removeDirectory twologs } -result {c_ratio_1.0 {}}
cleanupTests

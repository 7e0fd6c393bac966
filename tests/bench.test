# Unit tests of scripts/bench.tcl: the array's capacitances simulated from a
# netlist in extracted form, the trim code's damping, and which ngspice log
# lines void a run.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set tmp [makeDirectory benchtest]

# bench::core_caps simulates the array: a small sccore in extracted form (l
# before w, a shorted dummy MIM, C lines) on stand-in models, with known answers
# from the stand-in MIM, 2 fF/um2 on (w + 0.15)(l + 0.15).
set cases [file normalize [file join [file dirname [info script]] cases]]
proc caps_env {netlist} {
    global cases
    set ::env(SIGNOFF_HEADER) [file join $cases standin_models.spice]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_VDD) 1.8
}
proc ff {x} { format %.3f [expr {$x * 1e15}] }
test caps-1 {branch and integrating capacitances of an extracted-form array} -body {
    caps_env [file join $cases sccore_extracted.spice]
    set c [bench::core_caps $tmp]
    lmap k {ci1 ci2 cin cl1 cl2 cx_lp_vg1 cx_bp_vg2} { ff [dict get $c $k] }
} -result {265.690 265.690 67.645 132.845 132.845 5.000 3.000}
test caps-2 {damping at codes 0, 5 (bits 0 and 2), 8 and 15} -body {
    caps_env [file join $cases sccore_extracted.spice]
    set c [bench::core_caps $tmp]
    lmap k {0 5 8 15} { ff [dict get $c cd_$k] }
} -result {9.245 21.135 27.090 43.925}
test caps-6 {ratio high: every branch with its added capacitor, CI unchanged} -body {
    caps_env [file join $cases sccore_extracted.spice]
    set c [bench::core_caps $tmp 1]
    lmap k {ci1 ci2 cin cl1 cl2 cd_0 cd_8 cd_15} { ff [dict get $c $k] }
} -result {265.690 265.690 135.290 265.690 265.690 18.490 54.180 87.850}
test caps-7 {the ratio from SIGNOFF_RATIO: 1.0 is high, a ratio of 2 fails} -body {
    caps_env [file join $cases sccore_extracted.spice]
    set ::env(SIGNOFF_RATIO) 1.0
    set c [bench::core_caps $tmp]
    set ::env(SIGNOFF_RATIO) 2
    set bad [catch {bench::core_caps $tmp} msg]
    unset ::env(SIGNOFF_RATIO)
    list [ff [dict get $c cl2]] $bad $msg
} -result {265.690 1 {bench: ratio 2 is not 0 (low) or 1 (high)}}
test caps-3 {a garbled line in the netlist fails} -body {
    set fh [open [file join $cases sccore_extracted.spice]]; set text [read $fh]; close $fh
    regsub {X3 vg2 lp sky130_fd_pr__cap_mim_m3_1 l=8 w=8} $text {X3 vg2 lp sky130_fd_pr__cap_mim_m3_1 l=8 w=} text
    caps_env [makeFile $text garbled.spice $tmp]
    bench::core_caps $tmp
} -returnCodes error -match glob -result {bench: *}
test caps-4 {a missing netlist variable fails} -body {
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    bench::core_caps $tmp
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST is not set*}
test caps-5 {a missing netlist file fails} -body {
    caps_env [file join $tmp none.spice]
    bench::core_caps $tmp
} -returnCodes error -match glob -result {bench: *}

test code-sum-1 {the loop's damping is the code's} -body {
    set c [dict create ci1 64.0 ci2 64.0 cin 2.0 cl1 8.0 cl2 8.0]
    foreach k {0 5 8 15} { dict set c cd_$k [expr {18.0 + $k}] }
    list [lmap code {0 8 15 5} { dict get [bench::loop_caps $c $code] cd }] [catch {bench::loop_caps $c 3}]
} -result {{18.0 26.0 33.0 23.0} 1}

test bad-1 {lines that void a run} -body {
    lmap l {
        {Error on line 12: unknown subckt}
        {could not find a valid modelname}
        {Note: Transient op started}
        {Warning: source stepping failed}
        {doAnalyses: TRAN:  Timestep too small; time = 1e-06}
        {meas tran iavg failed!}
    } { bench::bad_line $l }
} -result {1 1 1 1 1 1}
test bad-2 {lines that do not} -body {
    lmap l {
        {Warning: Dynamic gmin stepping failed}
        {Note: True gmin stepping completed}
        {No. of Data Rows : 9218}
        {gain_db = 1.81}
    } { bench::bad_line $l }
} -result {0 0 0 0}

test ic-1 {.ic lines put the state about agnd} -body {
    bench::ic 1.8 0.1 -0.2
} -result ".ic v(xdut.bp)=1.000000 v(xdut.lp)=0.700000 v(xdut.xbq.vg1)=0.900000 v(xdut.xbq.vg2)=0.900000\n"
test pins-1 {a mode that the pins do not know fails} -body { bench::pins 1.8 1e6 sleep 8 "vin in_s 0 0.9" } -returnCodes error -match glob -result {*not operate*}
test pins-2 {trim code 5 sets bits 0 and 2} -body {
    set s [bench::pins 1.8 1e6 operate 5 "vin in_s 0 0.9"]
    list [regexp {vt0 trim0 0 1.8} $s] [regexp {vt1 trim1 0 0\n} $s] [regexp {vt2 trim2 0 1.8} $s] [regexp {vt3 trim3 0 0\n} $s]
} -result {1 1 1 1}

test pins-3 {the ratio pin: low by default, vdd at ratio high, 2 fails} -body {
    list [regexp {vrt ratio 0 0\n} [bench::pins 1.8 1e6 operate 8 "vin in_s 0 0.9"]] \
        [regexp {vrt ratio 0 1.8\n} [bench::pins 1.8 1e6 operate 8 "vin in_s 0 0.9" 1]] \
        [catch {bench::pins 1.8 1e6 operate 8 "vin in_s 0 0.9" 2}]
} -result {1 1 1}
test f0div-1 {f0's divisor: 16 pi low, 8 pi high, other ratios fail} -body {
    list [bench::f0_div 0] [bench::f0_div 1] [catch {bench::f0_div 0.5}]
} -result {50.27 25.13 1}

test tran-1 {the transient's control block at 1 MHz: the 20 ns step ceiling, guard breakpoints 20 and 10 ns before each clock edge} -body {
    bench::tran_control /d r v(out) 1e-6 1.2e-4
} -result "vguard guard 0 pulse(0 1 4.8e-07 1e-08 1e-08 4.9e-07 1e-06)\n.control\nset num_threads=1\nsave v(out)\ntran 2e-08 0.00012 0 2e-08\nwrdata /d/r.txt v(out)\n.endc\n.end\n"
test tran-1b {at 50 kHz the ceiling is a fiftieth of a clock, the guard one and half a ceiling before each edge (0 and half a period), reltol back to 1e-3} -body {
    bench::tran_control /d r v(out) 2e-5 1e-3
} -result "vguard guard 0 pulse(0 1 9.6e-06 2e-07 2e-07 9.8e-06 2e-05)\n.option reltol=1e-3\n.control\nset num_threads=1\nsave v(out)\ntran 4e-07 0.001 0 4e-07\nwrdata /d/r.txt v(out)\n.endc\n.end\n"
test tran-1c {the tester's 10 ns ceiling at 1 MHz, the guard moved with it; at 50 kHz the cap does not apply} -body {
    list [bench::tran_control /d r v(out) 1e-6 1.2e-4 10e-9] [string match "*tran 4e-07 0.001 0 4e-07*" [bench::tran_control /d r v(out) 2e-5 1e-3 10e-9]]
} -result [list "vguard guard 0 pulse(0 1 4.9e-07 5e-09 5e-09 4.95e-07 1e-06)\n.control\nset num_threads=1\nsave v(out)\ntran 2e-08 0.00012 0 1e-08\nwrdata /d/r.txt v(out)\n.endc\n.end\n" 1]
test tran-2 {once-a-clock samples of the written node; a missing file fails} -body {
    makeFile "0 0\n1e-6 1\n2e-6 2\n3e-6 3\n" w.txt $tmp
    list [bench::clocked $tmp w 1e-6 0.5e-6 3] [catch {bench::clocked $tmp none 1e-6 0 2}]
} -result {{0.5 1.5 2.5} 1}

cleanupTests

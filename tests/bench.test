# Unit tests of scripts/bench.tcl: the corner's capacitors grouped from the
# netlist, the trim code's damping sum, and which ngspice log lines void a run.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set tmp [makeDirectory benchtest]
proc fake_netlist {text} {
    global tmp
    set f [makeFile $text net.spice $tmp]
    set ::env(SIGNOFF_NETLIST) $f
}

test caps-1 {capacitors of sccore grouped by the nets their plates join} -body {
    fake_netlist ".subckt opamp a b\nXC1 a b sky130_fd_pr__cap_mim_m3_1 w=55 l=55\n.ends\n.subckt sccore vdd vss\nXCI1_00 vg1 bp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1 m=1\nXCI1_01 vg1 bp sky130_fd_pr__cap_mim_m3_1\n+ w=8 l=8 mf=1 m=1\nXCD_00 cd_r cd_l sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89\n.ends\n"
    lsort [bench::netlist_caps]
} -result {{cd_r cd_l 1.89 1.89} {vg1 bp 8 8} {vg1 bp 8 8}}
test caps-2 {a netlist with no sccore capacitor fails} -body {
    fake_netlist ".subckt sccore a b\n.ends\n"
    bench::netlist_caps
} -returnCodes error -match glob -result {*no cap_mim_m3_1*}
test caps-3 {a missing netlist variable fails} -body {
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    bench::netlist_caps
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST is not set*}

test code-sum-1 {damping for codes 0, 8, 15 and 5 (bits 0 and 2)} -body {
    set c [dict create ci1 64.0 ci2 64.0 cin 2.0 cl1 8.0 cl2 8.0 cd0 18.0 ct0 1.0 ct1 2.0 ct2 4.0 ct3 8.0]
    lmap code {0 8 15 5} { dict get [bench::loop_caps $c $code] cd }
} -result {18.0 26.0 33.0 23.0}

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

test tran-1 {the transient's control block} -body {
    bench::tran_control /d r v(out) 1e-6 1.2e-4
} -result ".control\nset num_threads=1\nsave v(out)\ntran 2e-08 0.00012 0 5e-08\nwrdata /d/r.txt v(out)\n.endc\n.end\n"
test tran-2 {once-a-clock samples of the written node; a missing file fails} -body {
    makeFile "0 0\n1e-6 1\n2e-6 2\n3e-6 3\n" w.txt $tmp
    list [bench::clocked $tmp w 1e-6 0.5e-6 3] [catch {bench::clocked $tmp none 1e-6 0 2}]
} -result {{0.5 1.5 2.5} 1}

cleanupTests

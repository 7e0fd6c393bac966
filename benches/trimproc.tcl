# Bench trimproc (command): the datasheet's trim procedure on transistors
# (design review E3), at the corner signoff gives (the row holds it at tt:
# 1.8 V, 27 C), fclk 1 MHz, code 8 (the register's reset code), against the
# steady-state reading that the `trim` bench makes at the same code.
#
# 1. The state a long power-down leaves (as the `wakeup` bench): an operating
#    point of the whole filter with the mode pin low and in at agnd; bp, lp,
#    vg1 and vg2 are read from it (at tt about 0.43, 0.29, 0.90, 0.90 V).
# 2. The procedure, one transient from that state (.ic on those four nodes,
#    .nodeset on the bias): the mode pin low, raised to mid-supply at 1 us
#    (test mode: out carries lp), in at agnd through the wait of NWAIT = 600
#    cycles after the release (datasheet, trim procedure, step 2); then
#    reading A: in at agnd - 0.1 V plus the 0.2 V tone at fclk/50.27 for 80
#    cycles, the first 10 dropped, out sampled once a clock just before clk
#    falls (70 samples); then reading B: the same 80 cycles on agnd + 0.1 V,
#    the tone running on. The DC level is a PWL source in series with the
#    tone's sine (which starts at zero with reading A): the tester's drive.
#    Q = the tone's lp gain (the mean of A and B) over the DC gain between A
#    and B (measure::tester_q, the tone fitted beside a free pole pair).
# 3. The steady-state reading at code 8 (bench::tester_deck, as `trim`'s
#    first reading): two runs of 81 cycles from the z-domain steady state of
#    the corner's capacitors (simulated from sccore), one on each DC level.
# The three transients run one after another. Prints the power-down levels, q_proc,
# q_steady, q_err_pct = 100 |q_proc - q_steady| / q_steady, and the worst rms
# residual of the four tone fits (fit_res_uv).
# Length: 1 + 600 + 160 cycles of the procedure (about 360 CPU-s at 0.47
# CPU-s a cycle, 1 MHz), and 2 x 81 cycles of the steady-state reading.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir   [bench::env DIR]
set vdd   [bench::env VDD]
set temp  [bench::env TEMP]
set fclk  1e6
set per   [expr {1.0/$fclk}]
set code  8
set nwait 600                     ;# cycles after the release (datasheet, step 2)
set ncyc  80                      ;# a reading: 80 cycles, the first 10 dropped
set skip  10
set xamp  0.2
set dcs   {-0.1 0.1}
set pi    [expr {acos(-1.0)}]
set w     [expr {2.0*$pi/50.27}]
set ag    [expr {$vdd/2.0}]
set trel  1e-6
set corner [bench::core_caps $dir]

# 1. the power-down state (in at agnd)
set deck [bench::preamble "trimproc: operating point of the whole filter in power-down"]
append deck ".temp $temp\n"
append deck [bench::pins $vdd $fclk pd $code [format "vin in_s 0 %.6f" $ag]]
append deck ".control\nset num_threads=1\nop\n"
set nodes {bp xdut.bp lp xdut.lp vg1 xdut.xbq.vg1 vg2 xdut.xbq.vg2}
foreach {k node} $nodes { append deck "let pd_$k = v($node)\nprint pd_$k\n" }
append deck ".endc\n.end\n"
set log [bench::ngspice $dir trimproc_op $deck]
foreach {k node} $nodes {
    set lv($k) [bench::logval $log pd_$k]
    if {$lv($k) < -0.1 || $lv($k) > $vdd + 0.1} { error "trimproc: power-down level of $k, $lv($k) V, is off the supply range" }
    puts [format "pd_%s_v = %.4f" $k $lv($k)]
}

# 2. the procedure: release at trel, reading A from the first p1 that starts
# NWAIT cycles after it, reading B NCYC cycles later
set kA [expr {int(ceil($trel/$per)) + $nwait}]
set tA [expr {$kA*$per}]
set tB [expr {$tA + $ncyc*$per}]
set tstop [expr {$tB + ($ncyc + 1)*$per}]
set edge 10e-9
set pwl [format "0 %.6f %.9g %.6f %.9g %.6f %.9g %.6f %.9g %.6f" $ag \
    $tA $ag [expr {$tA + $edge}] [expr {$ag + [lindex $dcs 0]}] \
    $tB [expr {$ag + [lindex $dcs 0]}] [expr {$tB + $edge}] [expr {$ag + [lindex $dcs 1]}]]
set insrc "vdc in_m 0 pwl($pwl)\n"
append insrc [format "vin in_s in_m sin(0 %.6f %.6g %.9g 0 0)" $xamp [expr {$fclk/50.27}] $tA]
set deck [bench::preamble "trimproc: the trim procedure from power-down: release to test mode, $nwait cycles, readings A and B at code $code"]
append deck ".temp $temp\n"
set pins [bench::pins $vdd $fclk test $code $insrc]
# the mode pin: low (power-down) until trel, then mid-supply (test)
regsub -line {^vmode mode_s 0 .*$} $pins [format "vmode mode_s 0 pwl(0 0 %.9g 0 %.9g %.6f)" $trel [expr {$trel + 0.1e-6}] $ag] pins
if {![string match "*pwl(0 0 *" $pins]} { error "trimproc: the mode pin's source was not replaced" }
append deck $pins
append deck [format ".ic v(xdut.bp)=%.6f v(xdut.lp)=%.6f v(xdut.xbq.vg1)=%.6f v(xdut.xbq.vg2)=%.6f\n" $lv(bp) $lv(lp) $lv(vg1) $lv(vg2)]
append deck [bench::nodeset $vdd]
append deck [bench::tran_control $dir proc v(out) $per $tstop $bench::tester_ceiling]
set jobs [list [list proc $deck]]

# 3. the steady-state reading at the same code, as `trim` makes it
foreach dc $dcs k {a b} {
    lappend jobs [bench::tester_deck $dir $corner ss$k $vdd $temp $fclk $code $dc $xamp $w $ncyc]
}
bench::ngspice_runs $dir $jobs

# readings A and B of the procedure: out just before clk falls, from the
# (skip+1)th cycle of each reading, as bench::tester_samples takes them
set yA [bench::clocked $dir proc $per [expr {$tA + ($skip + 1)*$per + 0.45*$per}] [expr {$ncyc - $skip}]]
set yB [bench::clocked $dir proc $per [expr {$tB + ($skip + 1)*$per + 0.45*$per}] [expr {$ncyc - $skip}]]
set rp [measure::tester_q $yA $yB $w $xamp {*}$dcs]
set rs [measure::tester_q [bench::tester_samples $dir ssa $fclk $ncyc $skip] \
                          [bench::tester_samples $dir ssb $fclk $ncyc $skip] $w $xamp {*}$dcs]
set qp [dict get $rp q]
set qs [dict get $rs q]
puts [format "reading_proc: lp gain %.4f, dc gain %.4f, fit dropped %d" [dict get $rp gain] [dict get $rp dcgain] [dict get $rp dropped]]
puts [format "reading_steady: lp gain %.4f, dc gain %.4f, fit dropped %d" [dict get $rs gain] [dict get $rs dcgain] [dict get $rs dropped]]
puts [format "q_proc = %.5f" $qp]
puts [format "q_steady = %.5f" $qs]
puts [format "q_err_pct = %.4f" [expr {100.0*abs($qp - $qs)/$qs}]]
puts [format "fit_res_uv = %.4f" [expr {1e6*max([dict get $rp res_rms], [dict get $rs res_rms])}]]

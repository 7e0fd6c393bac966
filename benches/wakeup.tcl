# Bench wakeup (command), outside CI: the wake-up time after a long power-down
# (design review L5). Run by `make wakeup` (scripts/wakeup.tcl) through
# wakeup/volbiq-wakeup.toml, which includes signoff/volbiq.toml (the cells,
# every drawn leaf extracted, [spice]) and adds this bench; no row judges it.
#
# 1. The state a long power-down leaves: an operating point of the whole
#    filter with the mode pin low (every capacitor open); bp, lp, vg1, vg2
#    are read from it. ngspice's gmin (1e-12 S beside each junction) weighs
#    in it: at tt it outweighs the leakage (bp 1.23 V, 0.018 V with gmin
#    1e-16 S or less) and at ss_cold no gmin fixes a level, so it is the
#    simulator's state, not the leakage's (docs/failures.md, "The wake-up
#    bench's power-down state is set by gmin at tt").
# 2. The release: .ic on those four nodes at those levels (.nodeset on the
#    bias), the mode pin low and raised at 1 us (0.1 us ramp through 10 kOhm,
#    bench::pins release), a tone of 0.1 V at in from t = 0 at the ratio's
#    centre, code 8; NCYC clock cycles after the release.
# 3. bp held in p2, sampled once a clock at the end of p2 (as the `ringing`
#    bench), from the first clock cycle after the release; measure::wakeup:
#    the tone's amplitude over each period of the tone, the first sample from
#    which every later period's amplitude lies within 1 % of the last
#    period's, with HOLD samples after it. The wake-up time is that sample's
#    time less the release (1 us).
# The ratio (SIGNOFF_RATIO, bench::ratio; architecture section 10) sets the
# ratio pin, static through power-down and release, and the tone: at ratio
# low fclk/50 (50 samples a period, HOLD 100, NCYC 1000: the envelope's time
# constant is about 80 cycles), at ratio high fclk/25 as the thd bench's
# (25 samples, HOLD 50, NCYC 500: a time constant of 40 cycles, design
# review B4; the ringing and ratiochange benches halve their records the same
# way). SIGNOFF_NCYC sets the record's length in place of the default.
# Prints the ratio and the tone's period in clock cycles (scripts/wakeup.tcl
# checks them against the run's --at), the power-down levels, the wake-up time
# in us and in clock cycles, the final amplitude and the first period's.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir  [bench::env DIR]
set vdd  [bench::env VDD]
set fclk [bench::env FCLK]
set ratio [bench::ratio]
set nper [expr {$ratio ? 25 : 50}]       ;# clock cycles a tone period: fclk/50 low, fclk/25 high
set hold [expr {$ratio ? 50 : 100}]
set ncyc [bench::env NCYC [expr {$ratio ? 500 : 1000}]]
set per  [expr {1.0/$fclk}]
set trel 1e-6
set ag   [expr {$vdd/2.0}]
set tone [format "vin in_s 0 sin(%.6f 0.1 %.6g)" $ag [expr {$fclk/double($nper)}]]
puts "ratio = $ratio"
puts "tone_cycles = $nper"

# 1. the power-down state
set deck [bench::preamble "wakeup: operating point of the whole filter in power-down, ratio $ratio"]
append deck [bench::pins $vdd $fclk pd 8 $tone $ratio]
append deck ".control\nset num_threads=1\nop\n"
set nodes {bp xdut.bp lp xdut.lp vg1 xdut.xbq.vg1 vg2 xdut.xbq.vg2}
foreach {k node} $nodes { append deck "let pd_$k = v($node)\nprint pd_$k\n" }
append deck ".endc\n.end\n"
set log [bench::ngspice $dir wakeup_op $deck]
foreach {k node} $nodes {
    set lv($k) [bench::logval $log pd_$k]
    if {$lv($k) < -0.1 || $lv($k) > $vdd + 0.1} { error "wakeup: power-down level of $k, $lv($k) V, is off the supply range" }
    puts [format "pd_%s_v = %.4f" $k $lv($k)]
}

# 2. the release from that state
set k0 [expr {int(ceil(($trel - 0.95*$per)/$per))}]
if {$k0 < 0} { set k0 0 }
set t0 [expr {($k0 + 0.95)*$per}]
set tstop [expr {$t0 + $ncyc*$per}]
set deck [bench::preamble "wakeup: whole filter released from a long power-down, ratio $ratio, tone at fclk/$nper"]
append deck [bench::pins $vdd $fclk release 8 $tone $ratio]
append deck [format ".ic v(xdut.bp)=%.6f v(xdut.lp)=%.6f v(xdut.xbq.vg1)=%.6f v(xdut.xbq.vg2)=%.6f\n" $lv(bp) $lv(lp) $lv(vg1) $lv(vg2)]
append deck [bench::nodeset $vdd]
append deck [bench::tran_control $dir wakeup_bp v(xdut.bp) $per $tstop]
bench::ngspice $dir wakeup $deck

# 3. the measurement
set s [bench::clocked $dir wakeup_bp $per $t0 $ncyc]
set d [measure::wakeup $s $nper 0.01 $hold]
set tw [expr {$t0 + [dict get $d index]*$per - $trel}]
puts [format "wake_us = %.2f" [expr {$tw*1e6}]]
puts [format "wake_cycles = %.1f" [expr {$tw*$fclk}]]
puts [format "amp_final_mv = %.3f" [expr {[dict get $d final]*1e3}]]
puts [format "amp_first_mv = %.3f" [expr {[dict get $d first]*1e3}]]
puts [format "amp_end_dev_pct = %.4f" [expr {[dict get $d worst]*100}]]

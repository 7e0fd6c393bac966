# Bench ratiochange (command), outside CI: the ratio pin changed in operation
# (architecture section 10; issue 12). Run by `make ratiochange`
# (scripts/wakeup.tcl -b ratiochange) through wakeup/volbiq-wakeup.toml, which
# includes signoff/volbiq.toml (the cells, every leaf extracted, [spice]) and
# adds this bench; no row judges it.
#
# SIGNOFF_RATIO is the ratio after the change (1: low to high, 0: high to
# low). The filter runs in operate, code 8, with a tone of 0.1 V at in at the
# new ratio's centre, fclk/25 (to high) or fclk/50 (to low); it starts at the
# old ratio from the z-domain steady state of the old ratio's capacitances
# (bench::core_caps with the pin at the old level) for that tone, and the pin
# (CMOS, 2 ns edge) changes 10 cycles in, at the start of a p1. bp is sampled
# once a clock at the end of p2 (as the `ringing` bench) from the change on;
# measure::wakeup gives the first sample from which the tone's amplitude over
# each later period (25 or 50 samples) lies within 1 % of the last period's.
# The record is NCYC cycles after the change (SIGNOFF_NCYC; default 350 to
# ratio high, 650 to ratio low: the envelope's time constant is 40 and 80
# cycles, and the last 50 or 100 cycles must move by less than 0.25 %).
# Prints the time to 1 % in us and in clock cycles, the final amplitude, the
# first period's, and the settling check over the last cycles.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir   [bench::env DIR]
set vdd   [bench::env VDD]
set fclk  [bench::env FCLK]
set new   [bench::ratio]
set old   [expr {1 - $new}]
set ncyc  [bench::env NCYC [expr {$new ? 350 : 650}]]
set hold  [expr {$new ? 50 : 100}]
set nper  [expr {$new ? 25 : 50}]        ;# clock cycles a tone period at the new centre
set code  8
set per   [expr {1.0/$fclk}]
set ag    [expr {$vdd/2.0}]
set xamp  0.1
set w     [expr {2.0*acos(-1.0)/$nper}]
set ksw   10
set tsw   [expr {$ksw*$per}]

# the old ratio's steady state for the tone (in[n] taken half a period into
# cycle n, as the thd bench)
set caps [bench::loop_caps [bench::core_caps $dir $old] $code]
set st [measure::steady $caps 0.0 $xamp [expr {$w*0.5}] $w]
set tone [format "vin in_s 0 sin(%.6f %.6f %.6g 0 0 90)" $ag $xamp [expr {$fclk/double($nper)}]]
set pins [bench::pins $vdd $fclk operate $code $tone $old]
set lv0 [expr {$old ? $vdd : 0}]
set lv1 [expr {$new ? $vdd : 0}]
set n [regsub -line {^vrt ratio 0 .*$} $pins [format "vrt ratio 0 pwl(0 %g %.6g %g %.6g %g)" $lv0 $tsw $lv0 [expr {$tsw + 2e-9}] $lv1] pins]
if {$n != 1} { error "ratiochange: no ratio source in the pins" }
set t0 [expr {$tsw + 0.95*$per}]
set tstop [expr {$t0 + $ncyc*$per}]
set deck [bench::preamble "ratiochange: whole filter in operate, ratio $old to $new at cycle $ksw, tone at fclk/$nper"]
append deck $pins
append deck [bench::ic $vdd [dict get $st bp] [dict get $st lp]]
append deck [bench::nodeset $vdd]
append deck [bench::tran_control $dir ratiochange_bp v(xdut.bp) $per $tstop]
bench::ngspice $dir ratiochange $deck

set s [bench::clocked $dir ratiochange_bp $per $t0 $ncyc]
set d [measure::wakeup $s $nper 0.01 $hold]
set tc [expr {$t0 + [dict get $d index]*$per - $tsw}]
puts [format "change_us = %.2f" [expr {$tc*1e6}]]
puts [format "change_cycles = %.1f" [expr {$tc*$fclk}]]
puts [format "amp_final_mv = %.3f" [expr {[dict get $d final]*1e3}]]
puts [format "amp_first_mv = %.3f" [expr {[dict get $d first]*1e3}]]
puts [format "amp_end_dev_pct = %.4f" [expr {[dict get $d worst]*100}]]

# Bench ringing (command): f0 from the step response of the whole filter
# (design review R2). From power-down the mode pin rises at 1 us (start-up is in
# the run); a 0.2 V step at in 50 cycles later, on a cycle boundary; bp (held in
# p2) sampled once a clock at the end of p2 over 250 cycles from two cycles
# after the step; least squares y[n] = a1 y[n-1] + a2 y[n-2] + c; p = root of
# z^2 - a1 z - a2; f0 = fclk |ln p| / 2 pi. Prints f0_err_pct against
# fclk/50.27, and the pole's Q. The step comes 50 cycles after the release at
# every clock rate: power-down leaves the op-amp outputs at a rail, and the
# start-up ringing (envelope time constant about 80 cycles) must have left the
# rails before the fitted window opens (at 50 kHz a step 2 cycles after
# release put rail-clipped samples in the window: f0 read -1.79%).
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir  [bench::env DIR]
set vdd  [bench::env VDD]
set fclk [bench::env FCLK]
set per  [expr {1.0/$fclk}]
set nstep 50
set tstep [expr {$nstep*$per}]
set n 250
set t0 [expr {$tstep + 2*$per + 0.95*$per}]
set tstop [expr {$t0 + $n*$per}]

set insrc [format "vin in_s 0 pwl(0 %.6f %.6g %.6f %.6g %.6f)" [expr {$vdd/2 - 0.1}] $tstep [expr {$vdd/2 - 0.1}] [expr {$tstep + 2e-9}] [expr {$vdd/2 + 0.1}]]
set deck [bench::preamble "ringing: whole filter from power-down, step response"]
append deck [bench::pins $vdd $fclk release 8 $insrc]
append deck [bench::tran_control $dir ringing_bp v(xdut.bp) $per $tstop]
bench::ngspice $dir ringing $deck

set s [bench::clocked $dir ringing_bp $per $t0 $n]
set d [measure::polefit $s]
puts [format "pole_q = %.3f" [dict get $d q]]
puts [format "f0_err_pct = %.4f" [expr {([dict get $d f0_fs]*50.27 - 1.0)*100.0}]]

# Bench ringing (command): f0 from the step response of the whole filter
# (design review R2). The filter runs in operate from t = 0, started at the
# loop's DC steady state for in = agnd - 0.1 V (bp = agnd, lp = agnd + 0.025 V:
# lp = -Cin/Cl2 in, 2 units over 8; .ic on bp, lp, vg1, vg2; .nodeset on the
# bias). A 0.2 V step at in at the start of cycle 3 (cycle 20 at 1 MHz: below);
# bp (held in p2) sampled once
# a clock at the end of p2 over 250 cycles from two cycles after the step; least
# squares y[n] = a1 y[n-1] + a2 y[n-2] + c; p = root of z^2 - a1 z - a2;
# f0 = fclk |ln p| / 2 pi. Prints f0_err_pct against fclk/50.27, the pole's Q,
# and the rms of the fit's residuals (fit_res_uv).
# At ratio high (the row's `at` ratio = 1: bench::ratio) f0_err_pct is against
# fclk/25.13, the start is lp = -Cin/Cl2 in with Cin 4 units over Cl2 16.125,
# and the record is 128 cycles: the envelope's time constant 2Q/(w0 T) is 40
# cycles there, half of ratio low's 80, so 128 cycles hold as many time
# constants as 250 do at ratio low (design review B4).
# The start is calculated rather than waited for (review L1, P3: a wait of 50
# cycles after power-down release cost 50 of 303 cycles a run); any error in the
# calculated start is a homogeneous response of the same loop, which the fit
# takes as it takes the step. Start-up from power-down is shown by the `bias`,
# `supply` and `bandpass` benches.
# The step waits 20 us (3 cycles at 50 kHz, 20 at 1 MHz): the calculated start
# holds the virtual grounds at agnd, so an op-amp with an offset (a mismatch
# sample) starts with n1 off its steady level (tt, 1 MHz, ratio high, sample 4:
# by 0.14 V in A, 0.28 V in B), and Cb carries that into the class-AB sink's
# gate g7, which recovers through Rb with a time constant of about 2.1 us (g7
# 45 mV off at 0.5 us, 3.2 mV at 5.95 us). With the step at cycle 3 that
# recovery stood in the record as a third, real mode beside the ringing: the
# fit left 0.09-1.16 uV at 1 MHz in every mismatch sample (clean-clone CI run
# of 0ba9624), 0.037 uV with Cb shrunk to 2 fF by hand. 20 us is about ten of its
# time constants.
# Cycles a run: 256 at 50 kHz, 273 at 1 MHz (ratio high 134 and 151).
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

# `tclsh benches/ringing.tcl macro`: the drawn macro alone (signoff/volbiq_macro.toml)
bench::level $argv
set dir  [bench::env DIR]
set vdd  [bench::env VDD]
set fclk [bench::env FCLK]
set ratio [bench::ratio]
set per  [expr {1.0/$fclk}]
set nstep [expr {max(3, int(ceil(20e-6 * $fclk - 1e-9)))}]
set tstep [expr {$nstep*$per}]
set n [expr {$ratio ? 128 : 250}]
set klp [expr {$ratio ? 4.0/16.125 : 2.0/8.0}]   ;# Cin/Cl2, design values
set t0 [expr {$tstep + 2*$per + 0.95*$per}]
set tstop [expr {$t0 + $n*$per}]
set dc0 -0.1                     ;# in before the step, against agnd

set insrc [format "vin in_s 0 pwl(0 %.6f %.6g %.6f %.6g %.6f)" [expr {$vdd/2 + $dc0}] $tstep [expr {$vdd/2 + $dc0}] [expr {$tstep + 2e-9}] [expr {$vdd/2 - $dc0}]]
set deck [bench::preamble "ringing: whole filter in operate from the DC steady state, step response, ratio $ratio"]
append deck [bench::pins $vdd $fclk operate 8 $insrc $ratio]
append deck [bench::ic $vdd 0.0 [expr {-$klp * $dc0}]]
append deck [bench::nodeset $vdd]
append deck [bench::tran_control $dir ringing_bp v(xdut.bp) $per $tstop]
bench::ngspice $dir ringing $deck

set s [bench::clocked $dir ringing_bp $per $t0 $n]
set d [measure::polefit $s]
puts [format "pole_q = %.3f" [dict get $d q]]
# what the fit leaves: a record that the loop's equation holds leaves rounding
# (about 0.004 uV at tt); a simulator's charge glitch leaves tens of uV
puts [format "fit_res_uv = %.4f" [expr {[dict get $d res_rms]*1e6}]]
# rows set aside at a jump of the state (measure::recursion_fit), reported
puts "fit_dropped = [dict get $d dropped]"
puts [format "f0_err_pct = %.4f" [expr {([dict get $d f0_fs]*[bench::f0_div $ratio] - 1.0)*100.0}]]

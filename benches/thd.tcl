# Bench thd (command): band-pass THD at 1.62 V, fclk/50, in operate from t = 0
# (design review R3). The run starts from the z-domain steady state of the
# corner's capacitors (simulated from the netlist) and the code in use (8), with
# .ic on bp, lp, vg1, vg2; the drive is set from the same capacitors for
# 0.85 Vpp at bp. One settling period (50 cycles), then four periods (200
# cycles) of out, sampled once a clock at the end of p2 where bp is held;
# harmonics 2-9.
# The calculated start misses the real state (offsets, charge injection, the
# drawn array's strays: about 0.6 mV at tt), and the loop's envelope time
# constant is about 80 cycles, so half of that error still rings through the
# four periods; a plain transform reads that free response as harmonics
# (design review E1: -69.3 dB at tt, 1 MHz, against -98.7 dB after 550
# cycles). So the record is fitted with the tone, its harmonics 2-9, an offset
# and the loop's free pole pair (measure::harmonicfit, the pole searched from
# the corner's z-domain pole, measure::loop_pole), and THD is taken from the
# fitted harmonics. What the fit leaves (rest_db, against the fundamental's
# power) is held by the project row thd_rest at -90 dB, so that a THD above
# that is the harmonics' own.
# At ratio high (the row's `at` ratio = 1; architecture section 10) the tone
# is at fclk/25 and the record is its four periods, 100 cycles, after one
# settling period of 25 cycles: the envelope's time constant there is 40
# cycles, half of ratio low's (design review B4), and the fit takes the rest.
# Prints drive_vpk, thd_db, swing_vpp (twice the fitted fundamental), rest_db,
# free_db (the free response's first amplitude against the fundamental) and,
# for comparison, thd_dft_db (the plain transform of the same four periods).
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir   [bench::env DIR]
set vdd   [bench::env VDD]
set fclk  [bench::env FCLK]
set code  8
set ratio [bench::ratio]
set per   [expr {1.0/$fclk}]
set div   [expr {$ratio ? 25 : 50}]   ;# clock cycles a tone period: fclk/50 low, fclk/25 high
set w     [expr {2.0*acos(-1.0)/$div}]
set target 0.425            ;# 0.85 Vpp at bp

set caps [bench::loop_caps [bench::core_caps $dir $ratio] $code]
# in[n] is taken at the end of p1, about half a period after the cycle starts
set phi0 [expr {$w * 0.5}]
set unit [measure::steady $caps 0.0 1.0 $phi0 $w]
set x [expr {$target / [measure::cabs [dict get $unit B]]}]
set st [measure::steady $caps 0.0 $x $phi0 $w]
puts [format "drive_vpk = %.5f" $x]

set fin [expr {$fclk/double($div)}]
set insrc [format "vin in_s 0 dc %.6f sin(%.6f %.6f %.6g 0 0 90)" [expr {$vdd/2}] [expr {$vdd/2}] $x $fin]
set deck [bench::preamble "thd: whole filter, operate from the steady state, ratio $ratio"]
append deck [bench::pins $vdd $fclk operate $code $insrc $ratio]
append deck [bench::ic $vdd [dict get $st bp] [dict get $st lp]]
append deck [bench::nodeset $vdd]
# one settling period, then four periods
set tstop [expr {5*$div*$per}]
append deck [bench::tran_control $dir thd_out v(out) $per $tstop]
bench::ngspice $dir thd $deck

set s [bench::clocked $dir thd_out $per [expr {$div*$per + 0.95*$per}] [expr {4*$div}]]
lassign [measure::loop_pole $caps] r0 th0
set h [measure::harmonicfit $s $w 9 $r0 $th0]
puts [format "thd_db = %.2f" [dict get $h thd_db]]
puts [format "swing_vpp = %.4f" [expr {2.0*[dict get $h a1]}]]
puts [format "rest_db = %.2f" [dict get $h rest_db]]
puts [format "free_db = %.2f" [dict get $h free_db]]
puts [format "thd_dft_db = %.2f" [dict get [measure::harmonics $s 4 9] thd_db]]

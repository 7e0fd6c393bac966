# Bench ratios (command), on sccore alone (signoff/sccore.toml): the branch
# capacitances of the array as the loop sees them, on the netlist that signoff
# gives (the extracted array), read by bench::core_caps: one copy of sccore,
# clock inputs at static levels (p1 with p1e, then p1 with p2e), vg1 and vg2
# held at agnd by the bench's 0 V sources, in, bp or lp driven in AC, the
# ratio pin at the row's ratio (bench::ratio: SIGNOFF_RATIO, 0 when unset; at
# ratio high every branch reads with its added capacitor). Prints the worst
# error of the equal-unit ratios against their design values at that ratio
# (measure::ratio_errors: Cl1/CI2, Cl2/CI1 against 8/64 and Cin/CI1 against
# 2/64 at ratio low; against (16 + 2/16)/64 and 4/64 at ratio high),
# ratio_err_pct, held within 0.2 % by the project's rows `ratios` (ratio low)
# and `ratios_r2` (ratio high); each ratio's error; Cd at each trim code; and
# the cross couplings lp -> vg1 and bp -> vg2 (design review P5), which no
# row holds: the sixteenth unit's ratio to the unit moves with the cap
# corners and the plate contacts (review P1), which the trim absorbs and
# `q_trimmed` judges.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set ratio [bench::ratio]
set c [bench::core_caps [bench::env DIR] $ratio]
set e [measure::ratio_errors [bench::loop_caps $c 8] $ratio]
foreach key {ci1 ci2 cin cl1 cl2} { puts [format "%s_ff = %.3f" $key [expr {[dict get $c $key]*1e15}]] }
for {set code 0} {$code < 16} {incr code} { puts [format "cd_code%d_ff = %.3f" $code [expr {[dict get $c cd_$code]*1e15}]] }
puts [format "cx_lp_vg1_ff = %.4f" [expr {[dict get $c cx_lp_vg1]*1e15}]]
puts [format "cx_bp_vg2_ff = %.4f" [expr {[dict get $c cx_bp_vg2]*1e15}]]
foreach key {cl1 cl2 cin} { puts [format "err_%s_pct = %.4f" $key [dict get $e $key]] }
puts [format "ratio_err_pct = %.4f" [dict get $e worst_pct]]

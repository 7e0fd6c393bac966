# Bench model (command): the discrete-time model (model/volbiq.sv) with its
# parameters from block simulations at this corner, against the transistors
# at this corner (specification: the model's Q within 3 % of the transistors'
# Q at each corner; architecture section 5).
# Block simulations, on the netlist that signoff gives (sccore extracted):
#   - the branch capacitances and the cross couplings lp -> vg1, bp -> vg2 of
#     sccore (bench::core_caps, the `ratios` bench's way);
#   - each op-amp's DC transfer, with the bias block as in the filter: an
#     inverting stage of gain 100 (100 kOhm, 10 MOhm: the bench's own ideal
#     resistors) swept over the output range; the summing node against the
#     output, its offset taken out, is the model's table e(v), and its slope at
#     agnd gives A0;
#   - each integrator's settling, from the `integ` deck (benches/integ.sp, run
#     here as it is): the time to 0.1 % of a 0.5 V step, taken as 6.9 time
#     constants (the slew part counted as exponential: the model settles no
#     faster than the op-amp).
# The transistors: the tester's reading of the trim bench at code 8, at this
# corner's supply and temperature, fclk 1 MHz (two runs of 80 cycles on two DC
# levels, from the z-domain steady state; bench::tester_deck). The model: the
# same reading, each run 1,500 cycles to settle and then the same 70 samples,
# through the same measurement (measure::tester_q).
# Prints q_transistors, q_model, q_err_pct = |q_model / q_transistors - 1| in %
# (row model_q); thd_db at full swing on the model (stretch row model_thd):
# operate, bp swinging 0.3 V to vdd - 0.3 V (the op-amp's output range,
# architecture section 4) at fclk/50, 20 periods after 2,000 cycles, harmonics
# 2-9, at 50 kHz and 1 MHz; the model's parameters (a0_a_db, a0_b_db,
# tau_a_ns, tau_b_ns) and its swing_vpp.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set t0     [clock milliseconds]
set dir    [bench::env DIR]
set vdd    [bench::env VDD]
set temp   [bench::env TEMP]
set root   $bench::root
set pi     [expr {acos(-1.0)}]
set w      [expr {2.0*$pi/50.27}]
set xamp   0.2
set dcs    {-0.1 0.1}
set ncyc   80
set skip   10
set code   8

# ---- block simulations and the transistors' reading, all at once ------------
set corner [bench::core_caps $dir]

set opdc "op-amp DC transfer, both op-amps with the filter's bias block\n"
append opdc ".include [bench::env HEADER]\n.include [bench::env NETLIST]\n"
append opdc "vdd vdd 0 $vdd\nvss vss 0 0\nvag agnd 0 [expr {$vdd/2.0}]\nvpd pd 0 0\n"
append opdc "xbias vdd vss pd iba ibb bias\n[bench::nodeset $vdd xbias]"
append opdc "vrt rt 0 [expr {[bench::ratio] ? $vdd : 0}]\nxa vdd vss agnd ga oa iba pd rt opamp\nxb vdd vss agnd gb ob ibb pd rt opamp\n"
append opdc "vs s agnd 0\nria s ga 100k\nrfa oa ga 10Meg\nrib s gb 100k\nrfb ob gb 10Meg\n"
append opdc ".control\nset num_threads=1\ndc vs -20m 20m 0.05m\n"
append opdc "wrdata [file join $dir opdc.txt] v(oa) v(ga) v(ob) v(gb)\n.endc\n.end\n"

set fh [open [file join $root benches integ.sp]]; set integ [read $fh]; close $fh
# the deck's $ROOT (signoff's name for the project's root) for this run
set integ [string map [list {$ROOT} $root] $integ]
set integ "integ deck, run for the model's settling\n.include [bench::env HEADER]\n.include [bench::env NETLIST]\n$integ"

set jobs [list [list opdc $opdc] [list integ $integ]]
foreach dc $dcs k {a b} {
    lappend jobs [bench::tester_deck $dir $corner tq$k $vdd $temp 1e6 $code $dc $xamp $w $ncyc]
}
set logs [bench::ngspice_parallel $dir $jobs]

# ---- the model's parameters ---------------------------------------------------
# e(v) tables from the DC sweep (measure::opamp_table), A0 = -1 / slope at agnd
lassign [measure::read_columns [file join $dir opdc.txt] 5] vs oa ga ob gb
set ta [measure::opamp_table $oa $ga $vdd]
set tb [measure::opamp_table $ob $gb $vdd]
set settle {}
foreach line [split [lindex $logs 1] \n] {
    if {[regexp {^\s*settle_ns\s*=\s*(\S+)} $line - v]} { lappend settle $v }
}
if {[llength $settle] != 2 || ![string is double -strict [lindex $settle 0]] || ![string is double -strict [lindex $settle 1]]} {
    error "model: the integ deck printed settle_ns [llength $settle] times ($settle), not once for each integrator"
}
set tau_a [expr {[lindex $settle 0] * 1e-9 / log(1000.0)}]
set tau_b [expr {[lindex $settle 1] * 1e-9 / log(1000.0)}]

set params [file join $dir model.params]
set fh [open $params w]
puts $fh "# Parameters of the discrete-time model, written by benches/model.tcl at corner [bench::env CORNER] from its block simulations"
puts $fh "vdd $vdd"
foreach key {ci1 ci2 cin cl1 cl2 cx_lp_vg1 cx_bp_vg2} { puts $fh "$key [dict get $corner $key]" }
for {set c 0} {$c < 16} {incr c} { puts $fh "cd_$c [dict get $corner cd_$c]" }
puts $fh "a0_a [dict get $ta a0]\na0_b [dict get $tb a0]\ntau_a $tau_a\ntau_b $tau_b"
foreach {v e} [dict get $ta table] { puts $fh "ea $v $e" }
foreach {v e} [dict get $tb table] { puts $fh "eb $v $e" }
close $fh

# ---- the model in Icarus ---------------------------------------------------------
set sim [file join $dir volbiq_model.vvp]
if {[catch {exec iverilog -g2012 -o $sim [file join $root model volbiq.sv] [file join $root model volbiq_tb.sv] 2>@1} msg]} {
    error "model: iverilog failed: $msg"
}
# One model run; returns the record's column COL (1 bp, 2 lp, 3 out) as a list.
proc model_run {name col args} {
    global dir sim params vdd
    set rec [file join $dir $name.txt]
    file delete $rec
    if {[catch {exec vvp -n $sim +volbiq_params=$params +vdd=$vdd +record=$rec {*}$args 2>@1} msg] || [regexp -line {^(FATAL|ERROR|VVP ERROR)} $msg]} {
        error "model: the model's run $name failed: $msg"
    }
    if {![file exists $rec]} { error "model: the model's run $name wrote no record" }
    set y {}
    set fh [open $rec]
    foreach line [split [string trim [read $fh]] \n] {
        set v [lindex $line $col]
        if {[llength $line] != 4 || ![string is double -strict $v]} { error "model: bad record line in $name: $line" }
        lappend y $v
    }
    close $fh
    return $y
}

# the tester's reading on the model: 1,500 cycles, then the transistor run's 70 samples
set settle_cyc 1500
set ym {}
foreach dc $dcs k {a b} {
    lappend ym [model_run mq$k 3 +fclk=1e6 +mode=test +code=$code +dc=$dc +amp=$xamp \
        +ftone=[expr {1e6/50.27}] +ncyc=[expr {$settle_cyc + $ncyc - $skip}] +skip=$settle_cyc]
}
set qm [measure::tester_q {*}$ym $w $xamp {*}$dcs]
set qt [measure::tester_q [bench::tester_samples $dir tqa 1e6 $ncyc $skip] \
                          [bench::tester_samples $dir tqb 1e6 $ncyc $skip] $w $xamp {*}$dcs]

# full-swing THD on the model: bp from 0.3 V to vdd - 0.3 V at fclk/50
set abp [expr {$vdd/2.0 - 0.3}]
set st [measure::steady [bench::loop_caps $corner $code] 0.0 1.0 0.0 [expr {2.0*$pi/50.0}]]
set xthd [expr {$abp / [measure::cabs [dict get $st B]]}]
set thd {}
foreach fclk {50e3 1e6} {
    set y [model_run thd[expr {int($fclk)}] 1 +fclk=$fclk +mode=operate +code=$code +amp=$xthd \
        +ftone=[expr {$fclk/50.0}] +ncyc=3000 +skip=2000]
    set h [measure::harmonics $y 20 9]
    lappend thd [dict get $h thd_db]
    set swing [expr {[tcl::mathfunc::max {*}$y] - [tcl::mathfunc::min {*}$y]}]
}

puts [format "a0_a_db = %.2f" [expr {20.0*log10([dict get $ta a0])}]]
puts [format "a0_b_db = %.2f" [expr {20.0*log10([dict get $tb a0])}]]
puts [format "tau_a_ns = %.2f" [expr {$tau_a*1e9}]]
puts [format "tau_b_ns = %.2f" [expr {$tau_b*1e9}]]
puts [format "q_transistors = %.4f" [dict get $qt q]]
puts [format "q_model = %.4f" [dict get $qm q]]
puts [format "q_err_signed_pct = %.3f" [expr {([dict get $qm q]/[dict get $qt q] - 1.0)*100.0}]]
puts [format "q_err_pct = %.3f" [expr {abs([dict get $qm q]/[dict get $qt q] - 1.0)*100.0}]]
puts [format "fit_res_uv = %.4f" [expr {[dict get $qt res_rms]*1e6}]]
puts "fit_dropped = [dict get $qt dropped]"
foreach v $thd { puts [format "thd_db = %.2f" $v] }
puts [format "swing_vpp = %.4f" $swing]
puts [format "bench_wall_s = %.1f" [expr {([clock milliseconds] - $t0)/1000.0}]]

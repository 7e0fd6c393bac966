# Bench model (command): the discrete-time model (model/volbiq.sv) with its
# parameters from block simulations at this corner, against the transistors
# at this corner and the run's clock ratio (specification: the model's Q
# within 3 % of the transistors' Q at each corner; architecture sections 5
# and 10; rows model_q at ratio low, model_q_r2 at ratio high).
# Block simulations, on the netlist that signoff gives (sccore extracted):
#   - the branch capacitances and the cross couplings lp -> vg1, bp -> vg2 of
#     sccore (bench::core_caps, the `ratios` bench's way), at both ratios
#     whatever the run's: the parameter file holds both sets, as the chip
#     does, so that one file per corner drives the model at either ratio (and
#     through a change of the pin); it costs a second core_caps run of about
#     a second;
#   - each op-amp's DC transfer, with the bias block as in the filter: an
#     inverting stage of gain 100 (100 kOhm, 10 MOhm: the bench's own ideal
#     resistors) swept over the output range; the summing node against the
#     output, its offset taken out, is the model's table e(v), and its slope at
#     agnd gives A0 (one table for both ratios);
#   - each integrator's settling, from the `integ` deck (benches/integ.sp, run
#     here as it is, with its parameter ratio set to 0 and to 1): the time to
#     0.1 % of a 0.5 V step, the slower of its falling and rising steps,
#     taken as 6.9 time constants (the slew part counted as exponential: the
#     model settles no faster than the op-amp).
# The transistors: the tester's reading of the trim bench at code 8, at this
# corner's supply and temperature and the run's ratio (bench::ratio), fclk
# 1 MHz, the tone at f0 (fclk/50.27 low, fclk/25.13 high): two runs on two DC
# levels, from the z-domain steady state of that ratio's capacitances
# (bench::tester_deck). Each run is sized by the loop's envelope time
# constant, 2Q/(w0 T): 80 cycles at ratio low, the first 10 dropped (as the
# trim bench); 40 cycles at ratio high (design review B4), so 41 cycles, the
# first 5 dropped: at tt (schematic leaves, commit 3a198ed) the bench's two
# runs read Q 4.93785, and copies of its decks run for 121 cycles by hand
# read 4.93799 from their last 106 samples (-0.003 %; 4.93804 from the last
# 116), against 0.05 % asked.
# The model: the same reading, each run 1,500 cycles (ratio high 750: as many
# envelope time constants) to settle and then the same samples, through the
# same measurement (measure::tester_q).
# Prints ratio, q_transistors, q_model, q_err_pct = |q_model / q_transistors
# - 1| in % (rows model_q, model_q_r2); thd_db at full swing on the model
# (stretch row model_thd): operate, bp swinging 0.3 V to vdd - 0.3 V (the
# op-amp's output range, architecture section 4) with the tone near f0, at
# fclk/50 (ratio low) or fclk/25 (ratio high), 20 periods after 2,000 cycles
# (1,000 at ratio high), harmonics 2-9, at 50 kHz and 1 MHz; the model's
# parameters at the run's ratio (a0_a_db, a0_b_db, tau_a_ns, tau_b_ns) and
# its swing_vpp.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set t0     [clock milliseconds]
set dir    [bench::env DIR]
set vdd    [bench::env VDD]
set temp   [bench::env TEMP]
set root   $bench::root
set pi     [expr {acos(-1.0)}]
set ratio  [bench::ratio]
set w      [expr {2.0*$pi/[bench::f0_div $ratio]}]
set xamp   0.2
set dcs    {-0.1 0.1}
# the transistors' runs and the model's settling, by the envelope (see above)
set ncyc   [expr {$ratio ? 41 : 80}]
set skip   [expr {$ratio ? 5 : 10}]
set settle_cyc [expr {$ratio ? 750 : 1500}]
set code   8

# ---- block simulations and the transistors' reading, one after another ------
# sccore's capacitances at each ratio, each in its own folder
foreach r {0 1} {
    file mkdir [file join $dir caps_r$r]
    set caps($r) [bench::core_caps [file join $dir caps_r$r] $r]
}
set corner $caps($ratio)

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
# The deck at each ratio: its own `.param ratio=` line set to R, and the same
# line after the header (whose `.param ratio` is the run's: ngspice keeps the
# last definition). A deck without exactly one such line fails the run.
set nratio [regexp -all -line {^\.param\s+ratio\s*=\s*\S+} $integ]
if {$nratio != 1} { error "model: benches/integ.sp sets .param ratio $nratio times, not once" }
foreach r {0 1} {
    set deck [regsub -all -line {^\.param\s+ratio\s*=\s*\S+} $integ ".param ratio=$r"]
    set integ_r($r) "integ deck at ratio $r, run for the model's settling\n.include [bench::env HEADER]\n.include [bench::env NETLIST]\n.param ratio=$r\n$deck"
}

set jobs [list [list opdc $opdc] [list integ_r0 $integ_r(0)] [list integ_r1 $integ_r(1)]]
foreach dc $dcs k {a b} {
    lappend jobs [bench::tester_deck $dir $corner tq$k $vdd $temp 1e6 $code $dc $xamp $w $ncyc $ratio]
}
set logs [bench::ngspice_runs $dir $jobs]

# ---- the model's parameters ---------------------------------------------------
# e(v) tables from the DC sweep (measure::opamp_table), A0 = -1 / slope at agnd
lassign [measure::read_columns [file join $dir opdc.txt] 5] vs oa ga ob gb
set ta [measure::opamp_table $oa $ga $vdd]
set tb [measure::opamp_table $ob $gb $vdd]
foreach r {0 1} {
    set settle {}
    foreach line [split [lindex $logs [expr {1 + $r}]] \n] {
        if {[regexp {^\s*settle_ns\s*=\s*(\S+)} $line - v]} { lappend settle $v }
    }
    # A falling, B falling, A rising, B rising (benches/integ.sp): each
    # integrator's slower step
    if {[llength $settle] != 4} {
        error "model: the integ deck at ratio $r printed settle_ns [llength $settle] times ($settle), not twice for each integrator"
    }
    foreach v $settle {
        if {![string is double -strict $v]} { error "model: the integ deck at ratio $r printed settle_ns = $v, not a number" }
    }
    lassign $settle afall bfall arise brise
    set tau_a($r) [expr {max($afall, $arise) * 1e-9 / log(1000.0)}]
    set tau_b($r) [expr {max($bfall, $brise) * 1e-9 / log(1000.0)}]
}

set params [file join $dir model.params]
set fh [open $params w]
puts $fh "# Parameters of the discrete-time model, written by benches/model.tcl at corner [bench::env CORNER] from its block simulations"
puts $fh "# (run at ratio $ratio; both ratios' sets: ratio high's keys end in _r1)"
puts $fh "vdd $vdd\na0_a [dict get $ta a0]\na0_b [dict get $tb a0]"
foreach r {0 1} {
    set sfx [expr {$r ? "_r1" : ""}]
    foreach key {ci1 ci2 cin cl1 cl2 cx_lp_vg1 cx_bp_vg2} { puts $fh "$key$sfx [dict get $caps($r) $key]" }
    for {set c 0} {$c < 16} {incr c} { puts $fh "cd_$c$sfx [dict get $caps($r) cd_$c]" }
    puts $fh "tau_a$sfx $tau_a($r)\ntau_b$sfx $tau_b($r)"
}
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

# the tester's reading on the model: settle_cyc cycles, then the transistor run's samples
set ym {}
foreach dc $dcs k {a b} {
    lappend ym [model_run mq$k 3 +fclk=1e6 +mode=test +code=$code +ratio=$ratio +dc=$dc +amp=$xamp \
        +ftone=[expr {1e6/[bench::f0_div $ratio]}] +ncyc=[expr {$settle_cyc + $ncyc - $skip}] +skip=$settle_cyc]
}
set qm [measure::tester_q {*}$ym $w $xamp {*}$dcs]
set qt [measure::tester_q [bench::tester_samples $dir tqa 1e6 $ncyc $skip] \
                          [bench::tester_samples $dir tqb 1e6 $ncyc $skip] $w $xamp {*}$dcs]

# full-swing THD on the model: bp from 0.3 V to vdd - 0.3 V at fclk/50
# (ratio high fclk/25: 0.5 % off f0 as fclk/50 is at ratio low), 20 periods
# after 2,000 cycles (1,000 at ratio high: the same envelope time constants)
set thdiv [expr {$ratio ? 25 : 50}]
set thdwait [expr {$ratio ? 1000 : 2000}]
set abp [expr {$vdd/2.0 - 0.3}]
set st [measure::steady [bench::loop_caps $corner $code] 0.0 1.0 0.0 [expr {2.0*$pi/$thdiv}]]
set xthd [expr {$abp / [measure::cabs [dict get $st B]]}]
set thd {}
foreach fclk {50e3 1e6} {
    set y [model_run thd[expr {int($fclk)}] 1 +fclk=$fclk +mode=operate +code=$code +ratio=$ratio +amp=$xthd \
        +ftone=[expr {$fclk/$thdiv}] +ncyc=[expr {$thdwait + 20*$thdiv}] +skip=$thdwait]
    set h [measure::harmonics $y 20 9]
    lappend thd [dict get $h thd_db]
    set swing [expr {[tcl::mathfunc::max {*}$y] - [tcl::mathfunc::min {*}$y]}]
}

puts "ratio = $ratio"
puts [format "a0_a_db = %.2f" [expr {20.0*log10([dict get $ta a0])}]]
puts [format "a0_b_db = %.2f" [expr {20.0*log10([dict get $tb a0])}]]
puts [format "tau_a_ns = %.2f" [expr {$tau_a($ratio)*1e9}]]
puts [format "tau_b_ns = %.2f" [expr {$tau_b($ratio)*1e9}]]
# the loop's k = Cl2/CI1 at the run's ratio against ratio low's (design: 2.016 at ratio high)
puts [format "k_over_k_low = %.4f" [expr {[dict get $corner cl2]/[dict get $corner ci1] / ([dict get $caps(0) cl2]/[dict get $caps(0) ci1])}]]
puts [format "q_transistors = %.4f" [dict get $qt q]]
puts [format "q_model = %.4f" [dict get $qm q]]
puts [format "q_err_signed_pct = %.3f" [expr {([dict get $qm q]/[dict get $qt q] - 1.0)*100.0}]]
puts [format "q_err_pct = %.3f" [expr {abs([dict get $qm q]/[dict get $qt q] - 1.0)*100.0}]]
puts [format "fit_res_uv = %.4f" [expr {[dict get $qt res_rms]*1e6}]]
puts "fit_dropped = [dict get $qt dropped]"
foreach v $thd { puts [format "thd_db = %.2f" $v] }
puts [format "swing_vpp = %.4f" $swing]
puts [format "bench_wall_s = %.1f" [expr {([clock milliseconds] - $t0)/1000.0}]]

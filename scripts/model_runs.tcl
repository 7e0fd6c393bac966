# The runs that are too long for transistors, on the discrete-time model
# (model/volbiq.sv), with its parameters from the `model` bench's block
# simulations at each corner (architecture section 5; outside CI, results
# recorded in docs/model.md, failures too), at both clock ratios (section 10:
# ratio low, f0 = fclk/50.27; ratio high, f0 = fclk/25.13).
#   tclsh scripts/model_runs.tcl params     the `model` bench at tt, ss_cold, ff_hot through
#                                           signoff sim, at ratio 0 and at ratio 1 ->
#                                           build/model/CORNER.params (both ratios' sets),
#                                           bench_CORNER.log, bench_CORNER_r1.log
#   tclsh scripts/model_runs.tcl sweep      bp and lp against frequency, 50 kHz and 1 MHz, each corner
#   tclsh scripts/model_runs.tcl thd        THD of bp near f0 against amplitude, up to the rails, each corner
#   tclsh scripts/model_runs.tcl trim       the tester's trim search over every code, each corner
#   tclsh scripts/model_runs.tcl thdrow     THD of bp as the `thd` row reads the transistors: the
#                                           `model` bench at 1.62 V at each corner (signoff sim --at
#                                           vdd=1.62) -> build/model/CORNER_1v62.params, then 0.85 Vpp
#                                           near f0, 50 kHz and 1 MHz -> build/model/thdrow.dat (ratio
#                                           low), thdrow_r1.dat (ratio high)
#   tclsh scripts/model_runs.tcl report     docs/model.md from the records in build/model
# After params, sweep, thd, trim or thdrow: corners (tt ss_cold ff_hot) run
# those alone, and ratio=0 or ratio=1 one ratio alone (default both);
# --schematic has the benches (params, thdrow) take every leaf from its
# schematic (signoff sim --schematic), written in build/model/netlist_WHAT.txt
# for the report.
# Ratio high's records are named as ratio low's with _r1 before the extension
# (sweep_tt_50000_r1.dat, thd_tt_r1.dat, trim_tt_r1.dat), with the same
# columns; its runs are sized by its envelope time constant, 40 cycles
# against ratio low's 80 (design review B4), so each is half as long.
# Each run's record and the tables go to build/model; model runs go 2 at a
# time, and so do the benches (one ngspice thread each, each bench running
# its decks one after another: bench::ngspice_runs).
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] jobs.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build model]
set corners {tt ss_cold ff_hot}
set ratios {0 1}
set pi   [expr {acos(-1.0)}]
set jobs 2
set sigopts {}
file mkdir $out

# f0's divisor of the clock at a ratio (scripts/bench.tcl's bench::f0_div:
# 16 pi, 8 pi), the THD tone's divisor near it (fclk/50, fclk/25: 0.5 % off
# f0), the scale of a record's length (1 low, 1/2 high: the envelope time
# constant) and the suffix of a ratio's records.
proc f0_div {r} { expr {$r ? 25.13 : 50.27} }
proc thd_div {r} { expr {$r ? 25 : 50} }
proc cyc {r n} { expr {$r ? $n / 2 : $n} }
proc sfx {r} { expr {$r ? "_r1" : ""} }

# A parameter set is named by its file in build/model: CORNER (CORNER.params,
# the model bench at the corner's own supply: params, read by sweep, thd, trim)
# or CORNER_1v62 (at 1.62 V, the thd row's supply: thdrow). `param`, `caps`
# and run_all's jobs take that name where they say corner.
proc params_file {corner} {
    global out
    set f [file join $out $corner.params]
    if {![file exists $f]} {
        if {[string match *_1v62 $corner]} { error "model_runs: no $f: run `make model-thdrow` first" }
        error "model_runs: no $f: run `make model-params` first"
    }
    return $f
}
proc param {corner key} {
    set fh [open [params_file $corner]]; set text [read $fh]; close $fh
    if {![regexp -line "^$key\\s+(\\S+)" $text - v]} { error "model_runs: $key missing in [params_file $corner]" }
    return $v
}
# the corner's loop capacitors for a code at a ratio (measure::ratios form)
proc caps {corner code {r 0}} {
    set x [sfx $r]
    dict create ci1 [param $corner ci1$x] ci2 [param $corner ci2$x] cin [param $corner cin$x] \
        cl1 [param $corner cl1$x] cl2 [param $corner cl2$x] cd [param $corner cd_$code$x]
}

proc compile {} {
    global root out
    set vvp [file join $out volbiq_model.vvp]
    exec iverilog -g2012 -o $vvp [file join $root model volbiq.sv] [file join $root model volbiq_tb.sv] 2>@1
    return $vvp
}

# Runs model jobs, each {name corner plusargs}, JOBS at a time (scripts/jobs.tcl);
# returns a dict name -> {bp lp out} lists. A run that fails or writes no
# record is an error.
proc run_all {list} {
    global out jobs
    set vvp [compile]
    set res [dict create]
    set cmds {}
    foreach j $list {
        lassign $j name corner args
        set rec [file join $out rec_$name.txt]
        file delete $rec
        lappend cmds [concat [list vvp -n $vvp +volbiq_params=[params_file $corner] +vdd=[param $corner vdd] +record=$rec] $args]
    }
    foreach j $list r [jobs::run $cmds $jobs {apply {{what i {r {}}} {}}}] {
        set name [lindex $j 0]
        set rec [file join $out rec_$name.txt]
        set text [dict get $r out]
        if {[dict get $r rc] != 0 || [regexp -line {^(FATAL|ERROR|VVP ERROR)} $text]} { error "model_runs: run $name failed (exit [dict get $r rc]): $text" }
        if {![file exists $rec]} { error "model_runs: run $name wrote no record" }
        set bp {}; set lp {}; set o {}
        set fh [open $rec]
        foreach line [split [string trim [read $fh]] \n] {
            if {[llength $line] != 4} { error "model_runs: bad record line in $name: $line" }
            lassign $line n b l v
            lappend bp $b; lappend lp $l; lappend o $v
        }
        close $fh
        dict set res $name [list $bp $lp $o]
    }
    return $res
}

proc write_table {file header rows} {
    set fh [open $file w]
    puts $fh "# $header"
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
}

# ---- frequency sweep: bp and lp from in, operate, code 8 --------------------------
# 41 tones from f0/5 to 5 f0 (f0 = fclk/50.27 low, fclk/25.13 high), 20 mV at
# in; 1,500 cycles to settle, then 600 cycles read by a tone fit with a free
# pole pair beside it (ratio high: 750 and 300, the same envelope time
# constants and periods of each tone); the gains only (the fit's phase is not
# referred to the input's).
proc sweep {} {
    global corners ratios out pi
    set list {}
    foreach r $ratios {
        set n0 [cyc $r 1500]; set n1 [cyc $r 600]
        foreach c $corners {
            foreach fclk {50e3 1e6} {
                for {set i 0} {$i <= 40} {incr i} {
                    set x [expr {pow(5.0, ($i - 20) / 20.0)}]
                    set ft [expr {$fclk / [f0_div $r] * $x}]
                    lappend list [list sw_${c}_[expr {int($fclk)}]_$i[sfx $r] $c "+fclk=$fclk +mode=operate +code=8 +ratio=$r +amp=0.02 +ftone=$ft +ncyc=[expr {$n0 + $n1}] +skip=$n0"]
                }
            }
        }
    }
    set res [run_all $list]
    foreach r $ratios {
        foreach c $corners {
            foreach fclk {50e3 1e6} {
                set rows {}
                for {set i 0} {$i <= 40} {incr i} {
                    set x [expr {pow(5.0, ($i - 20) / 20.0)}]
                    set w [expr {2.0 * $pi * $x / [f0_div $r]}]
                    lassign [dict get $res sw_${c}_[expr {int($fclk)}]_$i[sfx $r]] bp lp
                    set row [list [format %.5f $x] [format %.2f [expr {$fclk / [f0_div $r] * $x}]]]
                    foreach y [list $bp $lp] {
                        set f [measure::tonefit $y $w]
                        lappend row [format %.3f [expr {20.0 * log10([dict get $f amp] / 0.02)}]]
                    }
                    lappend rows $row
                }
                write_table [file join $out sweep_${c}_[expr {int($fclk)}][sfx $r].dat] "f/f0 f_hz bp_db lp_db (model, $c, fclk $fclk, ratio $r: f0 = fclk/[f0_div $r], code 8; in 20 mV)" $rows
            }
        }
    }
}

# ---- THD against amplitude: bp near f0, operate, code 8, 1 MHz ------------------
# Tone at fclk/50 (ratio high fclk/25); bp amplitudes from 0.1 V to 50 mV
# inside the rails; 2,000 cycles, then 20 periods (1,000 samples), harmonics
# 2-9 (ratio high: 1,000 cycles, then 20 periods, 500 samples).
proc thd {} {
    global corners ratios out pi
    set list {}
    set amps [dict create]
    foreach r $ratios {
        set wait [cyc $r 2000]
        set nrec [expr {20 * [thd_div $r]}]
        foreach c $corners {
            set vdd [param $c vdd]
            set st [measure::steady [caps $c 8 $r] 0.0 1.0 0.0 [expr {2.0 * $pi / [thd_div $r]}]]
            set g [measure::cabs [dict get $st B]]
            set top [expr {$vdd / 2.0 - 0.05}]
            set i 0
            set levels {}
            foreach abp {0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9} { if {$abp < $top - 0.02} { lappend levels $abp } }
            foreach abp [lappend levels $top] {
                dict set amps $r $c $i $abp
                lappend list [list thd_${c}_$i[sfx $r] $c "+fclk=1e6 +mode=operate +code=8 +ratio=$r +amp=[expr {$abp / $g}] +ftone=[expr {1e6 / [thd_div $r]}] +ncyc=[expr {$wait + $nrec}] +skip=$wait"]
                incr i
            }
        }
    }
    set res [run_all $list]
    foreach r $ratios {
        foreach c $corners {
            set rows {}
            dict for {i abp} [dict get $amps $r $c] {
                set bp [lindex [dict get $res thd_${c}_$i[sfx $r]] 0]
                set h [measure::harmonics $bp 20 9]
                set swing [expr {[tcl::mathfunc::max {*}$bp] - [tcl::mathfunc::min {*}$bp]}]
                lappend rows [list [format %.4f $swing] [format %.2f [dict get $h thd_db]]]
            }
            write_table [file join $out thd_$c[sfx $r].dat] "bp_vpp thd_db (model, $c, vdd [param $c vdd], fclk 1 MHz, ratio $r, tone fclk/[thd_div $r], code 8)" $rows
        }
    }
}

# ---- THD beside the `thd` row's conditions (design review E1) ----------------------
# The row reads the transistors at vdd 1.62 V at every corner (the corner's own
# process and temperature), 0.85 Vpp at bp, tone at fclk/50, 50 kHz and 1 MHz,
# code 8. Here the model's parameters come from the `model` bench at that
# supply (signoff sim --at vdd=1.62: SIGNOFF_VDD and the decks' supply become
# 1.62 V, the temperature stays the corner's), into CORNER_1v62.params beside
# the untouched CORNER.params. The drive is set from those parameters' loop
# capacitors for 0.425 V at bp (measure::steady, as benches/thd.tcl does);
# 2,000 cycles, then 20 periods, harmonics 2-9 (ratio high: fclk/25, 1,000
# cycles, then 20 periods). swing_vpp is twice the fundamental (the row's
# reading). As a check that the record is settled, the 20 periods before
# (cycles 1,000-2,000; ratio high 500-1,000) are read the same way and their
# THD's difference is written in the table's notes. The parameter files hold
# both ratios' sets, so one bench run at each corner serves both.
# The benches run one corner at a time, each running its ngspice decks one
# after another (bench::ngspice_runs).
proc thdrow {} {
    global corners ratios out root pi sigopts
    set vrow 1.62
    set cmds {}
    foreach c $corners {
        lappend cmds [list signoff sim [file join $root signoff volbiq.toml] model --corner $c --samples 0 --at vdd=$vrow {*}$sigopts --out [file join $out sim_${c}_1v62]]
    }
    foreach c $corners r [jobs::run $cmds 1] {
        set text [dict get $r out]
        set fh [open [file join $out sim_${c}_1v62.log] w]; puts $fh $text; close $fh
        # signoff sim exits 1 when a row misses; the model bench's row model_q
        # is the corner's own supply's, and at 1.62 V it may miss (it is
        # printed, not judged here). Any other non-zero exit, or a bench that
        # did not reach its last line, fails.
        set run [file join $out sim_${c}_1v62 spec model ${c}_vdd_$vrow]
        set log ""
        if {[file exists [file join $run command.log]]} { set fh [open [file join $run command.log]]; set log [read $fh]; close $fh }
        set done [regexp -line {^bench_wall_s = } $log]
        set other [regexp -all -line {^row (?!\S+, (met|missed) on )} $text]
        if {!$done || $other || [dict get $r rc] ni {0 1}} { error "model_runs: signoff sim model at $c, vdd $vrow failed (exit [dict get $r rc]): $text" }
        foreach line [split $text \n] { if {[string match "row *" $line]} { puts "thdrow: $line" } }
        if {![file exists [file join $run model.params]]} { error "model_runs: signoff sim model at $c, vdd $vrow left no $run/model.params" }
        file copy -force [file join $run model.params] [file join $out ${c}_1v62.params]
        file copy -force [file join $run command.log] [file join $out bench_${c}_1v62.log]
        # --at must have set the bench's supply
        if {abs([param ${c}_1v62 vdd] - $vrow) > 1e-9} { error "model_runs: ${c}_1v62.params holds vdd [param ${c}_1v62 vdd], not $vrow" }
    }
    # ratio low: tone fclk/50, 2,000 cycles then 20 periods (the 20 before as
    # the check); ratio high: fclk/25, each length halved (B4)
    set list {}
    set drive [dict create]
    foreach r $ratios {
        set w [expr {2.0 * $pi / [thd_div $r]}]
        set nper [expr {20 * [thd_div $r]}]
        foreach c $corners {
            set st [measure::steady [caps ${c}_1v62 8 $r] 0.0 1.0 0.0 $w]
            dict set drive $r $c [expr {0.425 / [measure::cabs [dict get $st B]]}]
            foreach fclk {50e3 1e6} {
                lappend list [list thr_${c}_[expr {int($fclk)}][sfx $r] ${c}_1v62 "+fclk=$fclk +mode=operate +code=8 +ratio=$r +amp=[dict get $drive $r $c] +ftone=[expr {$fclk / [thd_div $r]}] +ncyc=[expr {[cyc $r 1000] + 2*$nper}] +skip=[cyc $r 1000]"]
            }
        }
    }
    set res [run_all $list]
    foreach r $ratios {
        set nper [expr {20 * [thd_div $r]}]
        set rows {}
        set notes {}
        foreach c $corners {
            foreach fclk {50e3 1e6} {
                set name thr_${c}_[expr {int($fclk)}][sfx $r]
                set bp [lindex [dict get $res $name] 0]
                if {[llength $bp] != 2*$nper} { error "model_runs: $name holds [llength $bp] samples, not [expr {2*$nper}]" }
                set h  [measure::harmonics [lrange $bp $nper end] 20 9]
                set h0 [measure::harmonics [lrange $bp 0 [expr {$nper - 1}]] 20 9]
                set pp [expr {[tcl::mathfunc::max {*}[lrange $bp $nper end]] - [tcl::mathfunc::min {*}[lrange $bp $nper end]]}]
                lappend rows [list $c [expr {int($fclk)}] [format %.4f [expr {2.0 * [dict get $h a1]}]] [format %.2f [dict get $h thd_db]]]
                lappend notes [format "%s %d: drive %.5f Vpk, bp peak to peak %.4f V, THD over cycles %d-%d %.2f dB (%+.2f dB)" \
                    $c [expr {int($fclk)}] [dict get $drive $r $c] $pp [cyc $r 1000] [expr {[cyc $r 1000] + $nper}] [dict get $h0 thd_db] [expr {[dict get $h0 thd_db] - [dict get $h thd_db]}]]
            }
        }
        set f [file join $out thdrow[sfx $r].dat]
        set fh [open $f w]
        puts $fh "# corner fclk swing_vpp thd_db (model, vdd $vrow, the corner's temperature, ratio $r, bp 0.85 Vpp at fclk/[thd_div $r], code 8; [cyc $r 2000] cycles, then 20 periods, harmonics 2-9; written by scripts/model_runs.tcl thdrow)"
        foreach n $notes { puts $fh "# $n" }
        foreach row $rows { puts $fh [join $row " "] }
        close $fh
        set fh [open $f]; puts -nonewline [read $fh]; close $fh
    }
}

# ---- the tester's trim search over every code --------------------------------------
# Test mode, 1 MHz, a 0.2 V tone at f0 (fclk/50.27 low, fclk/25.13 high) on two
# DC levels (-0.1, +0.1 V), as the trim bench reads the transistors; 1,500
# cycles, then 70 samples (ratio high: 750, then 36, as the model bench's
# transistor reading there).
proc trim {} {
    global corners ratios out pi
    set list {}
    foreach r $ratios {
        set n0 [cyc $r 1500]; set n1 [expr {$r ? 36 : 70}]
        foreach c $corners {
            for {set code 0} {$code < 16} {incr code} {
                foreach dc {-0.1 0.1} k {a b} {
                    lappend list [list tr_${c}_$code$k[sfx $r] $c "+fclk=1e6 +mode=test +code=$code +ratio=$r +dc=$dc +amp=0.2 +ftone=[expr {1e6 / [f0_div $r]}] +ncyc=[expr {$n0 + $n1}] +skip=$n0"]
                }
            }
        }
    }
    set res [run_all $list]
    foreach r $ratios {
        set w [expr {2.0 * $pi / [f0_div $r]}]
        foreach c $corners {
            set rows {}
            set qs [dict create]
            for {set code 0} {$code < 16} {incr code} {
                set q [measure::tester_q [lindex [dict get $res tr_${c}_${code}a[sfx $r]] 2] [lindex [dict get $res tr_${c}_${code}b[sfx $r]] 2] $w 0.2 -0.1 0.1]
                dict set qs $code [dict get $q q]
                lappend rows [list $code [format %.4f [dict get $q q]]]
            }
            set best [measure::nearest_code $qs 5.0]
            write_table [file join $out trim_$c[sfx $r].dat] "code q (model, $c, vdd [param $c vdd], fclk 1 MHz, ratio $r; nearest to 5: code $best, q [format %.4f [dict get $qs $best]])" $rows
        }
    }
}

# ---- the bench at each corner, for the parameters ---------------------------------
# At ratio 0 and ratio 1 (signoff sim --at ratio=R): each run writes both
# ratios' sets, so CORNER.params comes from the ratio-0 run, and the ratio-1
# run's must hold the same capacitances (checked: both are the same decks);
# each run's log gives the transistors' and the model's Q at its ratio.
proc params {} {
    global corners ratios out root jobs sigopts
    set cmds {}
    set runs {}
    foreach c $corners {
        foreach r $ratios {
            lappend cmds [list signoff sim [file join $root signoff volbiq.toml] model --corner $c --samples 0 --at ratio=$r {*}$sigopts --out [file join $out sim_$c[sfx $r]]]
            lappend runs [list $c $r]
        }
    }
    foreach cr $runs res [jobs::run $cmds $jobs] {
        lassign $cr c r
        set text [dict get $res out]
        if {[dict get $res rc] != 0} { error "model_runs: signoff sim model at $c, ratio $r failed (exit [dict get $res rc]): $text" }
        set fh [open [file join $out sim_$c[sfx $r].log] w]; puts $fh $text; close $fh
        set run [glob -nocomplain -type d [file join $out sim_$c[sfx $r] spec model ${c}_ratio_*]]
        if {[llength $run] != 1} { error "model_runs: signoff sim model at $c, ratio $r left [llength $run] run folders" }
        set run [lindex $run 0]
        file copy -force [file join $run model.params] [file join $out $c[sfx $r]_run.params]
        file copy -force [file join $run command.log] [file join $out bench_$c[sfx $r].log]
    }
    foreach c $corners {
        if {[llength $ratios] == 2} {
            # the two runs' parameter files: the same capacitances at both ratios
            foreach key {ci1 ci2 cin cl1 cl2 cd_0 cd_8 cd_15 ci1_r1 ci2_r1 cin_r1 cl1_r1 cl2_r1 cd_0_r1 cd_8_r1 cd_15_r1} {
                set a [param ${c}_run $key]; set b [param ${c}_r1_run $key]
                if {abs($a / $b - 1.0) > 1e-6} { error "model_runs: $key at $c: $a from the ratio-0 run, $b from the ratio-1 run" }
            }
        }
        file copy -force [file join $out $c[sfx [lindex $ratios 0]]_run.params] [file join $out $c.params]
    }
}

proc report {} {
    global root
    exec tclsh [file join $root scripts model_report.tcl] 2>@1
}

# the commit each record was made at (build/model/commit_WHAT.txt, ratio
# high's commit_WHAT_r1.txt), for the report
proc stamp {what} {
    global root out ratios sigopts
    set c [string trim [exec git -C $root describe --always --dirty --abbrev=7]]
    foreach r $ratios {
        set fh [open [file join $out commit_$what[sfx $r].txt] w]; puts $fh $c; close $fh
    }
    if {$what in {params thdrow}} {
        set fh [open [file join $out netlist_$what.txt] w]
        puts $fh [expr {[llength $sigopts] ? "every leaf from its schematic (signoff sim --schematic)" : "the configured netlists (the drawn leaves extracted)"}]
        close $fh
    }
}

set what [lindex $argv 0]
# corners named after WHAT run those alone (the report wants all three), and
# ratio=0 or ratio=1 one ratio alone
set cs {}
foreach a [lrange $argv 1 end] {
    if {$a eq "--schematic"} {
        set sigopts --schematic
    } elseif {[regexp {^ratio=(.*)$} $a - r]} {
        if {$r ni {0 1}} { error "model_runs: ratio $r is not 0 or 1" }
        set ratios [list $r]
    } elseif {$a in {tt ss_cold ff_hot}} {
        lappend cs $a
    } else {
        error "model_runs: $a is neither a corner (tt, ss_cold, ff_hot), ratio=0|1 nor --schematic"
    }
}
if {[llength $cs]} { set corners $cs }
switch -- $what {
    params - sweep - thd - trim - thdrow { $what; stamp $what }
    report { $what }
    default { error "model_runs: say params, sweep, thd, trim, thdrow or report" }
}

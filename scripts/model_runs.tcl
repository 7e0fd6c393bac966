# The runs that are too long for transistors, on the discrete-time model
# (model/volbiq.sv), with its parameters from the `model` bench's block
# simulations at each corner (architecture section 5; outside CI, results
# recorded in docs/model.md, failures too).
#   tclsh scripts/model_runs.tcl params     the `model` bench at tt, ss_cold, ff_hot through
#                                           signoff sim -> build/model/CORNER.params
#   tclsh scripts/model_runs.tcl sweep      bp and lp against frequency, 50 kHz and 1 MHz, each corner
#   tclsh scripts/model_runs.tcl thd        THD of bp at fclk/50 against amplitude, up to the rails, each corner
#   tclsh scripts/model_runs.tcl trim       the tester's trim search over every code, each corner
#   tclsh scripts/model_runs.tcl thdrow     THD of bp as the `thd` row reads the transistors: the
#                                           `model` bench at 1.62 V at each corner (signoff sim --at
#                                           vdd=1.62) -> build/model/CORNER_1v62.params, then 0.85 Vpp
#                                           at fclk/50, 50 kHz and 1 MHz -> build/model/thdrow.dat
#   tclsh scripts/model_runs.tcl report     docs/model.md from the records in build/model
# A list of corners after params, sweep, thd, trim or thdrow runs those alone.
# Each run's record and the tables go to build/model; runs go 3 at a time.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] jobs.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build model]
set corners {tt ss_cold ff_hot}
set pi   [expr {acos(-1.0)}]
set jobs 3
file mkdir $out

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
# the corner's loop capacitors for a code (measure::ratios form)
proc caps {corner code} {
    dict create ci1 [param $corner ci1] ci2 [param $corner ci2] cin [param $corner cin] \
        cl1 [param $corner cl1] cl2 [param $corner cl2] cd [param $corner cd_$code]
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
# 41 tones from f0/5 to 5 f0 (f0 = fclk/50.27), 20 mV at in; 1,500 cycles to
# settle, then 600 cycles read by a tone fit with a free pole pair beside it;
# the gains only (the fit's phase is not referred to the input's).
proc sweep {} {
    global corners out pi
    set list {}
    foreach c $corners {
        foreach fclk {50e3 1e6} {
            for {set i 0} {$i <= 40} {incr i} {
                set r [expr {pow(5.0, ($i - 20) / 20.0)}]
                set ft [expr {$fclk / 50.27 * $r}]
                lappend list [list sw_${c}_[expr {int($fclk)}]_$i $c "+fclk=$fclk +mode=operate +code=8 +amp=0.02 +ftone=$ft +ncyc=2100 +skip=1500"]
            }
        }
    }
    set res [run_all $list]
    foreach c $corners {
        foreach fclk {50e3 1e6} {
            set rows {}
            for {set i 0} {$i <= 40} {incr i} {
                set r [expr {pow(5.0, ($i - 20) / 20.0)}]
                set w [expr {2.0 * $pi * $r / 50.27}]
                lassign [dict get $res sw_${c}_[expr {int($fclk)}]_$i] bp lp
                set row [list [format %.5f $r] [format %.2f [expr {$fclk / 50.27 * $r}]]]
                foreach y [list $bp $lp] {
                    set f [measure::tonefit $y $w]
                    lappend row [format %.3f [expr {20.0 * log10([dict get $f amp] / 0.02)}]]
                }
                lappend rows $row
            }
            write_table [file join $out sweep_${c}_[expr {int($fclk)}].dat] "f/f0 f_hz bp_db lp_db (model, $c, fclk $fclk, code 8; in 20 mV)" $rows
        }
    }
}

# ---- THD against amplitude: bp at fclk/50, operate, code 8, 1 MHz ----------------
# bp amplitudes from 0.1 V to 50 mV inside the rails; 2,000 cycles, then 20
# periods (1,000 samples), harmonics 2-9.
proc thd {} {
    global corners out pi
    set list {}
    set amps [dict create]
    foreach c $corners {
        set vdd [param $c vdd]
        set st [measure::steady [caps $c 8] 0.0 1.0 0.0 [expr {2.0 * $pi / 50.0}]]
        set g [measure::cabs [dict get $st B]]
        set top [expr {$vdd / 2.0 - 0.05}]
        set i 0
        set levels {}
        foreach abp {0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9} { if {$abp < $top - 0.02} { lappend levels $abp } }
        foreach abp [lappend levels $top] {
            dict set amps $c $i $abp
            lappend list [list thd_${c}_$i $c "+fclk=1e6 +mode=operate +code=8 +amp=[expr {$abp / $g}] +ftone=20000 +ncyc=3000 +skip=2000"]
            incr i
        }
    }
    set res [run_all $list]
    foreach c $corners {
        set rows {}
        dict for {i abp} [dict get $amps $c] {
            set bp [lindex [dict get $res thd_${c}_$i] 0]
            set h [measure::harmonics $bp 20 9]
            set swing [expr {[tcl::mathfunc::max {*}$bp] - [tcl::mathfunc::min {*}$bp]}]
            lappend rows [list [format %.4f $swing] [format %.2f [dict get $h thd_db]]]
        }
        write_table [file join $out thd_$c.dat] "bp_vpp thd_db (model, $c, vdd [param $c vdd], fclk 1 MHz, fclk/50, code 8)" $rows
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
# 2,000 cycles, then 20 periods, harmonics 2-9. swing_vpp is twice the
# fundamental (the row's reading). As a check that the record is settled, the
# 20 periods before (cycles 1,000-2,000) are read the same way and their
# THD's difference is written in the table's notes.
# The benches run one corner at a time: each starts its four ngspice decks at
# once (bench::ngspice_parallel).
proc thdrow {} {
    global corners out root pi
    set vrow 1.62
    set cmds {}
    foreach c $corners {
        lappend cmds [list signoff sim [file join $root signoff volbiq.toml] model --corner $c --samples 0 --at vdd=$vrow --out [file join $out sim_${c}_1v62]]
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
    set w [expr {2.0 * $pi / 50.0}]
    set list {}
    set drive [dict create]
    foreach c $corners {
        set st [measure::steady [caps ${c}_1v62 8] 0.0 1.0 0.0 $w]
        dict set drive $c [expr {0.425 / [measure::cabs [dict get $st B]]}]
        foreach fclk {50e3 1e6} {
            lappend list [list thr_${c}_[expr {int($fclk)}] ${c}_1v62 "+fclk=$fclk +mode=operate +code=8 +amp=[dict get $drive $c] +ftone=[expr {$fclk / 50.0}] +ncyc=3000 +skip=1000"]
        }
    }
    set res [run_all $list]
    set rows {}
    set notes {}
    foreach c $corners {
        foreach fclk {50e3 1e6} {
            set bp [lindex [dict get $res thr_${c}_[expr {int($fclk)}]] 0]
            if {[llength $bp] != 2000} { error "model_runs: thr_${c}_[expr {int($fclk)}] holds [llength $bp] samples, not 2000" }
            set h  [measure::harmonics [lrange $bp 1000 end] 20 9]
            set h0 [measure::harmonics [lrange $bp 0 999] 20 9]
            set pp [expr {[tcl::mathfunc::max {*}[lrange $bp 1000 end]] - [tcl::mathfunc::min {*}[lrange $bp 1000 end]]}]
            lappend rows [list $c [expr {int($fclk)}] [format %.4f [expr {2.0 * [dict get $h a1]}]] [format %.2f [dict get $h thd_db]]]
            lappend notes [format "%s %d: drive %.5f Vpk, bp peak to peak %.4f V, THD over cycles 1000-2000 %.2f dB (%+.2f dB)" \
                $c [expr {int($fclk)}] [dict get $drive $c] $pp [dict get $h0 thd_db] [expr {[dict get $h0 thd_db] - [dict get $h thd_db]}]]
        }
    }
    set f [file join $out thdrow.dat]
    set fh [open $f w]
    puts $fh "# corner fclk swing_vpp thd_db (model, vdd $vrow, the corner's temperature, bp 0.85 Vpp at fclk/50, code 8; 2,000 cycles, then 20 periods, harmonics 2-9; written by scripts/model_runs.tcl thdrow)"
    foreach n $notes { puts $fh "# $n" }
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
    set fh [open $f]; puts -nonewline [read $fh]; close $fh
}

# ---- the tester's trim search over every code --------------------------------------
# Test mode, 1 MHz, a 0.2 V tone at fclk/50.27 on two DC levels (-0.1, +0.1 V),
# as the trim bench reads the transistors; 1,500 cycles, then 70 samples.
proc trim {} {
    global corners out pi
    set w [expr {2.0 * $pi / 50.27}]
    set list {}
    foreach c $corners {
        for {set code 0} {$code < 16} {incr code} {
            foreach dc {-0.1 0.1} k {a b} {
                lappend list [list tr_${c}_$code$k $c "+fclk=1e6 +mode=test +code=$code +dc=$dc +amp=0.2 +ftone=[expr {1e6 / 50.27}] +ncyc=1570 +skip=1500"]
            }
        }
    }
    set res [run_all $list]
    foreach c $corners {
        set rows {}
        set qs [dict create]
        for {set code 0} {$code < 16} {incr code} {
            set q [measure::tester_q [lindex [dict get $res tr_${c}_${code}a] 2] [lindex [dict get $res tr_${c}_${code}b] 2] $w 0.2 -0.1 0.1]
            dict set qs $code [dict get $q q]
            lappend rows [list $code [format %.4f [dict get $q q]]]
        }
        set best [measure::nearest_code $qs 5.0]
        write_table [file join $out trim_$c.dat] "code q (model, $c, vdd [param $c vdd], fclk 1 MHz; nearest to 5: code $best, q [format %.4f [dict get $qs $best]])" $rows
    }
}

# ---- the bench at each corner, for the parameters ---------------------------------
proc params {} {
    global corners out root
    set cmds {}
    foreach c $corners {
        lappend cmds [list signoff sim [file join $root signoff volbiq.toml] model --corner $c --samples 0 --out [file join $out sim_$c]]
    }
    # the three corners at once, as before (one ngspice thread each)
    foreach c $corners r [jobs::run $cmds [llength $corners]] {
        set text [dict get $r out]
        if {[dict get $r rc] != 0} { error "model_runs: signoff sim model at $c failed (exit [dict get $r rc]): $text" }
        set fh [open [file join $out sim_$c.log] w]; puts $fh $text; close $fh
        file copy -force [file join $out sim_$c spec model $c model.params] [file join $out $c.params]
        file copy -force [file join $out sim_$c spec model $c command.log] [file join $out bench_$c.log]
    }
}

proc report {} {
    global root
    exec tclsh [file join $root scripts model_report.tcl] 2>@1
}

# the commit each record was made at (build/model/commit_WHAT.txt), for the report
proc stamp {what} {
    global root out
    set c [string trim [exec git -C $root describe --always --dirty --abbrev=7]]
    set fh [open [file join $out commit_$what.txt] w]; puts $fh $c; close $fh
}

set what [lindex $argv 0]
# corners named after WHAT run those alone (the report wants all three)
if {[llength $argv] > 1} {
    set corners [lrange $argv 1 end]
    foreach c $corners { if {$c ni {tt ss_cold ff_hot}} { error "model_runs: no corner $c (tt, ss_cold, ff_hot)" } }
}
switch -- $what {
    params - sweep - thd - trim - thdrow { $what; stamp $what }
    report { $what }
    default { error "model_runs: say params, sweep, thd, trim, thdrow or report" }
}

# make wakeup: the wake-up time after a long power-down (design review L5),
# outside CI. Runs the `wakeup` bench (benches/wakeup.tcl) through
#   signoff sim wakeup/volbiq-wakeup.toml wakeup --corner C --samples 0 --at fclk=F --at ratio=R
# for each corner C (default tt ss_cold ff_hot), clock F (1 MHz, 50 kHz) and
# ratio R (0: low, tone at fclk/50, 1000 cycles; 1: high, tone at fclk/25,
# 500 cycles; architecture section 10), each in its own folder
# build/wakeup/runs/C-fclkF-ratioR, at most 4 at a time (-j 1-4; ratio low's
# runs, the longer, first). The cells are as signoff/volbiq.toml gives them
# (every drawn leaf extracted); signoff sim's last line, in the record, names
# those run on their schematic. Writes build/wakeup/record.txt: the commit,
# each run's ratio, command, exit code, wall time, the figures its bench
# printed and signoff sim's lines. A run that exits non-zero, lacks one of its
# figures (each printed once, a number) or printed a ratio or a tone period
# other than its --at ratio's fails the target: a check that can't run fails.
# With -b ratiochange (make ratiochange) it runs the `ratiochange` bench
# (benches/ratiochange.tcl: the ratio pin changed in operation) at fclk 1 MHz,
# each corner, to ratio high and to ratio low (--at ratio=1, --at ratio=0),
# into build/ratiochange/.
# Usage: tclsh scripts/wakeup.tcl [-j 1|2|3|4] [-b wakeup|ratiochange] [CORNER ...]
source [file join [file dirname [info script]] jobs.tcl]
namespace eval wakeup {
    variable config wakeup/volbiq-wakeup.toml
    # each bench: the runs' --at options at a corner (in queue order), the
    # figures wanted, and the values that some of them must print at a given
    # --at option (the bench read the ratio it was given and put its tone at
    # fclk/50 or fclk/25)
    variable benches [dict create \
        wakeup [dict create points {{fclk=1e6 ratio=0} {fclk=50e3 ratio=0} {fclk=1e6 ratio=1} {fclk=50e3 ratio=1}} \
            want {ratio tone_cycles pd_bp_v pd_lp_v pd_vg1_v pd_vg2_v wake_us wake_cycles amp_final_mv amp_first_mv amp_end_dev_pct} \
            expect {ratio=0 {ratio 0 tone_cycles 50} ratio=1 {ratio 1 tone_cycles 25}}] \
        ratiochange [dict create points {{fclk=1e6 ratio=0} {fclk=1e6 ratio=1}} \
            want {change_us change_cycles amp_final_mv amp_first_mv amp_end_dev_pct} \
            expect {}]]
}

# The figures printed in a bench's log: {name value} pairs from "name = value" lines.
proc wakeup::figures {logtext} {
    set out {}
    foreach line [split $logtext \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line - k v]} { lappend out [list $k $v] }
    }
    return $out
}

# What is wrong with a run (an empty list: nothing): its exit code, each
# wanted figure printed exactly once, as a number, and the values EXPECT
# holds for the run's --at options (AT, a list of name=value; EXPECT a dict
# from such an option to {figure value ...}). A bench with an EXPECT whose
# keys meet none of AT fails: its check can't run.
proc wakeup::problems {rc logtext want {expect {}} {at {}}} {
    set p {}
    if {$rc != 0} { lappend p "signoff sim exited $rc" }
    set figs [figures $logtext]
    set got [dict create]
    foreach name $want {
        set vals {}
        foreach f $figs { if {[lindex $f 0] eq $name} { lappend vals [lindex $f 1] } }
        if {[llength $vals] != 1} { lappend p "$name printed [llength $vals] times"; continue }
        set v [lindex $vals 0]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { lappend p "$name = $v is not a number"; continue }
        dict set got $name $v
    }
    if {[dict size $expect]} {
        set keys [lmap a $at { expr {[dict exists $expect $a] ? $a : [continue]} }]
        if {[llength $keys] == 0} { lappend p "the run's --at options ($at) hold none of [join [dict keys $expect] {, }]: its figures can't be checked" }
        foreach a $keys {
            dict for {name x} [dict get $expect $a] {
                if {[dict exists $got $name] && [dict get $got $name] != $x} {
                    lappend p "$name = [dict get $got $name] printed, $x expected at $a"
                }
            }
        }
    }
    return $p
}

# The runs of BENCH at CORNERS under ROOT: a list of two, the runs in the
# record's order (corner by corner, each point in turn; one dict a run, with
# name, dir, cmd and at) and the queue, their indices point by point (wakeup:
# ratio low's 1000-cycle runs before ratio high's 500), so that the longest
# start first.
proc wakeup::plan {bench corners root} {
    variable config
    variable benches
    set points [dict get $benches $bench points]
    set runs {}
    foreach c $corners {
        foreach point $points {
            set dir $root/runs/$c-[string map {= {} { } -} $point]
            set cmd [list signoff sim $config $bench --corner $c --samples 0]
            foreach a $point { lappend cmd --at $a }
            lappend cmd --out $dir
            lappend runs [dict create name "$c, [join $point {, }]" dir $dir cmd $cmd at $point]
        }
    }
    set queue {}
    set np [llength $points]
    for {set k 0} {$k < $np} {incr k} {
        for {set j $k} {$j < [llength $runs]} {incr j $np} { lappend queue $j }
    }
    list $runs $queue
}

# How the record names a run's ratio, from its --at options (a list of
# name=value): low (0) or high (1); a run without one is an error.
proc wakeup::rationame {at} {
    foreach a $at {
        if {$a eq "ratio=0"} { return "low (--at ratio=0, f0 = fclk/50.27)" }
        if {$a eq "ratio=1"} { return "high (--at ratio=1, f0 = fclk/25.13)" }
    }
    error "wakeup: the run's --at options '$at' hold no ratio=0 or ratio=1"
}

proc wakeup::readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# the run's name as each starts and ends (scripts/jobs.tcl calls it)
# jobs::run calls it with the command's place in the queue (K), not the
# run's index: the queue maps one to the other.
proc wakeup::tell {what k {res {}}} {
    variable run
    variable queue
    set i [lindex $queue $k]
    if {$what eq "start"} { puts "start: [join [dict get $run($i) cmd] { }]"; return }
    puts [format "done:  %s, exit %d, %.0f s" [dict get $run($i) name] [dict get $res rc] [dict get $res seconds]]
}

proc wakeup::main {argv} {
    variable config
    variable run
    variable benches
    variable queue
    set jobs 2
    set bench wakeup
    set usage "usage: tclsh scripts/wakeup.tcl \[-j 1|2|3|4\] \[-b wakeup|ratiochange\] \[CORNER ...\]"
    while {[lindex $argv 0] in {-j -b}} {
        if {[lindex $argv 0] eq "-j"} {
            set jobs [lindex $argv 1]
            if {$jobs ni {1 2 3 4}} { puts stderr $usage; exit 2 }
        } else {
            set bench [lindex $argv 1]
            if {![dict exists $benches $bench]} { puts stderr $usage; exit 2 }
        }
        set argv [lrange $argv 2 end]
    }
    set want [dict get $benches $bench want]
    set expect [dict get $benches $bench expect]
    set corners [expr {[llength $argv] ? $argv : {tt ss_cold ff_hot}}]
    foreach f [list $config build/layout/sccore.gds] {
        if {![file exists $f]} { puts "wakeup: $f is missing (make netlist layout)"; exit 1 }
    }
    set root build/$bench
    file delete -force $root
    file mkdir $root/runs
    lassign [plan $bench $corners $root] runs queue
    set i 0
    set order {}
    foreach d $runs { set run($i) $d; lappend order $i; incr i }
    set head [exec git rev-parse HEAD]
    set dirty [exec git status --porcelain --untracked-files=no]
    set t0 [clock seconds]
    set cmds {}
    foreach i $queue { lappend cmds [dict get $run($i) cmd] }
    foreach i $queue res [jobs::run $cmds $jobs wakeup::tell] {
        set run($i) [dict merge $run($i) [dict remove $res cmd]]
    }

    set r {}
    lappend r "Volbiq $bench record, written by scripts/wakeup.tcl (make $bench)."
    lappend r "commit: $head[expr {$dirty eq {} ? {} : { with uncommitted changes to tracked files}}]"
    lappend r "configuration: $config (includes signoff/volbiq.toml); bench benches/$bench.tcl"
    lappend r "netlists: each leaf as signoff/volbiq.toml gives it (a drawn leaf extracted, capacitance); signoff sim's last line names the leaves run on their schematic"
    lappend r "started: [clock format $t0 -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC; at most $jobs runs at a time"
    lappend r ""
    set bad {}
    foreach i $order {
        set d $run($i)
        set logs [glob -nocomplain -directory [file join [dict get $d dir] spec $bench] */command.log]
        set logtext [expr {[llength $logs] == 1 ? [readfile [lindex $logs 0]] : ""}]
        lappend r "==== [dict get $d name]"
        lappend r "ratio: [rationame [dict get $d at]]"
        lappend r "command: [join [dict get $d cmd] { }]"
        lappend r [format "exit: %d; %.0f s wall" [dict get $d rc] [dict get $d seconds]]
        lappend r "figures printed by the bench:"
        foreach f [figures $logtext] { lappend r "  [lindex $f 0] = [lindex $f 1]" }
        lappend r "signoff sim:"
        foreach line [split [string trimright [dict get $d out]] \n] { lappend r "  | $line" }
        set p [problems [dict get $d rc] $logtext $want $expect [dict get $d at]]
        if {[llength $logs] != 1} { set p [linsert $p 0 "[llength $logs] bench logs (command.log) found, 1 expected"] }
        if {[llength $p]} {
            lappend r "check: FAILED: [join $p {; }]"
            lappend bad "[dict get $d name]: [join $p {; }]"
        } else {
            lappend r "check: every figure produced"
        }
        lappend r ""
    }
    lappend r "runs: [llength $order]; failed: [llength $bad]"
    foreach x $bad { lappend r "  failed: $x" }
    lappend r [format "wall time: %d s" [expr {[clock seconds] - $t0}]]
    set fh [open $root/record.txt w]; puts $fh [join $r \n]; close $fh
    puts [join [lrange $r end-[expr {[llength $bad] + 1}] end] \n]
    puts "record: $root/record.txt"
    exit [expr {[llength $bad] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    wakeup::main $::argv
}

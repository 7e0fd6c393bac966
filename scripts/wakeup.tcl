# make wakeup: the wake-up time after a long power-down (design review L5),
# outside CI. Runs the `wakeup` bench (benches/wakeup.tcl) through
#   signoff sim wakeup/volbiq-wakeup.toml wakeup --corner C --samples 0 --at fclk=F
# for each corner C (default tt ss_cold ff_hot) and clock F (50 kHz, 1 MHz),
# each in its own folder build/wakeup/runs/C-F, at most 2 at a time. sccore is
# simulated extracted (its layout key in signoff/volbiq.toml), the other cells
# schematic. Writes build/wakeup/record.txt: the commit, each run's command,
# exit code, wall time and the figures its bench printed. A run that
# exits non-zero or lacks one of its figures (each printed once, a number)
# fails the target: a check that can't run fails.
# With -b ratiochange (make ratiochange) it runs the `ratiochange` bench
# (benches/ratiochange.tcl: the ratio pin changed in operation) at fclk 1 MHz,
# each corner, to ratio high and to ratio low (--at ratio=1, --at ratio=0),
# into build/ratiochange/.
# Usage: tclsh scripts/wakeup.tcl [-j 1|2] [-b wakeup|ratiochange] [CORNER ...]
source [file join [file dirname [info script]] jobs.tcl]
namespace eval wakeup {
    variable config wakeup/volbiq-wakeup.toml
    # each bench: the runs' --at options at a corner, and the figures wanted
    variable benches [dict create \
        wakeup [dict create points {{fclk=1e6} {fclk=50e3}} \
            want {pd_bp_v pd_lp_v pd_vg1_v pd_vg2_v wake_us wake_cycles amp_final_mv amp_first_mv amp_end_dev_pct}] \
        ratiochange [dict create points {{fclk=1e6 ratio=0} {fclk=1e6 ratio=1}} \
            want {change_us change_cycles amp_final_mv amp_first_mv amp_end_dev_pct}]]
}

# The figures printed in a bench's log: {name value} pairs from "name = value" lines.
proc wakeup::figures {logtext} {
    set out {}
    foreach line [split $logtext \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line - k v]} { lappend out [list $k $v] }
    }
    return $out
}

# What is wrong with a run (an empty list: nothing): its exit code and each
# wanted figure printed exactly once, as a number.
proc wakeup::problems {rc logtext want} {
    set p {}
    if {$rc != 0} { lappend p "signoff sim exited $rc" }
    set figs [figures $logtext]
    foreach name $want {
        set vals {}
        foreach f $figs { if {[lindex $f 0] eq $name} { lappend vals [lindex $f 1] } }
        if {[llength $vals] != 1} { lappend p "$name printed [llength $vals] times"; continue }
        set v [lindex $vals 0]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { lappend p "$name = $v is not a number" }
    }
    return $p
}

proc wakeup::readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# the run's name as each starts and ends (scripts/jobs.tcl calls it)
proc wakeup::tell {what i {res {}}} {
    variable run
    if {$what eq "start"} { puts "start: [join [dict get $run($i) cmd] { }]"; return }
    puts [format "done:  %s, exit %d, %.0f s" [dict get $run($i) name] [dict get $res rc] [dict get $res seconds]]
}

proc wakeup::main {argv} {
    variable config
    variable run
    variable benches
    set queue {}
    set jobs 2
    set bench wakeup
    set usage "usage: tclsh scripts/wakeup.tcl \[-j 1|2\] \[-b wakeup|ratiochange\] \[CORNER ...\]"
    while {[lindex $argv 0] in {-j -b}} {
        if {[lindex $argv 0] eq "-j"} {
            set jobs [lindex $argv 1]
            if {$jobs ni {1 2}} { puts stderr $usage; exit 2 }
        } else {
            set bench [lindex $argv 1]
            if {![dict exists $benches $bench]} { puts stderr $usage; exit 2 }
        }
        set argv [lrange $argv 2 end]
    }
    set want [dict get $benches $bench want]
    set corners [expr {[llength $argv] ? $argv : {tt ss_cold ff_hot}}]
    foreach f [list $config build/layout/sccore.gds] {
        if {![file exists $f]} { puts "wakeup: $f is missing (make netlist layout)"; exit 1 }
    }
    set root build/$bench
    file delete -force $root
    file mkdir $root/runs
    set i 0
    foreach c $corners {
        # wakeup: the 1 MHz run first, the longer one (about 0.47 CPU-s a cycle)
        foreach point [dict get $benches $bench points] {
            set dir $root/runs/$c-[string map {= {} { } -} $point]
            set cmd [list signoff sim $config $bench --corner $c --samples 0]
            foreach a $point { lappend cmd --at $a }
            lappend cmd --out $dir
            set run($i) [dict create name "$c, [join $point {, }]" dir $dir cmd $cmd]
            lappend queue $i
            incr i
        }
    }
    set order $queue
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
    lappend r "netlists: every leaf as signoff/volbiq.toml gives it (sccore, opamp, clkgen, bias, modedet extracted; tgate schematic)"
    lappend r "started: [clock format $t0 -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC; at most $jobs runs at a time"
    lappend r ""
    set bad {}
    foreach i $order {
        set d $run($i)
        set logs [glob -nocomplain -directory [file join [dict get $d dir] spec $bench] */command.log]
        set logtext [expr {[llength $logs] == 1 ? [readfile [lindex $logs 0]] : ""}]
        lappend r "==== [dict get $d name]"
        lappend r "command: [join [dict get $d cmd] { }]"
        lappend r [format "exit: %d; %.0f s wall" [dict get $d rc] [dict get $d seconds]]
        lappend r "figures printed by the bench:"
        foreach f [figures $logtext] { lappend r "  [lindex $f 0] = [lindex $f 1]" }
        set p [problems [dict get $d rc] $logtext $want]
        if {[llength $logs] != 1} { set p [linsert $p 0 "[llength $logs] bench logs (command.log) found, 1 expected"] }
        if {[llength $p]} {
            lappend r "check: FAILED: [join $p {; }]"
            foreach line [split [string trimright [dict get $d out]] \n] { lappend r "  | $line" }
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

# make crossings: each block's shortest bench once, outside CI, at the
# crossings that the specification's ranges allow (specification, section
# Sign-off: slow and cold; fast and hot at low supply; passives against
# transistors). The crossings are the [[corner]] entries of
# crossings/volbiq-crossings.toml, which includes signoff/volbiq.toml (cells,
# the extracted sccore, [spice], benches, and the locked limits through it).
# Each run is `signoff sim CONFIG BENCH --corner C --samples 0 -j 1` in its own
# folder build/crossings/runs/BENCH-C; the whole filter's `ringing` runs at
# fclk 1 MHz only (--at fclk=1e6). At most 2 runs at a time (-j 1 or -j 2).
#
# The record, build/crossings/record.txt, holds for each run the command, its
# exit code, the figures the bench printed ("name = number" lines of its log),
# and signoff sim's lines as printed (its summary and one verdict line a row).
# Limits are judged by signoff alone; this script only checks that each run
# produced its figures and a met or missed verdict for each of its rows. It
# exits 1 if any run did not (a crash, a failed measure, a figure missing or
# not a number, a row not measured): a check that can't run fails. A row that
# is missed is recorded and listed at the end; it does not fail the target
# (the figure was produced; the lead decides what follows).
source [file join [file dirname [info script]] jobs.tcl]
namespace eval crossings {
    variable config crossings/volbiq-crossings.toml
    # The blocks' benches in the order of the record, the figures each must
    # print (name, count, in the order the bench prints them) and its rows.
    variable benches {
        integ   {blocks "opamp (both integrators)" at {}
                 figures {settle_ns 2 pm_deg 4} rows {settling phase_margin}}
        bias    {blocks bias at {}
                 figures {start_us 2} rows {startup}}
        mode    {blocks modedet at {}
                 figures {trip_lo_pct 2 trip_hi_pct 2} rows {mode_low mode_high}}
        clkgen  {blocks "clkgen, tgate" at {}
                 figures {nov_ns 2 lead_ns 2} rows {clock_nonoverlap clock_lead}}
        ringing {blocks "whole filter" at {fclk=1e6}
                 figures {f0_err_pct 1 fit_res_uv 1} rows {f0 ringing_fit}}
    }
}

# The [[corner]] entries of a TOML file of ours (this file's own entries only,
# not those of what it includes): a list of dicts name process vdd temp res cap.
proc crossings::corners {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}; set cur {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {[dict size $cur]} { lappend out $cur }
            set cur [expr {$line eq {[[corner]]} ? [dict create] : {}}]
            set incorner [expr {$line eq {[[corner]]}}]
            continue
        }
        if {[info exists incorner] && $incorner && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line - k v]} {
            dict set cur $k $v
        }
    }
    if {[dict size $cur]} { lappend out $cur }
    foreach c $out {
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} { error "$file: a \[\[corner\]\] without $k" }
        }
    }
    return $out
}

# One line describing a corner: "ss, 1.98 V, -20 C, res/cap high".
proc crossings::describe {c} {
    set s "[dict get $c process], [dict get $c vdd] V, [dict get $c temp] C"
    if {[dict exists $c res]} { append s ", res [dict get $c res]" }
    if {[dict exists $c cap]} { append s ", cap [dict get $c cap]" }
    return [string map {"res high, cap high" "res/cap high" "res low, cap low" "res/cap low"} $s]
}

# The figures printed in a bench's log: a list of {name value} pairs, in order,
# from every line "name = value" (echo and print of a scalar).
proc crossings::figures {logtext} {
    set out {}
    foreach line [split $logtext \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line - k v]} { lappend out [list $k $v] }
    }
    return $out
}

# The problems of one run (an empty list: it produced what it must).
#   rc: signoff sim's exit code; out: what it printed; logtext: the bench's log;
#   want: {name count ...}; rows: the row names it must judge.
# signoff sim exits 1 on a missed row as on a broken run, so a non-zero code is
# a problem unless a row was missed and every figure and verdict is there.
proc crossings::problems {rc out logtext want rows} {
    set p {}
    set figs [figures $logtext]
    foreach {name count} $want {
        set vals {}
        foreach f $figs { if {[lindex $f 0] eq $name} { lappend vals [lindex $f 1] } }
        if {[llength $vals] != $count} {
            lappend p "$name printed [llength $vals] times, $count expected"
        }
        foreach v $vals {
            # Tcl reads nan and inf as doubles; neither is a figure
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                lappend p "$name = $v is not a number"
            }
        }
    }
    set missed 0
    foreach row $rows {
        set re [format {^row %s, (met|missed)( on the schematic)?: } $row]
        set line [lsearch -inline -regexp [split $out \n] $re]
        if {$line eq ""} {
            lappend p "no met or missed verdict for row $row"
        } elseif {[regexp {^row [^,]+, missed} $line]} {
            incr missed
        }
    }
    if {$rc != 0 && !($missed > 0 && [llength $p] == 0)} {
        lappend p "signoff sim exited $rc"
    }
    return $p
}

# The bench's log in a run folder: run.log for a deck, command.log for a
# command bench; exactly one is expected.
proc crossings::benchlog {outdir bench} {
    set logs [concat [glob -nocomplain -directory [file join $outdir spec $bench] */run.log] \
                     [glob -nocomplain -directory [file join $outdir spec $bench] */command.log]]
    if {[llength $logs] != 1} { return "" }
    return [lindex $logs 0]
}

proc crossings::readfile {f} {
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

# ---- running: scripts/jobs.tcl, at most $jobs at a time ----
proc crossings::tell {what i {res {}}} {
    variable run
    if {$what eq "start"} { puts "start: [join [dict get $run($i) cmd] { }]"; return }
    puts [format "done:  %s at %s, exit %d, %.0f s" [dict get $run($i) bench] [dict get $run($i) corner] [dict get $res rc] [dict get $res seconds]]
}

proc crossings::main {argv} {
    variable config
    variable benches
    variable run
    set jobs 2
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-j" && [lindex $argv 1] in {1 2}} {
        set jobs [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/crossings.tcl \[-j 1|2\]  (at most 2 simulations at a time)"
        exit 2
    }
    foreach f [list $config build/layout/sccore.gds] {
        if {![file exists $f]} { puts "crossings: $f is missing (make netlist layout)"; exit 1 }
    }
    set corners [corners $config]
    if {[llength $corners] == 0} { puts "crossings: no \[\[corner\]\] in $config"; exit 1 }
    set root build/crossings
    file delete -force $root
    file mkdir $root/runs

    # the runs in record order; the queue starts with the whole filter's
    # (the longest), so that the two slots end together
    set order {}
    set i 0
    foreach c $corners {
        set cname [dict get $c name]
        foreach {bench b} $benches {
            set dir $root/runs/$bench-$cname
            set cmd [list signoff sim $config $bench --corner $cname --samples 0 -j 1 --out $dir]
            foreach a [dict get $b at] { lappend cmd --at $a }
            set run($i) [dict create bench $bench corner $cname cdesc [describe $c] dir $dir cmd $cmd]
            lappend order $i
            incr i
        }
    }
    set first {}; set rest {}
    foreach i $order {
        if {[dict get $run($i) bench] eq "ringing"} { lappend first $i } else { lappend rest $i }
    }
    set queue [concat $first $rest]
    set head [exec git rev-parse HEAD]
    set dirty [exec git status --porcelain --untracked-files=no]
    set t0 [clock seconds]
    set cmds {}
    foreach i $queue {
        file mkdir [file dirname [dict get $run($i) dir]]
        lappend cmds [dict get $run($i) cmd]
    }
    foreach i $queue res [jobs::run $cmds $jobs crossings::tell] {
        set run($i) [dict merge $run($i) [dict remove $res cmd]]
    }

    # the record
    set r {}
    lappend r "Volbiq crossings record, written by scripts/crossings.tcl (make crossings)."
    lappend r "commit: $head[expr {$dirty eq {} ? {} : { with uncommitted changes to tracked files}}]"
    lappend r "configuration: $config (includes signoff/volbiq.toml and, through it, the locked limits)"
    lappend r "netlists: sccore extracted from build/layout/sccore.gds (capacitance), the other cells schematic"
    lappend r "started: [clock format $t0 -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC; at most $jobs runs at a time"
    lappend r ""
    set bad {}
    set misses {}
    foreach i $order {
        set d $run($i)
        set bench [dict get $d bench]
        set b [dict get $benches $bench]
        lappend r "==== [dict get $d corner] ([dict get $d cdesc]): $bench ([dict get $b blocks])"
        lappend r "command: [join [dict get $d cmd] { }]"
        lappend r [format "exit: %d; %.0f s" [dict get $d rc] [dict get $d seconds]]
        set log [benchlog [dict get $d dir] $bench]
        set logtext [expr {$log eq "" ? "" : [readfile $log]}]
        lappend r "figures printed by the bench ([expr {$log eq {} ? {no log found} : $log}]):"
        foreach f [figures $logtext] { lappend r "  [lindex $f 0] = [lindex $f 1]" }
        lappend r "signoff sim:"
        foreach line [split [string trimright [dict get $d out]] \n] { lappend r "  $line" }
        set p [problems [dict get $d rc] [dict get $d out] $logtext [dict get $b figures] [dict get $b rows]]
        if {$log eq ""} { set p [linsert $p 0 "no bench log (run.log or command.log) in [dict get $d dir]/spec/$bench"] }
        foreach line [split [dict get $d out] \n] {
            if {[regexp {^row ([^,]+), missed} $line - row]} { lappend misses "$row at [dict get $d corner]" }
        }
        if {[llength $p]} {
            lappend r "check: FAILED: [join $p {; }]"
            lappend bad "$bench at [dict get $d corner]: [join $p {; }]"
        } else {
            lappend r "check: figures and verdicts produced"
        }
        lappend r ""
    }
    set n [llength $order]
    lappend r "runs: $n; with their figures: [expr {$n - [llength $bad]}]; failed: [llength $bad]"
    foreach x $bad { lappend r "  failed: $x" }
    lappend r "rows missed: [llength $misses][expr {[llength $misses] ? {: } : {}}][join $misses {, }]"
    lappend r [format "wall time: %d s" [expr {[clock seconds] - $t0}]]
    set fh [open $root/record.txt w]; puts $fh [join $r \n]; close $fh
    puts [join [lrange $r end-[expr {[llength $bad] + 2}] end] \n]
    puts "record: $root/record.txt"
    exit [expr {[llength $bad] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crossings::main $::argv
}

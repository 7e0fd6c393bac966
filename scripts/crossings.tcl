# make crossings: each block's shortest bench once, outside CI, at the
# crossings that the specification's ranges allow (specification, section
# Sign-off: slow and cold; fast and hot at low supply; passives against
# transistors). The crossings are the [[corner]] entries of
# crossings/volbiq-crossings.toml, which includes signoff/volbiq.toml (cells,
# every drawn leaf extracted, [spice], benches, and the locked limits through
# it). Each run is `signoff sim CONFIG BENCH --corner C --samples 0 -j 1` in
# its own folder build/crossings/runs/BENCH-C; the whole filter's `ringing`
# runs at fclk 1 MHz only (--at fclk=1e6). At most 4 runs at a time (-j 1-4).
#
# The second clock ratio (architecture section 10; issue 12): the benches
# whose rows exist at both ratios (integ: settling, phase_margin and
# settling_r2, phase_margin_r2; ringing: f0, ringing_fit and f0_r2,
# ringing_fit_r2) run once a ratio, ratio low with --at ratio=0 in BENCH-C and
# ratio high with --at ratio=1 in BENCH-C-r2. Without --at ratio, signoff sim
# runs the bench at each of its rows' ratios, two logs in one folder; with it,
# one run, and signoff judges every row of the bench at that ratio, so a run
# counts only its own ratio's rows (the others' verdicts are recorded as
# printed). bias, mode and clkgen have no ratio: one run, no --at ratio.
#
# The record, build/crossings/record.txt, holds for each run the command, its
# ratio, its exit code, the figures the bench printed ("name = number" lines
# of its log), and signoff sim's lines as printed (its summary and one verdict
# line a row). Limits are judged by signoff alone; this script only checks
# that each run produced its figures and a met or missed verdict for each of
# its rows, at its ratio. It exits 1 if any run did not (a crash, a failed
# measure, a figure missing or not a number, a row not measured, a verdict at
# another ratio): a check that can't run fails. A row of the run that is
# missed is recorded and listed at the end; it does not fail the target (the
# figure was produced; the lead decides what follows).
source [file join [file dirname [info script]] jobs.tcl]
namespace eval crossings {
    variable config crossings/volbiq-crossings.toml
    # The blocks' benches in the order of the record, the figures each must
    # print (name, count, in the order the bench prints them) and its rows
    # at each ratio it runs: a dict ratio -> rows, with the ratio 0 (low), 1
    # (high) or - (a bench with no ratio: no --at ratio).
    variable benches {
        integ   {blocks "opamp (both integrators)" at {}
                 figures {settle_ns 4 pm_deg 8}
                 rows {0 {settling phase_margin} 1 {settling_r2 phase_margin_r2}}}
        bias    {blocks bias at {}
                 figures {start_us 2} rows {- {startup}}}
        mode    {blocks modedet at {}
                 figures {trip_lo_pct 2 trip_hi_pct 2} rows {- {mode_low mode_high}}}
        clkgen  {blocks "clkgen, tgate" at {}
                 figures {nov_ns 2 lead_ns 2} rows {- {clock_nonoverlap clock_lead}}}
        ringing {blocks "whole filter" at {fclk=1e6}
                 figures {f0_err_pct 1 fit_res_uv 1}
                 rows {0 {f0 ringing_fit} 1 {f0_r2 ringing_fit_r2}}}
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
#   want: {name count ...}; rows: the row names it must judge; ratio: the
#   ratio it ran at, 0 or 1 (each row's verdict must name it: "at C
#   ratio=1.0"), or - for a run without --at ratio (not checked).
# signoff sim exits 1 on a missed row as on a broken run, so a non-zero code is
# a problem unless a row was missed (any row signoff judged: with --at ratio it
# judges the other ratio's rows too) and every figure and verdict is there.
proc crossings::problems {rc out logtext want rows {ratio -}} {
    if {$ratio ni {0 1 -}} { error "crossings: ratio '$ratio' is not 0, 1 or -" }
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
    set lines [split $out \n]
    foreach row $rows {
        set re [format {^row %s, (met|missed)( on the schematic)?: } $row]
        set line [lsearch -inline -regexp $lines $re]
        if {$line eq ""} {
            lappend p "no met or missed verdict for row $row"
        } elseif {$ratio ne "-" && ![regexp [format {\) at [^;]*\mratio=%s(\.0*)?(\s|;|$)} $ratio] $line]} {
            lappend p "the verdict for row $row is not at ratio=$ratio"
        }
    }
    set missed [llength [lsearch -all -regexp $lines {^row [^,]+, missed}]]
    if {$rc != 0 && !($missed > 0 && [llength $p] == 0)} {
        lappend p "signoff sim exited $rc"
    }
    return $p
}

# The rows of a run that it missed (from signoff sim's verdict lines), of
# ROWS only.
proc crossings::missed {out rows} {
    set m {}
    foreach line [split $out \n] {
        if {[regexp {^row ([^,]+), missed} $line - row] && $row in $rows} { lappend m $row }
    }
    return $m
}

# The run folder's name and the --at options of a bench's run at a ratio (0,
# 1 or -): ratio high's folder ends in -r2.
proc crossings::runargs {bench cname at ratio} {
    set name $bench-$cname
    if {$ratio eq "1"} { append name -r2 }
    if {$ratio ne "-"} { lappend at ratio=$ratio }
    set opts {}
    foreach a $at { lappend opts --at $a }
    list $name $opts
}

# The runs at CORNERS (crossings::corners' dicts) in record order, under
# ROOT: one dict a run, with bench, corner, cdesc, dir, cmd, ratio and rows.
proc crossings::plan {corners root} {
    variable config
    variable benches
    set out {}
    foreach c $corners {
        set cname [dict get $c name]
        foreach {bench b} $benches {
            foreach {ratio rows} [dict get $b rows] {
                lassign [runargs $bench $cname [dict get $b at] $ratio] name opts
                set dir $root/runs/$name
                set cmd [concat [list signoff sim $config $bench --corner $cname --samples 0 -j 1 --out $dir] $opts]
                lappend out [dict create bench $bench corner $cname cdesc [describe $c] dir $dir cmd $cmd ratio $ratio rows $rows]
            }
        }
    }
    return $out
}

# How the record names a ratio.
proc crossings::rationame {ratio} {
    switch -- $ratio {
        0 { return "low (--at ratio=0, f0 = fclk/50.27)" }
        1 { return "high (--at ratio=1, f0 = fclk/25.13)" }
        - { return "none (the bench has no ratio)" }
    }
    error "crossings: ratio '$ratio' is not 0, 1 or -"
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
# jobs::run calls it with the command's place in the queue (K), not the
# run's index: the queue maps one to the other.
proc crossings::tell {what k {res {}}} {
    variable run
    variable queue
    set i [lindex $queue $k]
    if {$what eq "start"} { puts "start: [join [dict get $run($i) cmd] { }]"; return }
    puts [format "done:  %s at %s%s, exit %d, %.0f s" [dict get $run($i) bench] [dict get $run($i) corner] \
        [expr {[dict get $run($i) ratio] eq "-" ? "" : ", ratio=[dict get $run($i) ratio]"}] [dict get $res rc] [dict get $res seconds]]
}

proc crossings::main {argv} {
    variable config
    variable benches
    variable run
    variable queue
    set jobs 2
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-j" && [lindex $argv 1] in {1 2 3 4}} {
        set jobs [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/crossings.tcl \[-j 1|2|3|4\]  (at most 4 simulations at a time)"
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
    # (the longest: ratio low's 250 cycles, then ratio high's 128), so that
    # the slots end nearly together
    set order {}
    set i 0
    foreach d [plan $corners $root] {
        set run($i) $d
        lappend order $i
        incr i
    }
    set first {}; set second {}; set rest {}
    foreach i $order {
        if {[dict get $run($i) bench] ne "ringing"} {
            lappend rest $i
        } elseif {[dict get $run($i) ratio] eq "1"} {
            lappend second $i
        } else {
            lappend first $i
        }
    }
    set queue [concat $first $second $rest]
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
    lappend r "netlists: each leaf as signoff/volbiq.toml gives it (a drawn leaf extracted, capacitance); signoff sim's last line names the leaves run on their schematic"
    lappend r "started: [clock format $t0 -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC; at most $jobs runs at a time"
    lappend r ""
    set bad {}
    set misses {}
    foreach i $order {
        set d $run($i)
        set bench [dict get $d bench]
        set b [dict get $benches $bench]
        lappend r "==== [dict get $d corner] ([dict get $d cdesc]): $bench ([dict get $b blocks])"
        lappend r "ratio: [rationame [dict get $d ratio]]; rows: [join [dict get $d rows] {, }]"
        lappend r "command: [join [dict get $d cmd] { }]"
        lappend r [format "exit: %d; %.0f s" [dict get $d rc] [dict get $d seconds]]
        set log [benchlog [dict get $d dir] $bench]
        set logtext [expr {$log eq "" ? "" : [readfile $log]}]
        lappend r "figures printed by the bench ([expr {$log eq {} ? {no log found} : $log}]):"
        foreach f [figures $logtext] { lappend r "  [lindex $f 0] = [lindex $f 1]" }
        lappend r "signoff sim:"
        foreach line [split [string trimright [dict get $d out]] \n] { lappend r "  $line" }
        set p [problems [dict get $d rc] [dict get $d out] $logtext [dict get $b figures] [dict get $d rows] [dict get $d ratio]]
        if {$log eq ""} { set p [linsert $p 0 "no bench log, or more than one (run.log or command.log), in [dict get $d dir]/spec/$bench"] }
        foreach row [missed [dict get $d out] [dict get $d rows]] { lappend misses "$row at [dict get $d corner]" }
        if {[llength $p]} {
            lappend r "check: FAILED: [join $p {; }]"
            lappend bad "$bench at [dict get $d corner][expr {[dict get $d ratio] eq {1} ? {, ratio high} : {}}]: [join $p {; }]"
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

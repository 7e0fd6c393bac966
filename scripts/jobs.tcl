# jobs: the one launcher of parallel runs that the make targets outside CI
# share (scripts/crossings.tcl, scripts/wakeup.tcl, scripts/model_runs.tcl;
# design review E4). It runs a list of commands, at most N at a time, each
# with its output (stdout and stderr) collected, and returns, in the order
# given, one dict a command: cmd, rc (the exit status; 127 where the command
# could not be started), out (its output) and seconds (wall).
#
#   source scripts/jobs.tcl
#   set res [jobs::run $cmds 2 ?label?]
#
# label, if given, is a command prefix called with the index of each run as
# it starts and ends (jobs::run calls `{*}$label start I` and
# `{*}$label done I RESULT`); without it each start and end is printed.
# N must be a positive integer; an empty list returns an empty list.
namespace eval jobs {
    variable run
    variable queue {}
    variable active 0
    variable limit 1
    variable finished 0
    variable label {}
}

proc jobs::run {cmds n {label {}}} {
    variable run
    variable queue
    variable active
    variable limit
    variable finished
    if {![string is integer -strict $n] || $n < 1} { error "jobs::run: N must be a positive integer, not '$n'" }
    array unset run
    set jobs::label $label
    set limit $n
    set active 0
    set finished 0
    set queue {}
    set i 0
    foreach c $cmds {
        if {[llength $c] == 0} { error "jobs::run: command $i is empty" }
        set run($i) [dict create cmd $c rc -1 out "" seconds 0]
        lappend queue $i
        incr i
    }
    if {$i == 0} { return {} }
    next
    if {!$finished} { vwait jobs::finished }
    set res {}
    for {set k 0} {$k < $i} {incr k} { lappend res $run($k) }
    return $res
}

proc jobs::tell {what i} {
    variable run
    variable label
    if {$label ne ""} {
        if {$what eq "start"} { {*}$label start $i } else { {*}$label done $i $run($i) }
        return
    }
    if {$what eq "start"} {
        puts "start: [join [dict get $run($i) cmd] { }]"
    } else {
        puts [format "done:  %s, exit %d, %.0f s" [join [dict get $run($i) cmd] { }] [dict get $run($i) rc] [dict get $run($i) seconds]]
    }
}

proc jobs::launch {i} {
    variable run
    variable active
    dict set run($i) start [clock milliseconds]
    if {[catch {open |[concat [dict get $run($i) cmd] [list 2>@1]] r} ch]} {
        # not started (no such program): a failed run, never a silent skip
        dict set run($i) rc 127
        dict set run($i) out $ch
        tell start $i
        tell done $i
        incr active -1
        return
    }
    fconfigure $ch -blocking 0 -buffering line
    fileevent $ch readable [list jobs::readable $ch $i]
    tell start $i
}

proc jobs::readable {ch i} {
    variable run
    variable active
    dict append run($i) out [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        if {[lindex $code 0] ne "CHILDSTATUS"} { dict append run($i) out "\n$msg" }
    }
    dict set run($i) rc $rc
    dict set run($i) seconds [expr {([clock milliseconds] - [dict get $run($i) start]) / 1000.0}]
    tell done $i
    incr active -1
    next
}

proc jobs::next {} {
    variable queue
    variable active
    variable limit
    variable finished
    while {$active < $limit && [llength $queue]} {
        set i [lindex $queue 0]; set queue [lrange $queue 1 end]
        incr active
        launch $i
    }
    if {$active == 0 && [llength $queue] == 0} { set finished 1 }
}

# Unit tests of scripts/jobs.tcl, the one launcher of parallel runs that the
# make targets crossings, wakeup and model share (design review E4).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts jobs.tcl]
set sh [auto_execok sh]

proc quiet {what i {r {}}} {}

test jobs-order-1 {results come back in the order given, with exit status and output, whatever order they end in} -body {
    set res [jobs::run [list \
        [list $sh -c {sleep 0.4; echo slow; exit 3}] \
        [list $sh -c {echo fast}] \
        [list $sh -c {echo err 1>&2; exit 0}]] 3 quiet]
    set out {}
    foreach r $res { lappend out [dict get $r rc] [string trim [dict get $r out]] }
    set out
} -result {3 slow 0 fast 0 err}

test jobs-limit-2 {the most at once, counted from the runs' own start and end lines: 4 runs, N = 2} -body {
    set f [file join [temporaryDirectory] jobs-log.txt]
    file delete $f
    set c [list $sh -c "echo s >> $f; sleep 0.3; echo e >> $f"]
    jobs::run [list $c $c $c $c] 2 quiet
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    set n 0; set most 0
    foreach l $lines { if {$l eq "s"} { incr n } else { incr n -1 }; if {$n > $most} { set most $n } }
    file delete $f
    list [llength $lines] $most
} -result {8 2}

test jobs-limit-3 {N = 1 runs them one by one} -body {
    set f [file join [temporaryDirectory] jobs-log1.txt]
    file delete $f
    set c [list $::sh -c "echo s >> $f; sleep 0.1; echo e >> $f"]
    jobs::run [list $c $c $c] 1 quiet
    set fh [open $f]; set t [string trim [read $fh]]; close $fh
    file delete $f
    string map {\n { }} $t
} -result {s e s e s e}

test jobs-missing-1 {a command that can't be started is a failed run (127), never a skip} -body {
    set res [jobs::run [list [list /nonexistent/nokit-tool] [list $sh -c {exit 0}]] 1 quiet]
    list [dict get [lindex $res 0] rc] [dict get [lindex $res 1] rc]
} -result {127 0}

test jobs-bad-n-1 {N must be a positive integer} -body {
    jobs::run [list [list $sh -c {exit 0}]] 0 quiet
} -returnCodes error -match glob -result {*positive integer*}

test jobs-empty-1 {an empty list returns an empty list} -body {
    jobs::run {} 2 quiet
} -result {}

test jobs-label-1 {the label is called with start and done for each run} -body {
    set ::seen {}
    proc lab {what i {r {}}} { lappend ::seen $what $i }
    jobs::run [list [list $sh -c {exit 0}]] 1 lab
    set ::seen
} -result {start 0 done 0}

cleanupTests

# make test: the unit tests, then `signoff run` on each configuration in
# signoff/, then the pending list. Fails on a unit-test failure and on any
# verdict but SIGNOFF PASS or SIGNOFF OPEN (that is, on FAIL, ERROR or a
# missing verdict).
proc run {args} {
    puts "+ $args"
    set rc [catch {exec {*}$args >@stdout 2>@stderr} msg]
    return $rc
}
if {[run tclsh tests/all.tcl]} { puts "unit tests failed"; exit 1 }
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} { puts "no configuration in signoff/"; exit 1 }
set bad 0
foreach c $configs {
    puts "+ signoff run $c"
    set rc [catch {exec signoff run $c 2>@1} out]
    puts $out
    set last [lindex [split [string trimright $out] \n] end]
    if {![regexp {^SIGNOFF (PASS|OPEN)\M} $last]} { puts "verdict for $c: $last"; set bad 1 }
}
puts "\n---- signoff/pending ----"
if {[file exists signoff/pending]} {
    set fh [open signoff/pending]; puts -nonewline [read $fh]; close $fh
} else { puts "signoff/pending is missing"; set bad 1 }
exit $bad

# make test: the unit tests, then `signoff run` on each configuration in
# signoff/, then the pending list. Fails on a unit-test failure and on any
# verdict but SIGNOFF PASS or SIGNOFF OPEN (that is, on FAIL, ERROR or a
# missing verdict).
# the unit tests; their tcltest totals give the closing line
puts "+ tclsh tests/all.tcl"
set urc [catch {exec tclsh tests/all.tcl 2>@1} uout]
puts $uout
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $uout - ut up us uf]} {
    puts "unit tests: no tcltest totals in their output"; exit 1
}
file mkdir build
set fh [open build/test-summary.txt w]; puts $fh "unit: $up passed, $uf failed"; close $fh
if {$urc || $uf > 0} { puts "unit tests failed"; exit 1 }
# spice/wires.spice (the drawn wires' loads, which every whole-filter row
# simulates) must be what the extractions of this layout give
puts "+ tclsh scripts/wires.tcl check"
if {[catch {exec tclsh scripts/wires.tcl check 2>@1} wout]} { puts $wout; puts "spice/wires.spice or docs/wires.md is not up to date with the layout (make wires)"; exit 1 }
puts $wout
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
puts "unit: $up passed, $uf failed"
exit $bad

# make sim BENCH=x CORNER=y: one bench at one corner, through signoff sim.
lassign $argv bench corner
if {$bench eq "" || $corner eq ""} { puts stderr "usage: tclsh scripts/sim.tcl BENCH CORNER"; exit 2 }
set rc [catch {exec signoff sim signoff/volbiq.toml $bench --corner $corner >@stdout 2>@stderr}]
exit $rc

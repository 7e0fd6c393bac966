# logic: the trim register's self-checking bench and reset test in Icarus
# (benches/logic_tb.sv around rtl/volbiq_trim.sv and the discrete-time model
# model/volbiq.sv, with the model's design values model/nominal.params).
# Compiles with iverilog -g2012 and runs vvp in $SIGNOFF_DIR (or build/logic
# by hand: `make logic`); passes the bench's `name = number` lines through:
#   failures       failed checks of the bench (each also printed as FAIL: ...)
#   x_after_reset  unknown output bits (trim, out_z) or non-finite vout after reset
#   q_err_max_pct  worst Q reading against its code's expected Q (no row)
# Exits non-zero when compiling or simulating fails, or a figure or the
# bench's closing line is missing.
set root [pwd]
proc fail {msg} { puts stderr "logic: $msg"; exit 1 }

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build logic]
}
file mkdir $run
# logic_q.sv first: its `timescale (1ns/1ps) then holds for the register too
set sources [list benches/logic_q.sv rtl/volbiq_trim.sv model/volbiq.sv benches/logic_tb.sv]
set params model/nominal.params
foreach f [concat $sources [list $params]] {
    if {![file exists [file join $root $f]]} { fail "$f is missing" }
}
set vvp [file join $run logic.vvp]
file delete -force $vvp
set srcs [lmap f $sources { file join $root $f }]
if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$srcs > [file join $run compile.log] 2>@1} err]} {
    fail "iverilog failed (see [file join $run compile.log]): $err"
}
set rc [catch {exec vvp -n $vvp +volbiq_params=[file join $root $params] 2>@1} out]
set fh [open [file join $run logic.log] w]; puts $fh $out; close $fh
if {$rc} { fail "vvp failed (see [file join $run logic.log]): [lindex [split $out \n] end]" }
foreach line [split $out \n] {
    if {[string match FAIL:* $line]} { puts $line }
}
set figs [dict create]
foreach line [split $out \n] {
    if {[regexp {^(\w+) = (\S+)$} $line - k v]} {
        if {![string is double -strict $v]} { fail "$k is not a number: '$v'" }
        dict set figs $k $v
    }
}
foreach k {failures x_after_reset} {
    if {![dict exists $figs $k]} { fail "the bench printed no $k (see [file join $run logic.log])" }
}
if {[lsearch -exact [split $out \n] "logic_tb done"] < 0} { fail "the bench did not reach its end" }
dict for {k v} $figs { puts "$k = $v" }

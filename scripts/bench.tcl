# Shared pieces of the Volbiq command benches (ringing, trim, thd, noise):
# the signoff environment, the corner's capacitors read from the netlist and
# simulated, the whole filter's pins as the plan gives them, and an ngspice run
# that fails on any error. Sourced after scripts/measure.tcl.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# A SIGNOFF_* variable; a missing one is an error (a check that can't run fails).
proc bench::env {name {default ""}} {
    if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} { return $::env(SIGNOFF_$name) }
    if {$default ne ""} { return $default }
    error "bench: SIGNOFF_$name is not set (run through signoff)"
}

# The lines that every deck of a command bench starts with: the corner's header
# and the cells' netlists from signoff, then the SPICE levels of the project.
proc bench::preamble {title} {
    variable root
    set s "$title\n.include [bench::env HEADER]\n.include [bench::env NETLIST]\n"
    append s ".include $root/spice/biquad.spice\n.include $root/spice/volbiq.spice\n"
    return $s
}

# Runs ngspice on DECK (text) in folder DIR as NAME.sp; returns the log. A
# non-zero exit or a log line that voids the run (bench::bad_line) is an error.
proc bench::ngspice {dir name deck} {
    lindex [bench::ngspice_parallel $dir [list [list $name $deck]]] 0
}

# Reads 'name = number' from an ngspice log; missing or not a number fails.
proc bench::logval {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log - v] || ![string is double -strict $v]} {
        error "bench: no value for $name in the ngspice log"
    }
    return $v
}

# ---- the corner's capacitors ---------------------------------------------------
# Every cap_mim_m3_1 of sccore in the netlist that signoff gives, grouped by the
# branch its plates join; each distinct size simulated once (AC at 100 kHz) in
# the corner's models. Returns a dict ci1 ci2 cin cl1 cl2 cd0 ct0..ct3 (farads),
# cd0 being the 18 fixed sixteenth units and ctK trim bit K's units.
proc bench::netlist_caps {} {
    set fh [open [bench::env NETLIST]]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    set inside 0; set caps {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+sccore\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\.ends} $line]} { break }
        if {$inside && [regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s.*\mw\s*=\s*(\S+).*\ml\s*=\s*(\S+)} $line - a b w l]} {
            lappend caps [list [string tolower $a] [string tolower $b] $w $l]
        }
    }
    if {[llength $caps] == 0} { error "bench: no cap_mim_m3_1 in sccore in [bench::env NETLIST]" }
    return $caps
}
proc bench::corner_caps {dir} {
    set caps [bench::netlist_caps]
    set sizes [lsort -unique [lmap c $caps {list [lindex $c 2] [lindex $c 3]}]]
    set deck "caps of the corner\n.include [bench::env HEADER]\n"
    set i 0
    foreach s $sizes {
        lassign $s w l
        append deck "v$i n$i 0 dc 0 ac 1\nxc$i n$i 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
        incr i
    }
    append deck ".control\nset num_threads=1\nac lin 1 100k 100k\n"
    for {set j 0} {$j < $i} {incr j} { append deck "let c$j = -imag(i(v$j))/(2*pi*100e3)\nprint c$j\n" }
    append deck ".endc\n.end\n"
    set log [bench::ngspice $dir caps $deck]
    set j 0
    foreach s $sizes { set csize($s) [bench::logval $log c$j]; incr j }
    set out [dict create]
    foreach c $caps {
        lassign $c a b w l
        set pair [lsort [list $a $b]]
        switch -- $pair {
            {bp vg1} { set key ci1 }
            {lp vg2} { set key ci2 }
            {cin_l cin_r} { set key cin }
            {cl1_l cl1_r} { set key cl1 }
            {cl2_l cl2_r} { set key cl2 }
            {cd_l cd_r} { set key cd0 }
            {cd_r ct0} { set key ct0 }
            {cd_r ct1} { set key ct1 }
            {cd_r ct2} { set key ct2 }
            {cd_r ct3} { set key ct3 }
            default { error "bench: a capacitor of sccore joins $a and $b, which no branch names" }
        }
        if {![dict exists $out $key]} { dict set out $key 0.0 }
        dict set out $key [expr {[dict get $out $key] + $csize([list $w $l])}]
    }
    foreach key {ci1 ci2 cin cl1 cl2 cd0 ct0 ct1 ct2 ct3} {
        if {![dict exists $out $key]} { error "bench: sccore has no capacitor for $key" }
    }
    return $out
}
# The loop's capacitors (measure::ratios form) for a trim code.
proc bench::loop_caps {corner code} {
    set cd [dict get $corner cd0]
    foreach k {0 1 2 3} { if {($code >> $k) & 1} { set cd [expr {$cd + [dict get $corner ct$k]}] } }
    dict create ci1 [dict get $corner ci1] ci2 [dict get $corner ci2] cin [dict get $corner cin] \
        cl1 [dict get $corner cl1] cl2 [dict get $corner cl2] cd $cd
}

# ---- the whole filter's pins -------------------------------------------------------
# Sources as the plan's pin table: vdd; agnd = vdd/2 through 50 Ohm; clk CMOS
# 0..vdd with 2 ns edges through 100 Ohm, high (p1) for the first half period
# from t = 0; mode through 10 kOhm (release: power-down, then operate from 1 us); trim bits static; in through 1 kOhm from the
# source text INSRC (a node in_s); out loaded by the next stage's 1 pF.
proc bench::pins {vdd fclk mode code insrc} {
    set per [expr {1.0/$fclk}]
    set s "vdd vdd 0 $vdd\nvss vss 0 0\n"
    append s "vag agnd_s 0 [expr {$vdd/2.0}]\nrag agnd_s agnd 50\n"
    append s "vck clk_s 0 pulse(0 $vdd 0 2n 2n [expr {$per/2.0 - 2e-9}] $per)\nrck clk_s clk 100\n"
    switch -- $mode {
        operate { set mv $vdd }
        test    { set mv [expr {$vdd/2.0}] }
        pd      { set mv 0 }
        release { set mv "pwl(0 0 1u 0 1.1u $vdd)" }
        default { error "bench: mode $mode is not operate, test, pd or release" }
    }
    append s "vmode mode_s 0 $mv\nrmode mode_s mode 10k\n"
    foreach k {0 1 2 3} { append s "vt$k trim$k 0 [expr {(($code >> $k) & 1) ? $vdd : 0}]\n" }
    append s "$insrc\nrin in_s in 1k\n"
    append s "xdut vdd vss agnd in out clk mode trim0 trim1 trim2 trim3 volbiq\n"
    append s "cout out 0 1p\n"
    return $s
}

# The .control block of a whole-filter transient: one node saved, a time step
# of a fiftieth of a clock (at most a twentieth), to TSTOP; the node written to
# DIR/NAME.txt for bench::clocked.
proc bench::tran_control {dir name node per tstop} {
    set s ".control\nset num_threads=1\nsave $node\n"
    append s [format "tran %.4g %.6g 0 %.4g\n" [expr {$per/50}] $tstop [expr {$per/20}]]
    append s "wrdata [file join $dir $name.txt] $node\n.endc\n.end\n"
}
# The node that bench::tran_control wrote, once a clock: N samples from T0,
# PER apart.
proc bench::clocked {dir name per t0 n} {
    lassign [measure::read_columns [file join $dir $name.txt] 2] t y
    measure::sample $t $y $t0 $per $n
}

# .ic lines for a state (bp, lp relative to agnd) at the start of a p1, with
# both summing nodes at agnd.
proc bench::ic {vdd bp lp} {
    set ag [expr {$vdd/2.0}]
    format ".ic v(xdut.bp)=%.6f v(xdut.lp)=%.6f v(xdut.xbq.vg1)=%.6f v(xdut.xbq.vg2)=%.6f\n" \
        [expr {$ag + $bp}] [expr {$ag + $lp}] $ag $ag
}

# .nodeset on the bias so that the operating point cannot rest at the beta
# multiplier's zero-current state: its PMOS gate pb about 1.2 V below vdd and
# its NMOS gate nb at 0.74 V (the operating point at tt, 1.62 V). PATH is the
# bias instance's hierarchical name.
proc bench::nodeset {vdd {path xdut.xbias}} {
    format ".nodeset v(%s.pb)=%.3f v(%s.nb)=0.74\n" $path [expr {$vdd - 1.2}] $path
}

# A line of an ngspice log that voids the run: an error, a model that is not
# found, a singular matrix, a time step too small, a failed measure, or an
# operating point that only a transient found (the kit notes: latches are then
# left wherever it fell). A gmin stepping that fails before another completes
# is not one.
proc bench::bad_line {line} {
    if {[regexp -nocase {^\s*(error|fatal)\M} $line]} { return 1 }
    if {[regexp {could not find|singular matrix|[Tt]imestep too small|Transient op|source stepping failed|measure.*failed|meas.*failed} $line]} { return 1 }
    return 0
}

# Runs several decks at once (one ngspice thread each), each {name deck}; returns
# the logs in order. Each run is a pipeline whose close waits for it and raises
# its non-zero exit; any failure fails the lot.
proc bench::ngspice_parallel {dir jobs} {
    set chans {}
    foreach j $jobs {
        lassign $j name deck
        set sp [file join $dir $name.sp]
        set fh [open $sp w]; puts -nonewline $fh $deck; close $fh
        lappend chans [open "|ngspice -b $sp 2>@1" r]
    }
    # read each to its end (the others run meanwhile), keep it as the log
    set bad ""
    foreach ch $chans j $jobs {
        set text [read $ch]
        set fh [open [file join $dir [lindex $j 0].log] w]; puts -nonewline $fh $text; close $fh
        if {[catch {close $ch} msg]} { append bad "[lindex $j 0]: $msg; " }
    }
    if {$bad ne ""} { error "bench: ngspice failed: $bad" }
    set logs {}
    foreach j $jobs {
        set log [file join $dir [lindex $j 0].log]
        set fh [open $log]; set text [read $fh]; close $fh
        foreach line [split $text \n] {
            if {[bench::bad_line $line]} {
                error "bench: ngspice on [lindex $j 0]: $line (see $log)"
            }
        }
        lappend logs $text
    }
    return $logs
}

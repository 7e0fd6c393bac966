# Shared pieces of the Volbiq command benches (ringing, trim, thd, noise, ratios):
# the signoff environment, the corner's capacitors simulated from sccore in the
# netlist that signoff gives, the whole filter's pins as the plan gives them, and an ngspice run
# that fails on any error. Sourced after scripts/measure.tcl.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # 1 when the netlist is the drawn macro's (signoff/volbiq_macro.toml): a
    # bench given the argument `macro` (bench::level) sets it.
    variable macro 0
    # the tester's readings' step ceiling at 1 MHz (bench::tran_control)
    variable tester_ceiling 10e-9
}

# A bench's arguments: none (the levels of spice/ over the leaves' netlists)
# or `macro` (the extracted macro alone); anything else fails.
proc bench::level {argv} {
    variable macro
    switch -- $argv {
        ""      { set macro 0 }
        "macro" { set macro 1 }
        default { error "bench: argument '$argv' is not `macro` or nothing" }
    }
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
    variable macro
    set s "$title\n.include [bench::env HEADER]\n.include [bench::env NETLIST]\n"
    # the drawn macro's netlist is the whole volbiq, its wires drawn (design review M1)
    if {$macro} { return $s }
    append s ".include $root/spice/wires.spice\n.include $root/spice/biquad.spice\n.include $root/spice/volbiq.spice\n"
    return $s
}

# Runs ngspice on DECK (text) in folder DIR as NAME.sp; returns the log. A
# non-zero exit or a log line that voids the run (bench::bad_line) is an error.
proc bench::ngspice {dir name deck} {
    lindex [bench::ngspice_runs $dir [list [list $name $deck]]] 0
}

# Reads 'name = number' from an ngspice log; missing or not a number fails.
proc bench::logval {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log - v] || ![string is double -strict $v]} {
        error "bench: no value for $name in the ngspice log"
    }
    return $v
}

# The clock ratio of a run: SIGNOFF_RATIO (a row's `at`), 0 when unset. 0 is
# ratio low (f0 = fclk/50.27), 1 ratio high (f0 = fclk/25.13; architecture
# section 10); anything else fails.
proc bench::ratio {} {
    set r 0
    if {[info exists ::env(SIGNOFF_RATIO)] && $::env(SIGNOFF_RATIO) ne ""} { set r $::env(SIGNOFF_RATIO) }
    if {![string is double -strict $r] || ($r != 0 && $r != 1)} { error "bench: ratio $r is not 0 (low) or 1 (high)" }
    expr {int($r)}
}
# f0's divisor of the clock at a ratio: 16 pi (50.27) low, 8 pi (25.13) high.
proc bench::f0_div {ratio} {
    if {$ratio == 0} { return 50.27 }
    if {$ratio == 1} { return 25.13 }
    error "bench: ratio $ratio is not 0 (low) or 1 (high)"
}

# ---- the corner's capacitors ---------------------------------------------------
# The branch capacitances of sccore as the loop sees them, from a simulation of
# the netlist that signoff gives (schematic or extracted: no netlist is parsed,
# so Magic's l-before-w lines, shorted dummy MIMs and C lines all count as they
# are; design review P2). One copy of sccore with its clock inputs at static
# levels, vg1 and vg2 held at agnd by 0 V sources, and one of in, bp, lp driven
# by an AC source (the others at agnd); the charge into each virtual ground is
# imag(i)/(2 pi f) of the current into its 0 V source at 100 kHz (the
# switches' Ron Cs pole is near 20 MHz). Two sets of static levels:
#   X: p1 and p1e on (p2, p2e off): A's branches join their sources to vg1, Cl1
#      samples bp with its right plate at agnd;
#   Y: p1 and p2e on (p2, p1e off): Cl1 joins bp to vg2, A's right plates sit
#      at agnd.
# Read: ci1 = bp->vg1 (Y); cd_K = bp->vg1 (X, code K) - ci1; cin = in->vg1 (X);
# cl2 = lp->vg1 (X) - lp->vg1 (Y); ci2 = lp->vg2 (X); cl1 = bp->vg2 (Y) -
# bp->vg2 (X); the cross couplings (review P5) cx_lp_vg1 = lp->vg1 (Y) and
# cx_bp_vg2 = bp->vg2 (X). The levels and the drive are changed by `alter`
# between AC runs (one copy: each copy of the array costs seconds of subcircuit
# expansion). The ratio pin sits at RATIO (default: bench::ratio), so at ratio
# high every branch reads with its added capacitor. Returns a dict of these
# (farads), cd_0..cd_15.
proc bench::core_caps {dir {ratio {}}} {
    if {$ratio eq {}} { set ratio [bench::ratio] }
    if {$ratio != 0 && $ratio != 1} { error "bench: ratio $ratio is not 0 (low) or 1 (high)" }
    set vdd [bench::env VDD]
    set deck "capacitances of sccore at the corner\n.include [bench::env HEADER]\n.include [bench::env NETLIST]\n"
    append deck "vdd vdd 0 $vdd\nvss vss 0 0\nvag agnd 0 [expr {$vdd/2.0}]\n"
    set clocks {p1 p1b p2 p2b p1e p1eb p2e p2eb}
    set lv(X) {1 0 0 1 1 0 0 1}
    set lv(Y) {1 0 0 1 0 1 1 0}
    # the sources start at the first run's levels (X, code 0), so that no
    # node floats in whatever operating point ngspice solves before the runs
    foreach p $clocks l $lv(X) { append deck "v$p $p 0 [expr {$l ? $vdd : 0}]\n" }
    foreach k {0 1 2 3} { append deck "vt$k t$k 0 0\n" }
    append deck "vrt rt 0 [expr {$ratio ? $vdd : 0}]\n"
    foreach p {in bp lp} { append deck "vd$p $p agnd dc 0 ac 0\n" }
    append deck "vg1 g1 agnd 0\nvg2 g2 agnd 0\n"
    append deck "xc vdd vss agnd in bp lp g1 g2 [join $clocks] t0 t1 t2 t3 rt sccore\n"
    append deck ".control\nset num_threads=1\n"
    # name, levels of p1 p1b p2 p2b p1e p1eb p2e p2eb, drive, code
    set runs {}
    for {set code 0} {$code < 16} {incr code} { lappend runs [list xbp$code X bp $code] }
    lappend runs {xlp X lp 8} {xin X in 8} {ybp Y bp 8} {ylp Y lp 8}
    foreach r $runs {
        lassign $r name cfg drive code
        foreach p $clocks l $lv($cfg) { append deck "alter v$p = [expr {$l ? $vdd : 0}]\n" }
        foreach k {0 1 2 3} { append deck "alter vt$k = [expr {(($code >> $k) & 1) ? $vdd : 0}]\n" }
        foreach p {in bp lp} { append deck "alter @vd$p\[acmag\] = [expr {$p eq $drive ? 1 : 0}]\n" }
        append deck "ac lin 1 100k 100k\n"
        foreach g {1 2} { append deck "let c${g}_$name = imag(i(vg$g))/(2*pi*100e3)\nprint c${g}_$name\n" }
    }
    append deck ".endc\n.end\n"
    set log [bench::ngspice $dir core_caps $deck]
    foreach r $runs {
        set name [lindex $r 0]
        foreach g {1 2} { set c($g,$name) [bench::logval $log c${g}_$name] }
    }
    set out [dict create ci1 $c(1,ybp) ci2 $c(2,xlp) cin $c(1,xin) \
        cl1 [expr {$c(2,ybp) - $c(2,xbp8)}] cl2 [expr {$c(1,xlp) - $c(1,ylp)}] \
        cx_lp_vg1 $c(1,ylp) cx_bp_vg2 $c(2,xbp8)]
    for {set code 0} {$code < 16} {incr code} { dict set out cd_$code [expr {$c(1,xbp$code) - $c(1,ybp)}] }
    return $out
}

# The loop's capacitors (measure::ratios form) for a trim code, from
# bench::core_caps.
proc bench::loop_caps {corner code} {
    if {![dict exists $corner cd_$code]} { error "bench: no damping capacitance for code $code" }
    dict create ci1 [dict get $corner ci1] ci2 [dict get $corner ci2] cin [dict get $corner cin] \
        cl1 [dict get $corner cl1] cl2 [dict get $corner cl2] cd [dict get $corner cd_$code]
}

# ---- the whole filter's pins -------------------------------------------------------
# Sources as the plan's pin table: vdd; agnd = vdd/2 through 50 Ohm; clk CMOS
# 0..vdd with 2 ns edges through 100 Ohm, high (p1) for the first half period
# from t = 0; mode through 10 kOhm (release: power-down, then operate from 1 us); trim bits static; in through 1 kOhm from the
# source text INSRC (a node in_s); out loaded by the next stage's 1 pF; the
# ratio pin static at RATIO (0 low, 1 high).
proc bench::pins {vdd fclk mode code insrc {ratio 0}} {
    if {$ratio != 0 && $ratio != 1} { error "bench: ratio $ratio is not 0 (low) or 1 (high)" }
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
    append s "vrt ratio 0 [expr {$ratio ? $vdd : 0}]\n"
    append s "$insrc\nrin in_s in 1k\n"
    append s "xdut vdd vss agnd in out clk mode trim0 trim1 trim2 trim3 ratio volbiq\n"
    append s "cout out 0 1p\n"
    return $s
}

# The .control block of a whole-filter transient: one node saved, a time step
# of a fiftieth of a clock, to TSTOP; the node written to DIR/NAME.txt for
# bench::clocked. The integration rule is the configuration's trapezoidal
# rule damped by xmu 0.3 (signoff/volbiq.toml [spice]). The step ceiling is a
# fiftieth of a clock, and 20 ns at clocks faster than 100 kHz (1 MHz); at
# slower clocks (50 kHz: 400 ns) the deck sets reltol back to ngspice's
# default 1e-3 (a later .option overrides the configuration's 3e-4; 29 % less
# CPU time a 50 kHz cycle). A guard source whose only element is itself puts
# breakpoints one and half a ceiling before each clock edge (bench::pins'
# clock starts its edges at 0 and half a period), none on the clock's own:
# the step onto an edge then comes from a breakpoint by ngspice's short
# steps, never as the small remainder of a full step, which put lone jumps
# into records. docs/failures.md, "The second clock ratio", holds what each
# setting cured and what was tried.
# CAP is that ceiling at clocks faster than 100 kHz: 20 ns, and 10 ns for the
# tester's readings (bench::tester_deck, benches/trimproc.tcl): with the macro's
# drawn wires and the op-amp's flat extraction, the clean-clone run of c97d1a3
# read one trim reading at ss_cold (code 5, 1 MHz) with a state jump of
# 0.58 mV at a clock edge (trim_fit 127.4 uV, its Q 5.1131 against 5.1370),
# which a 10 ns ceiling removes (0.034 uV; docs/failures.md, "A trim reading's
# state jump").
proc bench::tran_control {dir name node per tstop {cap 20e-9}} {
    set tmax [expr {$per/50.0}]
    set opt ""
    if {$per < 10e-6} { set tmax [expr {min($tmax, $cap)}] } else { set opt ".option reltol=1e-3\n" }
    set s [format "vguard guard 0 pulse(0 1 %.6g %.4g %.4g %.6g %.6g)\n" \
        [expr {$per/2.0 - $tmax}] [expr {$tmax/2.0}] [expr {$tmax/2.0}] [expr {$per/2.0 - $tmax/2.0}] $per]
    append s $opt
    append s ".control\nset num_threads=1\nsave $node\n"
    append s [format "tran %.4g %.6g 0 %.4g\n" [expr {$per/50}] $tstop $tmax]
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
# In the drawn macro the four nets are labelled in its top cell.
proc bench::ic {vdd bp lp} {
    variable macro
    set ag [expr {$vdd/2.0}]
    set vg [expr {$macro ? "xdut" : "xdut.xbq"}]
    format ".ic v(xdut.bp)=%.6f v(xdut.lp)=%.6f v($vg.vg1)=%.6f v($vg.vg2)=%.6f\n" \
        [expr {$ag + $bp}] [expr {$ag + $lp}] $ag $ag
}

# .nodeset on the bias so that the operating point cannot rest at the beta
# multiplier's zero-current state: its PMOS gate pb about 1.2 V below vdd and
# its NMOS gate nb at 0.74 V (the operating point at tt, 1.62 V). PATH is the
# bias instance's hierarchical name; in the drawn macro pb and nb are labelled
# in its top cell (path xdut).
proc bench::nodeset {vdd {path ""}} {
    variable macro
    if {$path eq ""} { set path [expr {$macro ? "xdut" : "xdut.xbias"}] }
    format ".nodeset v(%s.pb)=%.3f v(%s.nb)=0.74\n" $path [expr {$vdd - 1.2}] $path
}

# ---- the tester's reading (benches trim and model) -----------------------------------
# One run of a reading in test mode: DC level DC at in (against agnd) with the
# tone XAMP cos(W n) (W radians a clock: 2 pi/50.27 at ratio low, 2 pi/25.13
# at ratio high), code CODE, at VDD, TEMP, FCLK, the ratio pin at RATIO; NCYC
# cycles (NCYC + 1 simulated) from the z-domain steady state of the corner's
# capacitors CORNER (bench::core_caps at that ratio) and the code (review R5),
# out written to DIR/NAME.txt. Returns {NAME deck} for bench::ngspice_runs.
proc bench::tester_deck {dir corner name vdd temp fclk code dc xamp w ncyc {ratio 0}} {
    set per [expr {1.0/$fclk}]
    # in[n] taken at the end of p1, half a period into cycle n
    set st [measure::steady [bench::loop_caps $corner $code] $dc $xamp [expr {$w*0.5}] $w]
    set insrc [format "vin in_s 0 sin(%.6f %.6f %.6g 0 0 90)" [expr {$vdd/2 + $dc}] $xamp [expr {$fclk*$w/(2.0*acos(-1.0))}]]
    set deck [bench::preamble "tester's reading $name: code $code, ratio $ratio, $fclk Hz, $vdd V, $temp C, in at agnd $dc V"]
    append deck ".temp $temp\n"
    append deck [bench::pins $vdd $fclk test $code $insrc $ratio]
    append deck [bench::ic $vdd [dict get $st bp] [dict get $st lp]]
    append deck [bench::nodeset $vdd]
    append deck [bench::tran_control $dir $name v(out) $per [expr {($ncyc+1)*$per}] $bench::tester_ceiling]
    list $name $deck
}
# lp once a clock from run NAME, the first SKIP of NCYC cycles dropped: lp[n]
# is held through p1 of cycle n+1, so it is sampled just before clk falls.
proc bench::tester_samples {dir name fclk ncyc skip} {
    set per [expr {1.0/$fclk}]
    bench::clocked $dir $name $per [expr {($skip + 1)*$per + 0.45*$per}] [expr {$ncyc - $skip}]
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

# Runs several decks one after another (one ngspice thread, one run at a
# time: signoff already runs as many benches at once as the machine has
# cores), each {name deck}; returns the logs in order. Each run is a pipeline
# whose close waits for it and raises its non-zero exit; any failure fails
# the lot. Started at once here (as they were), the runs kept a load average
# of 17-19 on the 8 cores in the clean-clone CI run of b771ea7, and the run
# of f68b076 took 10,660 CPU-s against the budget of 10,000: a 76-cycle deck
# at 1 MHz costs 19.1 CPU-s alone, 29-32 with 8 at once and 46 with 16.
proc bench::ngspice_runs {dir jobs} {
    set bad ""
    foreach j $jobs {
        lassign $j name deck
        set sp [file join $dir $name.sp]
        set fh [open $sp w]; puts -nonewline $fh $deck; close $fh
        set ch [open "|ngspice -b $sp 2>@1" r]
        set text [read $ch]
        set fh [open [file join $dir $name.log] w]; puts -nonewline $fh $text; close $fh
        if {[catch {close $ch} msg]} { append bad "$name: $msg; " }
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

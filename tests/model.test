# Unit tests of the discrete-time model (model/volbiq.sv, run in Icarus by
# model/volbiq_tb.sv) and of the op-amp table it takes (measure::opamp_table).
# Known answers: the step response's pole (measure::polefit) against the roots
# of the z-domain characteristic polynomial of the loop with each integrator's
# leak and gain error,
#     alpha gamma z^2 - (alpha beta + beta gamma - k1 k2) z + beta^2 = 0,
#     alpha = 1 + a + sA a + kd, beta = 1 + a, gamma = 1 + a + sB a, a = 1/A0,
# (with A0 infinite: (1 + kd) z^2 - (2 + kd - k^2) z + 1 = 0), at code 8 with
# A0 infinite and 1000, at ratio low (k = 8/64) and at ratio high (the design's
# doubled branches: Cin 4, Cl1 and Cl2 16.125, Cd (37 + 2 code)/16 units
# against CI 64: k = 0.252, f0 = fclk/25.19); three deliberate bugs applied to
# a copy of the model (tests/cases/model/*.patch: a factor-of-2 slip in a
# ratio, the damping's sign swapped, ratio high's added Cl2 not switched in),
# which the same comparison must refuse; the lp DC gain -Cin/Cl2 at each
# ratio; a missing parameter file, a missing key, a ratio-high set with a key
# missing, and a run at ratio high on a file without that set, which must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# under build/, never the project's model/ (run from the root on its own,
# tcltest's temporary directory is the root, and this folder is deleted at the end)
set tmp [file join $root build tests model_test]
file mkdir $tmp
set pi [expr {acos(-1.0)}]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# The design's capacitors in units of 0.133 pF at each ratio: CI, Cin, Cl and
# Cd = (D0 + DC code)/16 (ratio high: each branch with its added capacitor).
set design(0) {ci 64 cin 2 cl 8 d0 18 dc 1}
set design(1) {ci 64 cin 4 cl 16.125 d0 37 dc 2}

# A parameter file of the design values with the given op-amp gain and no
# settling error, both ratios' sets unless R1 is 0; KEEP_OUT drops one key.
proc params {name a0 {keep_out ""} {r1 1}} {
    global tmp design
    set cu 0.133e-12
    set f [file join $tmp $name.params]
    set fh [open $f w]
    puts $fh "# test parameters"
    foreach k {vdd a0_a a0_b} v [list 1.8 $a0 $a0] { if {$k ne $keep_out} { puts $fh "$k $v" } }
    foreach r [expr {$r1 ? {0 1} : {0}}] {
        set sfx [expr {$r ? "_r1" : ""}]
        dict with design($r) {
            set keys [list ci1 $ci ci2 $ci cin $cin cl1 $cl cl2 $cl]
            for {set c 0} {$c < 16} {incr c} { lappend keys cd_$c [expr {($d0 + $dc*$c)/16.0}] }
        }
        foreach {k u} $keys { if {"$k$sfx" ne $keep_out} { puts $fh "$k$sfx [expr {$u*$cu}]" } }
        foreach k {cx_lp_vg1 cx_bp_vg2 tau_a tau_b} { if {"$k$sfx" ne $keep_out} { puts $fh "$k$sfx 0" } }
    }
    close $fh
    return $f
}

# Compiles model source SRC with the run bench; returns the vvp file.
proc build {name src} {
    global tmp root
    set out [file join $tmp $name.vvp]
    exec iverilog -g2012 -o $out $src [file join $root model volbiq_tb.sv] 2>@1
    return $out
}

# Model source with a deliberate bug: PATCH applied to a copy of model/volbiq.sv.
proc mutant {name patch} {
    global tmp root
    set d [file join $tmp $name]
    file delete -force $d
    file mkdir [file join $d model]
    file copy [file join $root model volbiq.sv] [file join $d model volbiq.sv]
    exec patch -s -p1 -d $d -i [file join $root tests cases model $patch] 2>@1
    file join $d model volbiq.sv
}

# bp once a clock after a 10 mV step at in (operate, code CODE, ratio RATIO,
# 1 MHz), from a state at agnd; samples 3..252.
proc step_bp {vvp params {code 8} {ratio 0}} {
    global tmp
    set rec [file join $tmp step.txt]
    file delete $rec
    exec vvp -n $vvp +volbiq_params=$params +vdd=1.8 +fclk=1e6 +mode=operate +code=$code +ratio=$ratio +dc=0.01 +ncyc=253 +record=$rec 2>@1
    set y {}
    set fh [open $rec]
    foreach line [lrange [split [string trim [read $fh]] \n] 3 end] { lappend y [lindex $line 1] }
    close $fh
    return $y
}

# The pole of the loop from its characteristic polynomial: f0/fclk and pole Q
# as measure::polefit defines them, from the design's capacitors at RATIO.
proc zpole {a0 code {ratio 0}} {
    global design
    dict with design($ratio) {
        set k   [expr {double($cl)/$ci}]
        set kd  [expr {($d0 + $dc*$code)/16.0/$ci}]
        set sA  [expr {($cin + $cl + ($d0 + $dc*$code)/16.0)/$ci}]
        set sB  $k
    }
    set a [expr {1.0/$a0}]
    set al [expr {1 + $a + $sA*$a + $kd}]
    set be [expr {1 + $a}]
    set ga [expr {1 + $a + $sB*$a}]
    set A [expr {$al*$ga}]; set B [expr {-($al*$be + $be*$ga - $k*$k)}]; set C [expr {$be*$be}]
    set re [expr {-$B/(2*$A)}]; set im [expr {sqrt(4*$A*$C - $B*$B)/(2*$A)}]
    set lnr [expr {log(hypot($re, $im))}]
    set wn [expr {hypot($lnr, atan2($im, $re))}]
    list [expr {$wn/(2*acos(-1.0))}] [expr {$wn/(-2.0*$lnr)}]
}

# The comparison the tests make: 1 when the model's pole is within 0.02 % (f0)
# and 0.1 % (Q) of the polynomial's, 0 otherwise (a model whose loop grows or
# does not ring fails the fit: 0).
proc agrees {vvp a0 code {ratio 0}} {
    lassign [zpole $a0 $code $ratio] f q
    if {[catch {measure::polefit [step_bp $vvp [params p$a0 $a0] $code $ratio]} d]} { return 0 }
    expr {abs([dict get $d f0_fs]/$f - 1) < 2e-4 && abs([dict get $d q]/$q - 1) < 1e-3}
}

set good [build good [file join $root model volbiq.sv]]

test model-1 {code 8, A0 infinite: f0 = fclk/50.55 and the pole Q of (1 + kd) z^2 - (2 + kd - k^2) z + 1} -body {
    set d [measure::polefit [step_bp $good [params inf 1e30]]]
    list [near [expr {1.0/[dict get $d f0_fs]}] 50.549 0.01] [near [dict get $d q] 4.9573 0.002] [agrees $good 1e30 8]
} -result {1 1 1}
test model-2 {code 8, A0 = 1000: the leak and gain error move Q by about -12/A0, as the polynomial says} -body {
    set di [measure::polefit [step_bp $good [params inf 1e30]]]
    set d [measure::polefit [step_bp $good [params k1 1000]]]
    set dq [expr {([dict get $d q]/[dict get $di q] - 1)*100}]
    list [agrees $good 1000 8] [expr {$dq > -1.4 && $dq < -1.0}]
} -result {1 1}
test model-3 {codes 0 and 15 against the polynomial (the code reaches the damping)} -body {
    list [agrees $good 1e30 0] [agrees $good 1e30 15]
} -result {1 1}
test model-4 {a factor-of-2 slip in the ratio Cl2/CI1 (deliberate bug) is refused} -body {
    agrees [build slip [mutant slip ratio_slip.patch]] 1e30 8
} -result 0
test model-5 {the damping's sign swapped (deliberate bug) is refused} -body {
    agrees [build sign [mutant sign damping_sign.patch]] 1e30 8
} -result 0
test model-6 {a missing parameter file fails} -body {
    exec vvp -n $good +volbiq_params=[file join $tmp none.params] +vdd=1.8 +fclk=1e6 +mode=operate +code=8 +ncyc=5 +record=[file join $tmp x.txt] 2>@1
} -returnCodes error -match glob -result {*cannot open parameter file*}
test model-7 {a missing key fails and is named} -body {
    exec vvp -n $good +volbiq_params=[params nocd 1e30 cd_3] +vdd=1.8 +fclk=1e6 +mode=operate +code=8 +ncyc=5 +record=[file join $tmp x.txt] 2>@1
} -returnCodes error -match glob -result {*missing*cd_3*}
test model-8 {test mode puts lp on the pin, operate bp: the lp DC gain is -Cin/Cl2} -body {
    set rec [file join $tmp dc.txt]
    exec vvp -n $good +volbiq_params=[params inf 1e30] +vdd=1.8 +fclk=1e6 +mode=test +code=8 +dc=0.04 +ncyc=2000 +record=$rec 2>@1
    set fh [open $rec]; set last [lindex [split [string trim [read $fh]] \n] end]; close $fh
    lassign $last n bp lp out
    list [near $out $lp 1e-12] [near [expr {($lp - 0.9)/0.04}] -0.25 1e-4] [near $bp 0.9 1e-6]
} -result {1 1 1}

# ---- ratio high ------------------------------------------------------------------
test model-9 {ratio high, code 8, A0 infinite: f0 = fclk/25.19 (k = 16.125/64), the pole of the doubled-k polynomial} -body {
    set d [measure::polefit [step_bp $good [params inf 1e30] 8 1]]
    list [near [expr {1.0/[dict get $d f0_fs]}] 25.1904 0.005] [near [dict get $d q] 4.9428 0.002] [agrees $good 1e30 8 1]
} -result {1 1 1}
test model-10 {ratio high at A0 = 1000 and codes 0 and 15 against the polynomial} -body {
    list [agrees $good 1000 8 1] [agrees $good 1e30 0 1] [agrees $good 1e30 15 1]
} -result {1 1 1}
test model-11 {the ratio pin reaches the loop: ratio low's pole is refused at ratio high and the other way round} -body {
    lassign [zpole 1e30 8 0] f0lo
    lassign [zpole 1e30 8 1] f0hi
    set dlo [measure::polefit [step_bp $good [params inf 1e30] 8 0]]
    set dhi [measure::polefit [step_bp $good [params inf 1e30] 8 1]]
    list [expr {abs([dict get $dhi f0_fs]/$f0lo - 1) > 0.5}] [expr {abs([dict get $dlo f0_fs]/$f0hi - 1) > 0.3}]
} -result {1 1}
test model-12 {ratio high's added Cl2 left out of the transfer (deliberate bug) is refused at ratio high, passes at ratio low} -body {
    set m [build cl2r1 [mutant cl2r1 ratio_cl2_unswitched.patch]]
    list [agrees $m 1e30 8 1] [agrees $m 1e30 8 0]
} -result {0 1}
test model-13 {a run at ratio high on a file without ratio high's set fails} -body {
    exec vvp -n $good +volbiq_params=[params lowonly 1e30 "" 0] +vdd=1.8 +fclk=1e6 +mode=operate +code=8 +ratio=1 +ncyc=5 +record=[file join $tmp x.txt] 2>@1
} -returnCodes error -match glob -result {*no ratio-high set*}
test model-14 {ratio low runs on a file without ratio high's set} -body {
    set rec [file join $tmp lo.txt]
    exec vvp -n $good +volbiq_params=[params lowonly 1e30 "" 0] +vdd=1.8 +fclk=1e6 +mode=operate +code=8 +ncyc=5 +record=$rec 2>@1
    file exists $rec
} -result 1
test model-15 {a ratio-high set with a key missing fails and is named} -body {
    exec vvp -n $good +volbiq_params=[params nocl1r1 1e30 cl1_r1] +vdd=1.8 +fclk=1e6 +mode=operate +code=8 +ncyc=5 +record=[file join $tmp x.txt] 2>@1
} -returnCodes error -match glob -result {*missing*cl1_r1*}
test model-17 {ratio high, test mode: the lp DC gain is ratio high's -Cin/Cl2 = -4/16.125 (Cin switched with the pin)} -body {
    set rec [file join $tmp dc1.txt]
    exec vvp -n $good +volbiq_params=[params inf 1e30] +vdd=1.8 +fclk=1e6 +mode=test +code=8 +ratio=1 +dc=0.04 +ncyc=1000 +record=$rec 2>@1
    set fh [open $rec]; set last [lindex [split [string trim [read $fh]] \n] end]; close $fh
    lassign $last n bp lp out
    list [near $out $lp 1e-12] [near [expr {($lp - 0.9)/0.04}] [expr {-4.0/16.125}] 1e-4] [near $bp 0.9 1e-6]
} -result {1 1 1}
test model-16 {a ratio other than 0 or 1 fails} -body {
    exec vvp -n $good +volbiq_params=[params inf 1e30] +vdd=1.8 +fclk=1e6 +mode=operate +code=8 +ratio=2 +ncyc=5 +record=[file join $tmp x.txt] 2>@1
} -returnCodes error -match glob -result {*ratio 2 is not*}

# ---- measure::opamp_table ----------------------------------------------------------
# a linear op-amp of gain 1000 and a 3 mV offset, swept rail to rail
proc linear_sweep {a0 off} {
    set vo {}; set vg {}
    for {set i 0} {$i <= 360} {incr i} {
        set o [expr {$i*0.005}]
        lappend vo $o; lappend vg [expr {0.9 + $off - ($o - 0.9)/$a0}]
    }
    list $vo $vg
}
test optable-1 {A0 and the offset-free table of a linear op-amp} -body {
    lassign [linear_sweep 1000.0 0.003] vo vg
    set t [measure::opamp_table $vo $vg 1.8]
    set tab [dict get $t table]
    set ok 1
    foreach {v e} $tab { if {abs($e + $v/1000.0) > 1e-9} { set ok 0 } }
    list [near [dict get $t a0] 1000.0 0.01] $ok [expr {[lindex $tab 0] >= -0.85 && [lindex $tab end-1] <= 0.85}]
} -result {1 1 1}
test optable-2 {the sweep's order does not matter} -body {
    lassign [linear_sweep 2000.0 -0.002] vo vg
    set t [measure::opamp_table [lreverse $vo] [lreverse $vg] 1.8]
    near [dict get $t a0] 2000.0 0.05
} -result 1
test optable-3 {the columns swapped (a summing node that rises with the output) fail} -body {
    lassign [linear_sweep 1000.0 0.0] vo vg
    set vg2 {}
    foreach g $vg { lappend vg2 [expr {1.8 - $g}] }
    measure::opamp_table $vo $vg2 1.8
} -returnCodes error -match glob -result {*not an inverting gain*}
test optable-4 {a garbled value, or lists of unequal length, fail} -body {
    list [catch {measure::opamp_table {0.1 0.9 x} {0.9 0.9 0.9} 1.8}] [catch {measure::opamp_table {0.1 0.9} {0.9} 1.8}]
} -result {1 1}
test optable-5 {an output that never crosses agnd fails} -body {
    measure::opamp_table {0.1 0.2 0.3 0.4} {0.9 0.89 0.88 0.87} 1.8
} -returnCodes error -match glob -result {*never crosses agnd*}

file delete -force $tmp
cleanupTests

# Unit tests of scripts/measure.tcl: known answers tight enough to catch a
# factor of 2, a swapped edge or sign; both orders where one is picked; missing
# and garbled input, which must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set pi [expr {acos(-1.0)}]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# A record of the natural-frequency pole pair f0_fs, Q: y[n] = c + A r^n cos(th n + ph).
proc ringing {f0_fs q c a ph n} {
    set wn [expr {2*acos(-1.0)*$f0_fs}]
    set sig [expr {$wn/(2.0*$q)}]
    set th [expr {sqrt($wn*$wn - $sig*$sig)}]
    set y {}
    for {set i 0} {$i < $n} {incr i} { lappend y [expr {$c + $a*exp(-$sig*$i)*cos($th*$i + $ph)}] }
    return $y
}
# nominal capacitors in units of Cu (code 8: Cd = 26/16)
set caps [dict create ci1 64 ci2 64 cin 2 cl1 8 cl2 8 cd [expr {26/16.0}]]

test polefit-1 {natural frequency and Q of a damped sine with an offset} -body {
    set d [measure::polefit [ringing [expr {1/50.27}] 5.0 0.9 0.05 0.3 250]]
    list [near [dict get $d f0_fs] [expr {1/50.27}] [expr {1e-4/50.27}]] \
         [near [dict get $d q] 5.0 0.005] [near [dict get $d final] 0.9 1e-6]
} -result {1 1 1}
test polefit-2 {the damped frequency (0.5% low) is not what it returns} -body {
    set d [measure::polefit [ringing 0.02 5.0 0.0 0.1 0.0 250]]
    set fd [expr {0.02*sqrt(1 - 1/100.0)}]
    expr {abs([dict get $d f0_fs] - $fd) > 0.004*0.02}
} -result 1
test polefit-3 {too few samples fail} -body { measure::polefit {1 2 3} } -returnCodes error -match glob -result {*at least 8*}
test polefit-4 {a decay with no ringing fails} -body {
    set y {}; for {set i 0} {$i < 50} {incr i} { lappend y [expr {exp(-0.1*$i) + 0.5*exp(-0.02*$i)}] }
    measure::polefit $y
} -returnCodes error -match glob -result {*real poles*}
test polefit-5 {a growing ringing fails} -body {
    measure::polefit [ringing 0.02 -5.0 0 0.1 0 100]
} -returnCodes error -match glob -result {*growing*}

test steady-1 {steady state against a long run of the z-domain loop} -body {
    set w [expr {2*$pi/50.0}]; set x 0.3; set dc 0.1; set phi 0.7
    set in {}
    for {set n -6000} {$n < 0} {incr n} { lappend in [expr {$dc + $x*cos($w*$n + $phi)}] }
    lassign [measure::runloop $caps 0.0 0.0 $in] bp lp
    set s [measure::steady $caps $dc $x $phi $w]
    list [near [lindex $bp end] [dict get $s bp] 1e-9] [near [lindex $lp end] [dict get $s lp] 1e-9]
} -result {1 1}
test steady-2 {band-pass gain at fclk/50 is Cin/Cd = 1.23 at code 8, lp DC gain -Cin/Cl2} -body {
    set s [measure::steady $caps 0.0 1.0 0.0 [expr {2*$pi/50.0}]]
    set g [measure::cabs [dict get $s B]]
    set d [measure::steady $caps 1.0 0.0 0.0 0.0]
    list [near $g [expr {2/(26/16.0)}] 0.02] [near [dict get $d lp] -0.25 1e-12] [near [dict get $d bp] 0.0 1e-12]
} -result {1 1 1}
test steady-3 {a missing or garbled capacitor fails} -body {
    measure::steady [dict remove $caps cd] 0 0 0 0
} -returnCodes error -match glob -result {*cd missing*}
test steady-4 {a capacitor that is not a number fails} -body {
    measure::steady [dict replace $caps cl1 eight] 0 0 0 0
} -returnCodes error -match glob -result {*not a positive number*}

test tonefit-1 {forced tone read from a start calculated for a Q 10% off} -body {
    set w [expr {2*$pi/50.27}]; set x 0.05
    # the true loop has code 8; the start is the steady state of a damping 10% larger
    set wrong [dict replace $caps cd [expr {1.1*26/16.0}]]
    set s0 [measure::steady $wrong 0.0 $x 0.0 $w]
    set in {}; for {set n 0} {$n < 200} {incr n} { lappend in [expr {$x*cos($w*$n)}] }
    lassign [measure::runloop $caps [dict get $s0 bp] [dict get $s0 lp] $in] bp lp
    set f [measure::tonefit $lp $w]
    set truth [measure::cabs [dict get [measure::steady $caps 0.0 $x 0.0 $w] L]]
    near [dict get $f amp] $truth [expr {1e-6*$truth}]
} -result 1
test tonefit-2 {a plain fit of the same record, without the free pole pair, is biased} -body {
    # documents why the pole pair is there: the start error is still in the record
    set w [expr {2*$pi/50.27}]; set x 0.05
    set wrong [dict replace $caps cd [expr {1.1*26/16.0}]]
    set s0 [measure::steady $wrong 0.0 $x 0.0 $w]
    set in {}; for {set n 0} {$n < 200} {incr n} { lappend in [expr {$x*cos($w*$n)}] }
    lassign [measure::runloop $caps [dict get $s0 bp] [dict get $s0 lp] $in] bp lp
    set rows {}
    for {set n 0} {$n < 200} {incr n} { lappend rows [list [expr {cos($w*$n)}] [expr {sin($w*$n)}] 1.0 [lindex $lp $n]] }
    lassign [measure::lsq $rows] p s c
    set truth [measure::cabs [dict get [measure::steady $caps 0.0 $x 0.0 $w] L]]
    expr {abs(hypot($p,$s) - $truth) > 0.01*$truth}
} -result 1
test tonefit-3 {tone frequency out of range fails} -body { measure::tonefit [lrepeat 50 0.1] 0 } -returnCodes error -match glob -result {*0 < W < pi*}
test tonefit-4 {a flat record (singular fit) fails} -body { measure::tonefit [lrepeat 50 0.0] 0.1 } -returnCodes error -match glob -result {*}

test testerq-1 {tester's Q of the code-8 loop from two short runs (plan: 4.93)} -body {
    set w [expr {2*$pi/50.27}]; set x 0.05
    foreach dc {-0.1 0.1} {
        set s0 [measure::steady $caps $dc $x 0.0 $w]
        set in {}; for {set n 0} {$n < 200} {incr n} { lappend in [expr {$dc + $x*cos($w*$n)}] }
        lassign [measure::runloop $caps [dict get $s0 bp] [dict get $s0 lp] $in] bp lp
        lappend ys $lp
    }
    set r [measure::tester_q {*}$ys $w $x -0.1 0.1]
    list [near [dict get $r q] 4.93 0.01] [near [dict get $r dcgain] -0.25 1e-6]
} -result {1 1}
test testerq-2 {equal DC levels fail} -body { measure::tester_q [lrepeat 50 0.1] [lrepeat 50 0.1] 0.1 0.1 0.2 0.2 } -returnCodes error -match glob -result {*two different DC*}

test testerq-3 {one run at another code with the pair's DC gain (plan: tester's Q 7.12 at code 0)} -body {
    set w [expr {2*$pi/50.27}]; set x 0.05; set dc -0.1
    set c0 [dict replace $caps cd [expr {[dict get $caps cd] * 18.0 / 26.0}]]
    set s0 [measure::steady $c0 $dc $x 0.0 $w]
    set in {}; for {set n 0} {$n < 200} {incr n} { lappend in [expr {$dc + $x*cos($w*$n)}] }
    lassign [measure::runloop $c0 [dict get $s0 bp] [dict get $s0 lp] $in] bp lp
    set r [measure::tester_q1 $lp $w $x -0.25]
    # a factor of 2 in the DC gain halves Q; its sign does not count
    list [near [dict get $r q] 7.12 0.02] [near [dict get [measure::tester_q1 $lp $w $x 0.5] q] 3.56 0.01]
} -result {1 1}
test testerq-4 {no DC gain, or a missing one, fails} -body {
    list [catch {measure::tester_q1 [lrepeat 50 0.1] 0.1 0.05 0.0}] [catch {measure::tester_q1 [lrepeat 50 0.1] 0.1 0.05 ""}]
} -result {1 1}

test code-1 {prediction from the code-8 reading} -body {
    list [measure::predict_code 4.93 5.0] [measure::predict_code 5.6 5.0] [measure::predict_code 4.0 5.0] [measure::predict_code 9.0 5.0]
} -result {8 11 3 15}
test code-2 {nearest code, both orders} -body {
    list [measure::nearest_code {7 5.30 8 4.93} 5.0] [measure::nearest_code {8 4.93 7 5.30} 5.0] \
         [measure::nearest_code {9 5.02 8 4.90} 5.0] [measure::nearest_code {8 4.90 9 5.02} 5.0]
} -result {8 8 9 9}
test code-3 {no readings fail} -body { measure::nearest_code {} 5.0 } -returnCodes error -match glob -result {*no readings*}

test noise-1 {a single leaky integrator: variance g^2 q / (ci^2 (1 - g^2))} -body {
    # Cl1 negligible: B is cut off and A alone is a leaky integrator, g = 1/(1+kd)
    set c [dict replace $caps cl1 1e-9]
    set v [measure::loopnoise $c 1.0 0.0]
    set g [expr {1/(1 + 26/16.0/64)}]
    near $v [expr {$g*$g/(64.0*64.0)/(1 - $g*$g)}] [expr {1e-6*$v}]
} -result 1
test noise-2 {kT/C: every capacitor doubled halves the variance} -body {
    set kt [expr {1.380649e-23*358.15}]
    proc ktc {caps kt} {
        dict with caps {}
        measure::loopnoise $caps [expr {2*$kt*($cin+$cl2+$cd)}] [expr {2*$kt*$cl1}]
    }
    set c1 [dict map {k v} $caps {expr {$v*0.133e-12}}]
    set c2 [dict map {k v} $caps {expr {$v*2*0.133e-12}}]
    set a [ktc $c1 $kt]; set b [ktc $c2 $kt]
    list [near [expr {$a/$b}] 2.0 1e-6] [expr {sqrt($a) > 60e-6 && sqrt($a) < 110e-6}]
} -result {1 1}
test noise-3 {noise into B alone reaches bp, about as much as the same into A} -body {
    set a [measure::loopnoise $caps 1.0 0.0]; set b [measure::loopnoise $caps 0.0 1.0]
    list [expr {$b > 0.5*$a}] [expr {$b < 2*$a}]
} -result {1 1}
test tonefit-5 {a record that starts in the steady state (no transient) still reads the tone} -body {
    set w [expr {2*$pi/50.27}]; set x 0.05
    set s0 [measure::steady $caps 0.0 $x 0.0 $w]
    set in {}; for {set n 0} {$n < 200} {incr n} { lappend in [expr {$x*cos($w*$n)}] }
    lassign [measure::runloop $caps [dict get $s0 bp] [dict get $s0 lp] $in] bp lp
    set truth [measure::cabs [dict get $s0 L]]
    near [dict get [measure::tonefit $lp $w] amp] $truth [expr {1e-6*$truth}]
} -result 1
test noise-4 {a negative variance fails} -body { measure::loopnoise $caps -1 0 } -returnCodes error -match glob -result {*negative*}

set tmp [makeDirectory meas]
test read-1 {wrdata columns} -body {
    set f [makeFile "0 1 0 2\n1e-6 1.5 1e-6 2.5\n2e-6 2 2e-6 3\n" w.txt $tmp]
    measure::read_columns $f 3
} -result {{0 1e-6 2e-6} {1 1.5 2} {2 2.5 3}}
test read-2 {a missing file fails} -body { measure::read_columns [file join $tmp none.txt] 3 } -returnCodes error -match glob -result {*no data file*}
test read-3 {a garbled row fails} -body {
    set f [makeFile "0 1 0 2\n1e-6 x 1e-6 2.5\n" g.txt $tmp]
    measure::read_columns $f 3
} -returnCodes error -match glob -result {*not a number*}
test read-4 {a short row fails} -body {
    set f [makeFile "0 1 0 2\n1e-6 1.5\n" s.txt $tmp]
    measure::read_columns $f 3
} -returnCodes error -match glob -result {*fields*}
test sample-1 {interpolation on a ramp, first and last points} -body {
    measure::sample {0 1 2 3} {0 10 20 30} 0.5 1.0 3
} -result {5.0 15.0 25.0}
test sample-2 {a time outside the record fails} -body { measure::sample {0 1 2} {0 1 2} 1.5 1.0 2 } -returnCodes error -match glob -result {*outside*}

test ratioerr-1 {equal-unit ratio errors in percent, and the worst (ratio low)} -body {
    set e [measure::ratio_errors [dict create ci1 64.0 ci2 64.0 cl2 8.08 cl1 7.96 cin 2.0 cd 1.0] 0]
    lmap k {cl2 cl1 cin worst_pct} { format %.3f [dict get $e $k] }
} -result {1.000 -0.500 0.000 1.000}
test ratioerr-2 {the worst is the largest magnitude, in either order} -body {
    set a [measure::ratio_errors [dict create ci1 64.0 ci2 64.0 cl2 7.84 cl1 8.08 cin 2.0] 0]
    set b [measure::ratio_errors [dict create ci1 64.0 ci2 64.0 cl2 8.08 cl1 7.84 cin 2.0] 0]
    list [format %.3f [dict get $a worst_pct]] [format %.3f [dict get $b worst_pct]]
} -result {2.000 2.000}
test ratioerr-3 {Cin of twice its units reads 100 %; a missing capacitor fails} -body {
    set e [measure::ratio_errors [dict create ci1 64.0 ci2 64.0 cl2 8.0 cl1 8.0 cin 4.0] 0]
    list [format %.1f [dict get $e worst_pct]] [catch {measure::ratio_errors [dict create ci1 64.0 ci2 64.0 cl2 8.0 cin 2.0] 0}]
} -result {100.0 1}
# Ratio high: a loop branch is 16 Cu and two sixteenth units of
# 16 (2.04/8.15)^2 = 1.002455 sixteenths each: 16.125307 Cu; Cin 4 Cu.
test ratioerr-4 {ratio high: each branch against its added capacitor's design value} -body {
    set e [measure::ratio_errors [dict create ci1 64.0 ci2 64.0 cl2 [expr {16.125307*1.01}] cl1 [expr {16.125307*0.995}] cin 4.0] 1]
    lmap k {cl2 cl1 cin worst_pct} { format %.3f [dict get $e $k] }
} -result {1.000 -0.500 0.000 1.000}
test ratioerr-5 {the same capacitors read at the wrong ratio are far off, both ways} -body {
    set hi [dict create ci1 64.0 ci2 64.0 cl2 16.125307 cl1 16.125307 cin 4.0]
    set lo [dict create ci1 64.0 ci2 64.0 cl2 8.0 cl1 8.0 cin 2.0]
    list [format %.2f [dict get [measure::ratio_errors $hi 1] worst_pct]] \
         [format %.2f [dict get [measure::ratio_errors $hi 0] worst_pct]] \
         [format %.2f [dict get [measure::ratio_errors $lo 1] worst_pct]]
} -result {0.00 101.57 50.39}
test ratioerr-6 {an unknown or missing ratio fails} -body {
    set c [dict create ci1 64.0 ci2 64.0 cl2 8.0 cl1 8.0 cin 2.0]
    list [catch {measure::ratio_errors $c 2} m1] [catch {measure::ratio_errors $c high}] \
         [catch {measure::ratio_errors $c 0.5}] [catch {measure::ratio_errors $c}] $m1
} -result {1 1 1 1 {measure: ratio 2 is not 0 (low) or 1 (high)}}

test resid-1 {a jump of the state: its two rows set aside, the pole read as on a clean record} -body {
    # a damped ring at f0 = fs/50, Q 5; then the same with a 1 mV jump of the
    # state at n = 100 (a second ring of the same pole starting there)
    set r [expr {exp(-$pi/(50.0*5.0))}]; set th [expr {2*$pi/50.0}]
    set clean {}; set glitch {}
    for {set n 0} {$n < 250} {incr n} {
        set y [expr {0.9 + 0.1*pow($r,$n)*cos($th*$n)}]
        lappend clean $y
        lappend glitch [expr {$n >= 100 ? $y + 1e-3*pow($r,$n-100)*cos($th*($n-100)) : $y}]
    }
    set a [measure::polefit $clean]
    set b [measure::polefit $glitch]
    list [dict get $a dropped] [expr {[dict get $a res_rms] < 1e-9}] \
         [dict get $b dropped] [expr {[dict get $b res_rms] < 1e-9}] \
         [near [dict get $b f0_fs] [dict get $a f0_fs] 1e-7] [near [dict get $b q] [dict get $a q] 1e-6] \
         [expr {[dict get $b jump] > 5e-4 && [dict get $b jump] < 2e-3}]
} -result {0 1 2 1 1 1 1}
test resid-1b {a tone beside a jump: the forced tone is read as without the jump} -body {
    set w [expr {2*$pi/50.27}]; set x 0.05
    set s0 [measure::steady $caps 0.0 $x 0.0 $w]
    set in {}; for {set n 0} {$n < 80} {incr n} { lappend in [expr {$x*cos($w*$n)}] }
    lassign [measure::runloop $caps [dict get $s0 bp] [expr {[dict get $s0 lp] + 0.01}] $in] bp lp
    # the same run with a 1 mV jump of lp at n = 40: the loop's state moves
    lassign [measure::runloop $caps [dict get $s0 bp] [expr {[dict get $s0 lp] + 0.01}] [lrange $in 0 39]] bp1 lp1
    lassign [measure::runloop $caps [lindex $bp1 end] [expr {[lindex $lp1 end] + 1e-3}] [lrange $in 40 end]] bp2 lp2
    set a [measure::tonefit $lp $w]; set b [measure::tonefit [concat $lp1 $lp2] $w]
    list [near [dict get $b amp] [dict get $a amp] 1e-6] [dict get $b dropped] [expr {[dict get $b res_rms] < 1e-9}]
} -result {1 2 1}
test resid-2 {a record too short for a fit gives no residual but an error} -body {
    measure::tonefit {0.1 0.2 0.3} 0.1
} -returnCodes error -match glob -result {*at least 12 samples*}
test resid-3 {residual rms of y = 2x over three rows: sqrt(2/3)} -body {
    format %.6f [measure::residual_rms {{1.0 2.0} {2.0 3.0} {3.0 7.0}} {2.0}]
} -result 0.816497

cleanupTests

test harm-1 {THD of a tone with a 2nd at -50 dB and a 3rd at -56 dB} -body {
    set y {}
    for {set n 0} {$n < 200} {incr n} {
        set p [expr {2*$pi*4*$n/200.0}]
        lappend y [expr {0.5 + 0.4*sin($p) + 0.4*pow(10,-50/20.0)*cos(2*$p) + 0.4*pow(10,-56/20.0)*sin(3*$p+1)}]
    }
    set d [measure::harmonics $y 4 9]
    set want [expr {10*log10(pow(10,-5.0) + pow(10,-5.6))}]
    list [near [dict get $d a1] 0.4 1e-9] [near [dict get $d thd_db] $want 1e-6]
} -result {1 1}
test harm-2 {a harmonic beyond the record's reach fails} -body { measure::harmonics [lrepeat 20 0.1] 4 9 } -returnCodes error -match glob -result {*cannot hold*}
test harm-3 {a record with no tone fails} -body { measure::harmonics [lrepeat 200 0.0] 4 9 } -returnCodes error -match glob -result {*no fundamental*}

# ---- harmonics beside the loop's free response (design review E1) ----
test lpole-1 {the loop's pole: natural frequency fclk/50.55 and r = 1/sqrt(1 + kd) at k = 1/8, kd = 1.6/64} -body {
    set caps [dict create ci1 64.0 ci2 64.0 cin 2.0 cl1 8.0 cl2 8.0 cd 1.6]
    lassign [measure::loop_pole $caps] r th
    set wn [expr {hypot(log($r), $th)}]
    list [near [expr {2*$pi/$wn}] 50.55 0.01] [near $r [expr {1/sqrt(1 + 1.6/64)}] 1e-12]
} -result {1 1}
test lpole-2 {a missing capacitor fails} -body {
    measure::loop_pole [dict create ci1 64.0 ci2 64.0 cin 2.0 cl1 8.0 cl2 8.0]
} -returnCodes error -match glob -result {*cd missing*}

# A record as the thd bench takes it: 200 samples, a 0.425 V tone at fclk/50
# with harmonics and an offset, plus the loop's free response near f0 (r from
# an 80-cycle envelope, fclk/50.55), decaying through the record (4 mV at its
# start: the extracted array's record at tt read -41 dB of the fundamental).
proc hf_record {h2db h3db free} {
    global pi
    set w [expr {2*$pi/50}]
    set r [expr {exp(-1/80.0)}]; set th [expr {2*$pi/50.55}]
    set y {}
    for {set n 0} {$n < 200} {incr n} {
        lappend y [expr {0.81 + 0.425*cos($w*$n + 0.3) + 0.425*pow(10, $h2db/20.0)*cos(2*$w*$n + 1) \
            + 0.425*pow(10, $h3db/20.0)*sin(3*$w*$n) + $free*pow($r, $n)*cos($th*$n + 0.7)}]
    }
    return $y
}
test hfit-1 {THD -90 dB beside a free response at -40.5 dB: the fit returns it (0.05 dB), the plain transform does not} -body {
    set w [expr {2*$pi/50}]
    set y [hf_record -92 -94.3 0.004]
    set want [expr {10*log10(pow(10, -9.2) + pow(10, -9.43))}]
    set d [measure::harmonicfit $y $w 9 [expr {exp(-1/70.0)}] [expr {2*$pi/50.8}]]
    set plain [dict get [measure::harmonics $y 4 9] thd_db]
    list [near [dict get $d thd_db] $want 0.05] [near [dict get $d a1] 0.425 1e-6] \
         [expr {[dict get $d rest_db] < -150}] [near [dict get $d free_db] [expr {20*log10(0.004/0.425)}] 0.05] \
         [expr {abs($plain - $want) > 10}]
} -result {1 1 1 1 1}
test hfit-2 {no free response: the same THD; a second harmonic 6 dB up reads 6 dB up in H2} -body {
    set w [expr {2*$pi/50}]
    set a [measure::harmonicfit [hf_record -70 -200 0.0] $w 9 0.99 0.124]
    set b [measure::harmonicfit [hf_record -64 -200 0.0] $w 9 0.99 0.124]
    list [near [dict get $a thd_db] -70 0.01] [near [dict get $b thd_db] -64 0.01]
} -result {1 1}
test hfit-3 {what the fit cannot explain (a step of 1 mV half-way) shows in rest_db, far above the row's -90 dB} -body {
    set w [expr {2*$pi/50}]
    set y [hf_record -80 -85 0.0006]
    set y2 {}
    set n 0
    foreach v $y { lappend y2 [expr {$n >= 100 ? $v + 0.001 : $v}]; incr n }
    set d [measure::harmonicfit $y2 $w 9 0.99 0.124]
    expr {[dict get $d rest_db] > -70}
} -result 1
test hfit-4 {a garbled sample fails} -body {
    measure::harmonicfit [lreplace [hf_record -80 -85 0.0] 5 5 x] [expr {2*$pi/50}] 9 0.99 0.124
} -returnCodes error -match glob -result {*not a number*}
test hfit-5 {too few samples fail} -body {
    measure::harmonicfit [lrange [hf_record -80 -85 0.0] 0 30] [expr {2*$pi/50}] 9 0.99 0.124
} -returnCodes error -match glob -result {*too few*}
test hfit-6 {a starting pole that does not decay fails} -body {
    measure::harmonicfit [hf_record -80 -85 0.0] [expr {2*$pi/50}] 9 1.0 0.124
} -returnCodes error -match glob -result {*decaying pole*}

test nsum-1 {noise sum: the worse phase of the direct noise, in both orders} -body {
    set a [measure::noise_total 9.0 16.0 1.0 12.0]
    set b [measure::noise_total 9.0 16.0 12.0 1.0]
    list [dict get $a total] [dict get $a phase] [dict get $b total] [dict get $b phase]
} -result {13.0 hold 13.0 transfer}
test nsum-2 {a garbled or negative part fails} -body { measure::noise_total 1.0 x 1.0 1.0 } -returnCodes error -match glob -result {*not a variance*}
test nsum-3 {a negative part fails} -body { measure::noise_total 1.0 1.0 -1.0 1.0 } -returnCodes error -match glob -result {*not a variance*}

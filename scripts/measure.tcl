# Volbiq measurements that ngspice's own meas and fourier do not make: product
# code, tested by tests/measure.test. Sourced by the command benches and tests.
#
#   measure::read_columns FILE NCOL     numbers from an ngspice wrdata file
#   measure::sample T Y T0 DT N         Y at T0 + k DT, k = 0..N-1 (linear interpolation)
#   measure::polefit Y                  y[n] = a1 y[n-1] + a2 y[n-2] + c: pole, f0/fs, Q
#   measure::tonefit Y W                forced tone at W rad/sample beside a free pole pair
#   measure::ratio_errors CAPS RATIO    equal-unit ratios against their design values at a clock ratio, worst in %
#   measure::steady CAPS X W            z-domain steady state of the biquad (.ic values)
#   measure::loopnoise CAPS QA QB       output variance of the loop driven by charge noise
#   measure::wakeup Y NPER TOL HOLD     when a tone's amplitude stays within TOL of its final value
#   measure::loop_pole CAPS             the loop's free pole pair r e^(j theta) from its capacitors
#   measure::harmonicfit Y W H R0 TH0   harmonics of a tone beside the loop's free response (THD)
#
# Every procedure raises an error on input it cannot use (missing file, a line
# that is not numbers, too few samples, a singular fit, an unstable loop): a
# measurement that cannot be made is never a number.

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# ---- small complex arithmetic: {re im} ----------------------------------------
proc measure::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc measure::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { error "measure: complex division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc measure::cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc measure::csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc measure::cexp {w} { list [expr {cos($w)}] [expr {sin($w)}] }
proc measure::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc measure::cscale {s a} { list [expr {$s*[lindex $a 0]}] [expr {$s*[lindex $a 1]}] }

# ---- linear least squares by normal equations, columns scaled ------------------
# rows: list of {x1 x2 ... xk y}. Returns the k coefficients. RIDGE (relative
# to the number of rows, on the scaled columns) keeps a fit whose columns are
# dependent (a record with no transient left) solvable: it then returns the
# smallest-norm solution, and moves a well-posed fit by a negligible amount.
proc measure::lsq {rows {ridge 0.0}} {
    set k [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $k + 2} { error "measure: $k unknowns need more than [llength $rows] samples" }
    # column scales
    for {set j 0} {$j < $k} {incr j} { set s($j) 0.0 }
    foreach r $rows { for {set j 0} {$j < $k} {incr j} { set s($j) [expr {max($s($j), abs([lindex $r $j]))}] } }
    for {set j 0} {$j < $k} {incr j} { if {$s($j) == 0.0} { error "measure: column $j of the fit is all zero" } }
    for {set i 0} {$i < $k} {incr i} { for {set j 0} {$j <= $k} {incr j} { set m($i,$j) 0.0 } }
    foreach r $rows {
        set y [lindex $r end]
        for {set i 0} {$i < $k} {incr i} {
            set xi [expr {[lindex $r $i] / $s($i)}]
            for {set j $i} {$j < $k} {incr j} { set m($i,$j) [expr {$m($i,$j) + $xi * [lindex $r $j] / $s($j)}] }
            set m($i,$k) [expr {$m($i,$k) + $xi * $y}]
        }
    }
    for {set i 0} {$i < $k} {incr i} { for {set j 0} {$j < $i} {incr j} { set m($i,$j) $m($j,$i) } }
    for {set i 0} {$i < $k} {incr i} { set m($i,$i) [expr {$m($i,$i) + $ridge * [llength $rows]}] }
    # Gaussian elimination, partial pivoting
    for {set c 0} {$c < $k} {incr c} {
        set p $c
        for {set i [expr {$c+1}]} {$i < $k} {incr i} { if {abs($m($i,$c)) > abs($m($p,$c))} { set p $i } }
        if {abs($m($p,$c)) < 1e-12 * $k} { error "measure: singular fit (column $c)" }
        if {$p != $c} { for {set j 0} {$j <= $k} {incr j} { set t $m($c,$j); set m($c,$j) $m($p,$j); set m($p,$j) $t } }
        for {set i [expr {$c+1}]} {$i < $k} {incr i} {
            set f [expr {$m($i,$c) / $m($c,$c)}]
            for {set j $c} {$j <= $k} {incr j} { set m($i,$j) [expr {$m($i,$j) - $f * $m($c,$j)}] }
        }
    }
    for {set i [expr {$k-1}]} {$i >= 0} {incr i -1} {
        set v $m($i,$k)
        for {set j [expr {$i+1}]} {$j < $k} {incr j} { set v [expr {$v - $m($i,$j) * $x($j)}] }
        set x($i) [expr {$v / $m($i,$i)}]
    }
    set out {}
    for {set i 0} {$i < $k} {incr i} { lappend out [expr {$x($i) / $s($i)}] }
    return $out
}

# ---- reading ngspice wrdata output ------------------------------------------------
# wrdata writes, for each vector, a pair of columns (scale, value). Returns NCOL
# lists: the scale of the first pair, then each value column. A missing file, a
# row of another width or a field that is not a number is an error.
proc measure::read_columns {file ncol} {
    if {![file exists $file]} { error "measure: no data file $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    # one list a column, appended in place (a record at a 5 ns step ceiling
    # holds some 170,000 rows)
    for {set j 0} {$j < $ncol} {incr j} { set col($j) {} }
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 * ($ncol - 1)} { error "measure: $file: row [expr {$rows+1}] has [llength $f] fields, not [expr {2*($ncol-1)}]" }
        foreach v $f { if {![string is double -strict $v]} { error "measure: $file: '$v' is not a number" } }
        lappend col(0) [lindex $f 0]
        for {set i 1; set j 1} {$i < 2 * ($ncol - 1)} {incr i 2; incr j} { lappend col($j) [lindex $f $i] }
        incr rows
    }
    if {$rows < 2} { error "measure: $file holds $rows rows" }
    set cols {}
    for {set j 0} {$j < $ncol} {incr j} { lappend cols $col($j) }
    return $cols
}

# Y at T0 + k DT for k = 0..N-1, by linear interpolation in (T, Y); T rising.
proc measure::sample {t y t0 dt n} {
    if {[llength $t] != [llength $y] || [llength $t] < 2} { error "measure: sample needs equal time and value lists" }
    set out {}
    set i 0
    set last [expr {[llength $t] - 1}]
    for {set k 0} {$k < $n} {incr k} {
        set tk [expr {$t0 + $k * $dt}]
        if {$tk < [lindex $t 0] || $tk > [lindex $t end]} { error "measure: sample time $tk outside the record [lindex $t 0]..[lindex $t end]" }
        while {$i < $last - 1 && [lindex $t [expr {$i+1}]] < $tk} { incr i }
        set ta [lindex $t $i]; set tb [lindex $t [expr {$i+1}]]
        set ya [lindex $y $i]; set yb [lindex $y [expr {$i+1}]]
        lappend out [expr {$tb == $ta ? $yb : $ya + ($yb - $ya) * ($tk - $ta) / ($tb - $ta)}]
    }
    return $out
}

# Root mean square of the residuals y - x.coeffs over the rows of a fit
# ({x1 .. xk y} each): what the model leaves; a record that the model holds
# leaves only rounding.
proc measure::residual_rms {rows coeffs} {
    set sum 0.0
    foreach r $rows {
        set e [lindex $r end]
        foreach x [lrange $r 0 end-1] a $coeffs { set e [expr {$e - $x * $a}] }
        set sum [expr {$sum + $e * $e}]
    }
    expr {sqrt($sum / [llength $rows])}
}

# Least squares of a recursion y[n] = a1 y[n-1] + a2 y[n-2] + ... that sets
# aside the rows a jump of the state breaks. A charge glitch of the simulator
# at one clock edge moves the loop's state; what follows is again the loop's
# own response, so the recursion holds on every row but the two at the jump
# (docs/failures.md, "Simulation cost and charge glitches"). Each pair of
# neighbouring rows that holds one of the 5 largest residuals is set aside in
# turn; where the best such fit leaves a
# tenth of the residual of the fit on every row or less, that pair stays
# aside, and the search runs once more for a second jump. A record that the
# recursion holds keeps every row. Returns a dict: co (the coefficients),
# res_rms (over the rows kept), dropped (rows set aside) and jump (the largest
# residual of a row set aside, against the final coefficients).
proc measure::recursion_fit {rows {ridge 0.0}} {
    set keep $rows; set aside {}
    set co [lsq $keep $ridge]
    set rms [residual_rms $keep $co]
    for {set pass 0} {$pass < 2 && $rms > 0.0} {incr pass} {
        # the pair at a jump holds the largest residuals: try the pairs that
        # start at, or end at, each of the 5 largest
        set res {}
        set i 0
        foreach r $keep {
            set e [lindex $r end]
            foreach x [lrange $r 0 end-1] a $co { set e [expr {$e - $x * $a}] }
            lappend res [list $i [expr {abs($e)}]]
            incr i
        }
        set cand {}
        foreach ie [lrange [lsort -real -decreasing -index 1 $res] 0 4] {
            set i [lindex $ie 0]
            foreach m [list [expr {$i - 1}] $i] { if {$m >= 0 && $m < [llength $keep] - 1} { lappend cand $m } }
        }
        set best ""
        foreach m [lsort -integer -unique $cand] {
            set try [lreplace $keep $m [expr {$m + 1}]]
            set c [lsq $try $ridge]
            set r [residual_rms $try $c]
            if {$best eq "" || $r < [lindex $best 1]} { set best [list $m $r $c] }
        }
        if {$best eq "" || [lindex $best 1] > 0.1 * $rms} { break }
        lassign $best m rms co
        lappend aside {*}[lrange $keep $m [expr {$m + 1}]]
        set keep [lreplace $keep $m [expr {$m + 1}]]
    }
    set jump 0.0
    foreach r $aside {
        set e [lindex $r end]
        foreach x [lrange $r 0 end-1] a $co { set e [expr {$e - $x * $a}] }
        set jump [expr {max($jump, abs($e))}]
    }
    dict create co $co res_rms $rms dropped [llength $aside] jump $jump
}

# ---- pole fit (design review R2) ------------------------------------------------------
# Least squares y[n] = a1 y[n-1] + a2 y[n-2] + c over once-a-clock samples; p is
# the root of z^2 - a1 z - a2 in the upper half plane; f0/fs = |ln p| / 2 pi is
# the natural frequency (the band-pass peak), not the damped one that crossings
# give. The fit is measure::recursion_fit's, which sets aside the rows that a
# jump of the state breaks. Returns a dict: a1 a2 c r theta f0_fs q final, and
# res_rms (the rms of the residuals kept), dropped and jump (the rows set aside).
proc measure::polefit {y} {
    variable pi
    if {[llength $y] < 8} { error "measure: polefit needs at least 8 samples, got [llength $y]" }
    set rows {}
    for {set n 2} {$n < [llength $y]} {incr n} {
        lappend rows [list [lindex $y [expr {$n-1}]] [lindex $y [expr {$n-2}]] 1.0 [lindex $y $n]]
    }
    set fit [recursion_fit $rows]
    lassign [dict get $fit co] a1 a2 c
    set disc [expr {$a1*$a1 + 4.0*$a2}]
    if {$disc >= 0} { error "measure: polefit found real poles (a1 $a1, a2 $a2): no ringing" }
    set r [expr {sqrt(-$a2)}]
    set theta [expr {atan2(sqrt(-$disc)/2.0, $a1/2.0)}]
    if {$r >= 1.0} { error "measure: polefit found a growing pole (|p| = $r)" }
    set lnr [expr {log($r)}]
    set wn [expr {hypot($lnr, $theta)}]
    dict create a1 $a1 a2 $a2 c $c r $r theta $theta \
        f0_fs [expr {$wn / (2.0*$pi)}] q [expr {$wn / (-2.0*$lnr)}] \
        final [expr {$c / (1.0 - $a1 - $a2)}] res_rms [dict get $fit res_rms] \
        dropped [dict get $fit dropped] jump [dict get $fit jump]
}

# ---- forced tone beside a free decaying pole pair (issue: trim readings) ----------------
# y[n] = a1 y[n-1] + a2 y[n-2] + P cos(W n) + S sin(W n) + c. The free pole pair
# absorbs any error in the calculated start, however slowly it decays; only the
# forced part is used: Y = (P - jS) / (1 - a1 e^-jW - a2 e^-2jW), so that the tone
# is Re(Y e^jWn), and the offset is c / (1 - a1 - a2). Returns a dict: amp phase
# re im offset a1 a2 res_rms dropped jump (measure::recursion_fit: a jump of the
# state moves only the free pole pair's part, never the forced tone).
proc measure::tonefit {y w} {
    if {$w <= 0.0 || $w >= acos(-1.0)} { error "measure: tonefit needs 0 < W < pi, got $w" }
    if {[llength $y] < 12} { error "measure: tonefit needs at least 12 samples, got [llength $y]" }
    set rows {}
    for {set n 2} {$n < [llength $y]} {incr n} {
        lappend rows [list [lindex $y [expr {$n-1}]] [lindex $y [expr {$n-2}]] \
                           [expr {cos($w*$n)}] [expr {sin($w*$n)}] 1.0 [lindex $y $n]]
    }
    set fit [recursion_fit $rows 1e-13]
    lassign [dict get $fit co] a1 a2 p s c
    set den [csub [csub {1.0 0.0} [cscale $a1 [cexp [expr {-$w}]]]] [cscale $a2 [cexp [expr {-2.0*$w}]]]]
    set yy [cdiv [list $p [expr {-$s}]] $den]
    set dc [expr {1.0 - $a1 - $a2}]
    if {abs($dc) < 1e-12} { error "measure: tonefit pole at z = 1: no offset" }
    dict create amp [cabs $yy] phase [expr {atan2([lindex $yy 1], [lindex $yy 0])}] \
        re [lindex $yy 0] im [lindex $yy 1] offset [expr {$c / $dc}] a1 $a1 a2 $a2 \
        res_rms [dict get $fit res_rms] dropped [dict get $fit dropped] jump [dict get $fit jump]
}

# ---- the biquad's z-domain loop --------------------------------------------------
# CAPS: dict with ci1 ci2 cin cl1 cl2 cd (farads, or any one unit). The loop
# (architecture section 1, after review finding R1), with agnd as zero:
#   (1 + kd) bp[n] = bp[n-1] - k2 lp[n-1] - kin in[n]      kd = cd/ci1, k2 = cl2/ci1, kin = cin/ci1
#   lp[n] = lp[n-1] + k1 bp[n]                                k1 = cl1/ci2
# in[n] is sampled at the end of p1 of cycle n; bp[n-1], lp[n-1] are the values
# held when cycle n's p1 starts.
proc measure::ratios {caps} {
    foreach key {ci1 ci2 cin cl1 cl2 cd} {
        if {![dict exists $caps $key]} { error "measure: capacitor $key missing" }
        if {![string is double -strict [dict get $caps $key]] || [dict get $caps $key] <= 0} { error "measure: capacitor $key = [dict get $caps $key] is not a positive number" }
    }
    dict with caps {
        return [dict create kd [expr {double($cd)/$ci1}] k2 [expr {double($cl2)/$ci1}] kin [expr {double($cin)/$ci1}] k1 [expr {double($cl1)/$ci2}]]
    }
}

# The equal-unit ratios of the array against their design values at clock
# RATIO (0 low, 1 high; architecture section 10). Ratio low: Cl1/CI2 and
# Cl2/CI1 against 8/64, Cin/CI1 against 2/64 (units of one size, so f0 rests
# on them at every corner). Ratio high, each branch with its added capacitor:
# Cl1/CI2 and Cl2/CI1 against (16 + 2 s/16)/64, 16 Cu and two sixteenth
# units, where s = 16 (1.89 + 0.15)^2 / (8 + 0.15)^2 = 1.00245 is the
# sixteenth unit's size at tt in sixteenths of Cu (it moves -7..+7 % with the
# cap corners, 0.05 % of the branch); Cin/CI1 against 4/64. Any other ratio
# fails. Returns a dict of each error in percent (cl1 cl2 cin) and worst_pct,
# the largest magnitude of the three.
proc measure::ratio_errors {caps ratio} {
    if {$ratio eq "0"} {
        set kl 0.125; set kin 0.03125
    } elseif {$ratio eq "1"} {
        set s [expr {16.0 * pow(1.89 + 0.15, 2) / pow(8.0 + 0.15, 2)}]
        set kl [expr {(16.0 + 2.0 * $s / 16.0) / 64.0}]; set kin 0.0625
    } else {
        error "measure: ratio $ratio is not 0 (low) or 1 (high)"
    }
    set r [ratios [dict replace $caps cd 1.0]]
    set out [dict create]
    set worst 0.0
    foreach {key k design} [list cl1 [dict get $r k1] $kl cl2 [dict get $r k2] $kl cin [dict get $r kin] $kin] {
        set e [expr {($k / $design - 1.0) * 100.0}]
        dict set out $key $e
        if {abs($e) > $worst} { set worst [expr {abs($e)}] }
    }
    dict set out worst_pct $worst
    return $out
}

# Steady state for in[n] = DC + X cos(W n + PHI) (X, PHI, W may be 0): the state
# held at the start of cycle n = 0, that is bp[-1] and lp[-1]. Returns a dict
# bp lp, and the tone's complex amplitudes B L at bp and lp.
proc measure::steady {caps dc x phi w} {
    set k [ratios $caps]
    dict with k {}
    set bpdc 0.0
    set lpdc [expr {-$kin * $dc / $k2}]
    set bp $bpdc; set lp $lpdc; set B {0.0 0.0}; set L {0.0 0.0}
    if {$x != 0.0} {
        if {$w <= 0.0} { error "measure: steady needs W > 0 for a tone" }
        set zi [cexp [expr {-$w}]]
        set X [cscale $x [cexp $phi]]
        set den [csub {1.0 0.0} $zi]
        set loop [cdiv [cscale [expr {$k1*$k2}] $zi] $den]
        set a [cadd [csub [list [expr {1.0 + $kd}] 0.0] $zi] $loop]
        set B [cdiv [cscale [expr {-$kin}] $X] $a]
        set L [cdiv [cscale $k1 $B] $den]
        set bp [expr {$bp + [lindex [cmul $B $zi] 0]}]
        set lp [expr {$lp + [lindex [cmul $L $zi] 0]}]
    }
    dict create bp $bp lp $lp B $B L $L
}

# Runs the loop itself, N cycles from a given state, for the tests and for the
# model's cross-checks. Returns two lists, bp and lp, for n = 0..N-1.
proc measure::runloop {caps bp0 lp0 inlist} {
    set k [ratios $caps]
    dict with k {}
    set bp $bp0; set lp $lp0; set obp {}; set olp {}
    foreach in $inlist {
        set bp [expr {($bp - $k2*$lp - $kin*$in) / (1.0 + $kd)}]
        set lp [expr {$lp + $k1*$bp}]
        lappend obp $bp; lappend olp $lp
    }
    list $obp $olp
}

# Output variance at bp of the loop driven each cycle by independent charge
# noise: QA (variance, C^2) into integrator A's summing node during p1, QB into
# B's during p2. x[n] = M x[n-1] + G w[n]; P = M P M' + G Q G' is summed until it
# stops moving (at most 200000 cycles; an unstable or unsettled loop is an error).
# Returns the variance of bp in V^2.
proc measure::loopnoise {caps qa qb} {
    set k [ratios $caps]
    dict with k {}
    set ci1 [expr {double([dict get $caps ci1])}]; set ci2 [expr {double([dict get $caps ci2])}]
    if {$qa < 0 || $qb < 0} { error "measure: a noise variance is negative" }
    set g [expr {1.0 / (1.0 + $kd)}]
    # bp[n] = g bp - g k2 lp + g wa/ci1 ; lp[n] = lp + k1 bp[n] + wb/ci2
    set m11 $g; set m12 [expr {-$g*$k2}]
    set m21 [expr {$k1*$g}]; set m22 [expr {1.0 - $k1*$g*$k2}]
    set ga [expr {$g / $ci1}]
    # input covariance G Q G' with wa into bp (and through k1 into lp), wb into lp
    set q11 [expr {$ga*$ga*$qa}]
    set q12 [expr {$k1*$ga*$ga*$qa}]
    set q22 [expr {$k1*$k1*$ga*$ga*$qa + $qb/($ci2*$ci2)}]
    # spectral radius check: eigenvalues of M
    set tr [expr {$m11 + $m22}]; set det [expr {$m11*$m22 - $m12*$m21}]
    if {$det >= 1.0 || abs($tr) >= 1.0 + $det} { error "measure: loopnoise: the loop is not stable" }
    set p11 0.0; set p12 0.0; set p22 0.0
    set done 0
    for {set i 0} {$i < 200000} {incr i} {
        set n11 [expr {$m11*$m11*$p11 + 2*$m11*$m12*$p12 + $m12*$m12*$p22 + $q11}]
        set n12 [expr {$m11*$m21*$p11 + ($m11*$m22 + $m12*$m21)*$p12 + $m12*$m22*$p22 + $q12}]
        set n22 [expr {$m21*$m21*$p11 + 2*$m21*$m22*$p12 + $m22*$m22*$p22 + $q22}]
        set moved [expr {abs($n11 - $p11)}]
        set p11 $n11; set p12 $n12; set p22 $n22
        if {$i > 10 && $moved <= 1e-12 * $p11} { set done 1; break }
    }
    if {!$done} { error "measure: loopnoise did not settle in 200000 cycles" }
    return $p11
}

# ---- the tester's Q reading and the trim choice ------------------------------------
# Two runs with the same tone (amplitude XAMP, W) on two DC levels DC1, DC2; each
# run's samples of lp give a tonefit. Q = |lp tone| / XAMP over the DC slope
# |(offset2 - offset1) / (DC2 - DC1)| (offsets cancel). Returns a dict: q gain dcgain.
proc measure::tester_q {y1 y2 w xamp dc1 dc2} {
    if {$dc1 == $dc2} { error "measure: tester_q needs two different DC levels" }
    if {$xamp <= 0} { error "measure: tester_q needs a tone amplitude > 0" }
    set f1 [tonefit $y1 $w]; set f2 [tonefit $y2 $w]
    set gain [expr {([dict get $f1 amp] + [dict get $f2 amp]) / (2.0 * $xamp)}]
    set dcg [expr {([dict get $f2 offset] - [dict get $f1 offset]) / ($dc2 - $dc1)}]
    if {$dcg == 0.0} { error "measure: tester_q: no DC slope" }
    dict create q [expr {$gain / abs($dcg)}] gain $gain dcgain $dcg \
        res_rms [expr {max([dict get $f1 res_rms], [dict get $f2 res_rms])}] \
        dropped [expr {[dict get $f1 dropped] + [dict get $f2 dropped]}]
}

# The tester's Q from one run (tone and a DC level) once the condition's DC
# gain is known from a pair of runs (measure::tester_q): the lp DC gain is
# Cin/Cl2, the same at every code, so it is read once for each supply,
# temperature and clock. Returns a dict q gain dcgain res_rms dropped (the
# tone fit's).
proc measure::tester_q1 {y w xamp dcgain} {
    if {$xamp <= 0} { error "measure: tester_q1 needs a tone amplitude > 0" }
    if {![string is double -strict $dcgain] || $dcgain == 0.0} { error "measure: tester_q1 needs the condition's DC gain, got '$dcgain'" }
    set f [tonefit $y $w]
    set gain [expr {[dict get $f amp] / $xamp}]
    dict create q [expr {$gain / abs($dcgain)}] gain $gain dcgain $dcgain \
        res_rms [dict get $f res_rms] dropped [dict get $f dropped]
}

# The trim search's prediction: Q ~ 1/(18 + code) from a reading Q8 at code 8.
proc measure::predict_code {q8 target} {
    if {$q8 <= 0 || $target <= 0} { error "measure: predict_code needs positive Q values" }
    set c [expr {round(26.0 * $q8 / $target - 18.0)}]
    expr {max(0, min(15, $c))}
}
# Of candidate codes with readings (a dict code -> Q), the one whose Q is
# nearest the target; on a tie, the lower code.
proc measure::nearest_code {readings target} {
    if {[dict size $readings] == 0} { error "measure: nearest_code has no readings" }
    set best ""; set err 0
    foreach code [lsort -integer [dict keys $readings]] {
        set e [expr {abs([dict get $readings $code] - $target)}]
        if {$best eq "" || $e < $err} { set best $code; set err $e }
    }
    return $best
}

# ---- harmonics beside the loop's free response (design review E1) -----------------
# The loop's own pole pair from its capacitors: the root r e^(j theta) of
# (1 + kd) z^2 - (2 + kd - k1 k2) z + 1 = 0 (architecture section 1). Returns
# {r theta}; real or growing poles are an error.
proc measure::loop_pole {caps} {
    set k [ratios $caps]
    dict with k {}
    set a [expr {1.0 + $kd}]
    set b [expr {-(2.0 + $kd - $k1*$k2)}]
    set disc [expr {$b*$b - 4.0*$a}]
    if {$disc >= 0} { error "measure: loop_pole: real poles" }
    set r [expr {sqrt(1.0/$a)}]
    if {$r >= 1.0} { error "measure: loop_pole: a growing pole" }
    list $r [expr {atan2(sqrt(-$disc)/(2.0*$a), -$b/(2.0*$a))}]
}

# The harmonics of a tone at W rad/sample in a record that also holds the
# loop's free response (the start error ringing out): a least-squares fit of
#   y[n] = c + sum_h (P_h cos(h W n) + S_h sin(h W n)) + r^n (F cos(th n) + G sin(th n))
# for h = 1..HMAX, in the output's own terms (not a recursion, whose equation
# error would hide what is left near the pole). The pole (r, th) is found by a
# Nelder-Mead search over (ln r, th) from R0, TH0 (measure::loop_pole), each
# step a linear fit of the rest (variable projection). The record need not
# hold whole periods. Returns a dict: a1 (the fundamental's amplitude), amps
# (h = 1..HMAX), thd_db (harmonics 2..HMAX against the fundamental), rest_db
# (the power of what the fit leaves, against the fundamental's, a1^2/2),
# free_db (the free response's first amplitude, hypot(F, G), against a1),
# r, theta, offset.
proc measure::harmonicfit {y w hmax r0 th0} {
    variable pi
    foreach v [list $w $r0 $th0] { if {![string is double -strict $v]} { error "measure: harmonicfit: '$v' is not a number" } }
    if {![string is integer -strict $hmax] || $hmax < 2} { error "measure: harmonicfit needs HMAX >= 2" }
    if {$w <= 0.0 || $hmax * $w >= $pi} { error "measure: harmonicfit: harmonic $hmax of W = $w is beyond the sampling's reach" }
    if {$r0 <= 0.0 || $r0 >= 1.0 || $th0 <= 0.0 || $th0 >= $pi} { error "measure: harmonicfit needs a decaying pole to start from, got r $r0, theta $th0" }
    set n [llength $y]
    if {$n < 4 * (2 * $hmax + 3)} { error "measure: harmonicfit: $n samples are too few for [expr {2*$hmax + 3}] unknowns" }
    foreach v $y { if {![string is double -strict $v]} { error "measure: harmonicfit: sample '$v' is not a number" } }
    # the fixed columns: offset, then cos and sin of each harmonic; their
    # normal equations once, the free pole pair's two columns at each step
    set nf [expr {2*$hmax + 1}]
    set cols {}
    for {set j 0} {$j < $nf} {incr j} {
        set c {}
        for {set i 0} {$i < $n} {incr i} {
            if {$j == 0} { lappend c 1.0 } else {
                set h [expr {($j + 1)/2}]
                lappend c [expr {$j % 2 ? cos($h*$w*$i) : sin($h*$w*$i)}]
            }
        }
        lappend cols $c
    }
    for {set j 0} {$j < $nf} {incr j} {
        set cj [lindex $cols $j]
        for {set k $j} {$k < $nf} {incr k} {
            set s 0.0
            foreach a $cj b [lindex $cols $k] { set s [expr {$s + $a*$b}] }
            set G($j,$k) $s; set G($k,$j) $s
        }
        set s 0.0
        foreach a $cj v $y { set s [expr {$s + $a*$v}] }
        set G($j,y) $s
    }
    # the residual power of the linear fit for a pole (u = ln r, th), and its
    # coefficients (offset, harmonics, then the free pair's two)
    set cost {{u th} {
        upvar 1 cols cols y y n n nf nf G G
        if {$u >= -1e-6 || $u < -5.0 || $th <= 0.0 || $th >= acos(-1.0)} { return [list 1e300 {}] }
        set e1 {}; set e2 {}
        for {set i 0} {$i < $n} {incr i} {
            set e [expr {exp($u*$i)}]
            lappend e1 [expr {$e*cos($th*$i)}]; lappend e2 [expr {$e*sin($th*$i)}]
        }
        set m [expr {$nf + 2}]
        array set M [array get G]
        set ecols [list $e1 $e2]
        foreach k {0 1} {
            set ek [lindex $ecols $k]
            set kk [expr {$nf + $k}]
            for {set j 0} {$j < $nf} {incr j} {
                set s 0.0
                foreach a [lindex $cols $j] b $ek { set s [expr {$s + $a*$b}] }
                set M($j,$kk) $s; set M($kk,$j) $s
            }
            foreach l {0 1} {
                set s 0.0
                foreach a $ek b [lindex $ecols $l] { set s [expr {$s + $a*$b}] }
                set M($kk,[expr {$nf + $l}]) $s
            }
            set s 0.0
            foreach a $ek v $y { set s [expr {$s + $a*$v}] }
            set M($kk,y) $s
        }
        # Gaussian elimination, partial pivoting
        for {set c 0} {$c < $m} {incr c} {
            set p $c
            for {set i [expr {$c+1}]} {$i < $m} {incr i} { if {abs($M($i,$c)) > abs($M($p,$c))} { set p $i } }
            if {abs($M($p,$c)) < 1e-12} { return [list 1e300 {}] }
            if {$p != $c} {
                for {set j 0} {$j < $m} {incr j} { set t $M($c,$j); set M($c,$j) $M($p,$j); set M($p,$j) $t }
                set t $M($c,y); set M($c,y) $M($p,y); set M($p,y) $t
            }
            for {set i [expr {$c+1}]} {$i < $m} {incr i} {
                set f [expr {$M($i,$c) / $M($c,$c)}]
                if {$f == 0.0} continue
                for {set j $c} {$j < $m} {incr j} { set M($i,$j) [expr {$M($i,$j) - $f * $M($c,$j)}] }
                set M($i,y) [expr {$M($i,y) - $f * $M($c,y)}]
            }
        }
        for {set i [expr {$m-1}]} {$i >= 0} {incr i -1} {
            set v $M($i,y)
            for {set j [expr {$i+1}]} {$j < $m} {incr j} { set v [expr {$v - $M($i,$j) * $x($j)}] }
            set x($i) [expr {$v / $M($i,$i)}]
        }
        set co {}
        for {set i 0} {$i < $m} {incr i} { lappend co $x($i) }
        # the residual, sample by sample
        set res $y
        foreach c [concat $cols $ecols] a $co {
            set r2 {}
            foreach v $res b $c { lappend r2 [expr {$v - $a*$b}] }
            set res $r2
        }
        set s 0.0
        foreach v $res { set s [expr {$s + $v*$v}] }
        list [expr {$s / $n}] $co
    }}
    # Nelder-Mead on two variables: at most 200 steps, to a simplex of 1e-9
    set u0 [expr {log($r0)}]
    set pts [list [list $u0 $th0] [list [expr {$u0*1.3}] $th0] [list $u0 [expr {$th0*1.01}]]]
    set vals {}
    foreach p $pts { lappend vals [lindex [apply $cost {*}$p] 0] }
    for {set it 0} {$it < 200} {incr it} {
        set ord [lsort -real -indices $vals]
        set pts [lmap k $ord {lindex $pts $k}]; set vals [lmap k $ord {lindex $vals $k}]
        lassign $pts b g wst
        set size [expr {max(abs([lindex $g 0]-[lindex $b 0]) + abs([lindex $wst 0]-[lindex $b 0]), abs([lindex $g 1]-[lindex $b 1]) + abs([lindex $wst 1]-[lindex $b 1]))}]
        if {$size < 1e-9} break
        set c [list [expr {([lindex $b 0]+[lindex $g 0])/2.0}] [expr {([lindex $b 1]+[lindex $g 1])/2.0}]]
        set xr [list [expr {2*[lindex $c 0]-[lindex $wst 0]}] [expr {2*[lindex $c 1]-[lindex $wst 1]}]]
        set fr [lindex [apply $cost {*}$xr] 0]
        if {$fr < [lindex $vals 0]} {
            set xe [list [expr {3*[lindex $c 0]-2*[lindex $wst 0]}] [expr {3*[lindex $c 1]-2*[lindex $wst 1]}]]
            set fe [lindex [apply $cost {*}$xe] 0]
            if {$fe < $fr} { lset pts 2 $xe; lset vals 2 $fe } else { lset pts 2 $xr; lset vals 2 $fr }
        } elseif {$fr < [lindex $vals 1]} {
            lset pts 2 $xr; lset vals 2 $fr
        } else {
            set xc [list [expr {([lindex $c 0]+[lindex $wst 0])/2.0}] [expr {([lindex $c 1]+[lindex $wst 1])/2.0}]]
            set fc [lindex [apply $cost {*}$xc] 0]
            if {$fc < [lindex $vals 2]} {
                lset pts 2 $xc; lset vals 2 $fc
            } else {
                foreach k {1 2} {
                    set p [lindex $pts $k]
                    set p [list [expr {([lindex $b 0]+[lindex $p 0])/2.0}] [expr {([lindex $b 1]+[lindex $p 1])/2.0}]]
                    lset pts $k $p; lset vals $k [lindex [apply $cost {*}$p] 0]
                }
            }
        }
    }
    set best [lindex $pts [lindex [lsort -real -indices $vals] 0]]
    lassign [apply $cost {*}$best] p2 co
    if {$co eq "" || $p2 >= 1e300} { error "measure: harmonicfit: no fit" }
    set amps {}
    for {set h 1} {$h <= $hmax} {incr h} {
        lappend amps [expr {hypot([lindex $co [expr {2*$h - 1}]], [lindex $co [expr {2*$h}]])}]
    }
    set a1 [lindex $amps 0]
    if {$a1 <= 0.0} { error "measure: harmonicfit: no fundamental" }
    set ph 0.0
    foreach a [lrange $amps 1 end] { set ph [expr {$ph + $a*$a}] }
    set free [expr {hypot([lindex $co end-1], [lindex $co end])}]
    dict create a1 $a1 amps $amps \
        thd_db [expr {$ph > 0 ? 10.0*log10($ph/($a1*$a1)) : -400.0}] \
        rest_db [expr {$p2 > 0 ? 10.0*log10($p2/($a1*$a1/2.0)) : -400.0}] \
        free_db [expr {$free > 0 ? 20.0*log10($free/$a1) : -400.0}] \
        r [expr {exp([lindex $best 0])}] theta [lindex $best 1] offset [lindex $co 0]
}


# ---- harmonic distortion of a record of whole periods -----------------------------
# Y holds exactly NPER periods of a tone (N samples); the amplitude of harmonic h
# is |2/N sum y[n] e^(-j 2 pi h NPER n / N)|. Returns a dict: a1 (fundamental
# amplitude), thd_db over harmonics 2..HMAX, and the list of amplitudes 1..HMAX.
proc measure::harmonics {y nper hmax} {
    variable pi
    set n [llength $y]
    if {$n < 2 * $hmax * $nper + 1} { error "measure: $n samples cannot hold harmonic $hmax of $nper periods" }
    set amps {}
    for {set h 1} {$h <= $hmax} {incr h} {
        set re 0.0; set im 0.0
        set w [expr {2.0*$pi*$h*$nper/$n}]
        set i 0
        foreach v $y { set re [expr {$re + $v*cos($w*$i)}]; set im [expr {$im - $v*sin($w*$i)}]; incr i }
        lappend amps [expr {2.0*hypot($re, $im)/$n}]
    }
    set a1 [lindex $amps 0]
    if {$a1 <= 0.0} { error "measure: no fundamental" }
    set p 0.0
    foreach a [lrange $amps 1 end] { set p [expr {$p + $a*$a}] }
    set thd [expr {$p > 0 ? 10.0*log10($p/($a1*$a1)) : -400.0}]
    dict create a1 $a1 thd_db $thd amps $amps
}

# ---- the noise estimate's sum ---------------------------------------------------------
# Band-pass output noise (V rms) from: the loop's variance driven by kT/C
# (VKTC, V^2) and by the op-amps' frozen noise (VOP, V^2), and op-amp A's
# direct output noise in its transfer and its hold phase (V rms each); the
# worse of the two phases is taken, since bp is read in either. Returns a dict:
# total direct phase.
proc measure::noise_total {vktc vop direct_transfer direct_hold} {
    foreach v [list $vktc $vop $direct_transfer $direct_hold] {
        if {![string is double -strict $v] || $v < 0} { error "measure: noise_total: '$v' is not a variance or rms value" }
    }
    if {$direct_hold > $direct_transfer} { set d $direct_hold; set ph hold } else { set d $direct_transfer; set ph transfer }
    dict create total [expr {sqrt($vktc + $vop + $d*$d)}] direct $d phase $ph
}

# ---- the op-amp's DC transfer for the model ---------------------------------------
# VOUT and VG: the op-amp's output and summing node (V) at the points of a DC
# sweep, with its non-inverting input at agnd = VDD/2. Returns a dict: table
# (flat list v e ...: output against agnd in rising order, at least 25 mV
# apart, within 50 mV of the rails; summing node against agnd with the value
# at v = 0, the offset, taken out) and a0 (-1 over the slope of e against v,
# a least-squares line over |v| <= 50 mV). Fails on lists of unequal length,
# a value that is not a number, fewer than 3 points in range, a range that
# does not hold agnd, or a slope that is not negative.
proc measure::opamp_table {vout vg vdd} {
    if {[llength $vout] != [llength $vg]} { error "measure: opamp_table has [llength $vout] outputs and [llength $vg] summing nodes" }
    set ag [expr {$vdd / 2.0}]
    set pts {}
    foreach o $vout g $vg {
        if {![string is double -strict $o] || ![string is double -strict $g]} { error "measure: opamp_table: '$o $g' is not a pair of numbers" }
        if {$o < 0.05 || $o > $vdd - 0.05} continue
        lappend pts [list [expr {$o - $ag}] [expr {$g - $ag}]]
    }
    set pts [lsort -real -index 0 $pts]
    set keep {}
    foreach p $pts {
        if {[llength $keep] == 0 || [lindex $p 0] - [lindex $keep end 0] >= 0.025} { lappend keep $p }
    }
    if {[llength $keep] < 3} { error "measure: opamp_table: fewer than 3 points within the rails" }
    if {[lindex $keep 0 0] > 0.0 || [lindex $keep end 0] < 0.0} { error "measure: opamp_table: the output never crosses agnd" }
    # the slope near agnd, and the offset there
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach p $pts {
        lassign $p x y
        if {abs($x) > 0.05} continue
        incr n; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    if {$n < 3} { error "measure: opamp_table: fewer than 3 points within 50 mV of agnd" }
    set den [expr {$n*$sxx - $sx*$sx}]
    if {$den <= 0.0} { error "measure: opamp_table: no spread of the output near agnd" }
    set slope [expr {($n*$sxy - $sx*$sy) / $den}]
    set e0 [expr {($sy - $slope*$sx) / $n}]
    if {$slope >= 0.0} { error "measure: opamp_table: the summing node rises with the output (slope $slope): not an inverting gain" }
    set table {}
    foreach p $keep { lappend table [lindex $p 0] [expr {[lindex $p 1] - $e0}] }
    dict create table $table a0 [expr {-1.0 / $slope}]
}

# ---- wake-up: a tone's amplitude settling to its final value ------------------------
# Y is sampled once a clock from the release on; NPER samples make one period of
# the tone (50 at fclk/50). The tone's amplitude over the period ending at
# sample e is |2/NPER sum y[n] e^(-j 2 pi n/NPER)| over n = e-NPER+1..e (a whole
# period: a constant level drops out exactly). The final amplitude is that of
# the last period. Returns a dict: index (the sample e from which the amplitude
# of every later period lies within TOL, relative, of the final one), final
# (the final amplitude), first (the first period's amplitude) and worst (the
# largest relative deviation among the periods ending in the last HOLD
# samples). The record must hold the answer: after index there must be at
# least HOLD more samples, and over the last HOLD samples the amplitude must
# move by less than TOL/4, else the record was too short for a final value and
# this is an error; so are a record shorter than 2 NPER + HOLD, a sample that
# is not a number and a record with no tone.
proc measure::wakeup {y nper tol hold} {
    variable pi
    foreach v [list $nper $hold] {
        if {![string is integer -strict $v] || $v < 1} { error "measure: wakeup: '$v' is not a positive count" }
    }
    if {![string is double -strict $tol] || $tol <= 0.0 || $tol >= 1.0} { error "measure: wakeup: tolerance '$tol' is not between 0 and 1" }
    set n [llength $y]
    if {$n < 2*$nper + $hold} { error "measure: wakeup: $n samples, fewer than 2 periods of $nper and $hold held" }
    foreach v $y { if {![string is double -strict $v]} { error "measure: wakeup: '$v' is not a number" } }
    # sliding one-period DFT at the tone: the sum is updated sample by sample,
    # with each sample's phase taken from its own index
    set w [expr {2.0*$pi/$nper}]
    set re 0.0; set im 0.0
    set amps {}
    for {set i 0} {$i < $n} {incr i} {
        set v [lindex $y $i]
        set re [expr {$re + $v*cos($w*$i)}]; set im [expr {$im - $v*sin($w*$i)}]
        if {$i >= $nper} {
            set o [lindex $y [expr {$i - $nper}]]
            set k [expr {$i - $nper}]
            set re [expr {$re - $o*cos($w*$k)}]; set im [expr {$im + $o*sin($w*$k)}]
        }
        if {$i >= $nper - 1} { lappend amps [expr {2.0*hypot($re, $im)/$nper}] }
    }
    # amps(j) is the period ending at sample j + nper - 1
    set final [lindex $amps end]
    set first [lindex $amps 0]
    if {$final <= 1e-9 * max(abs([tcl::mathfunc::max {*}$y]), abs([tcl::mathfunc::min {*}$y]))} { error "measure: wakeup: no tone in the record" }
    set last [expr {[llength $amps] - 1}]
    set j $last
    while {$j >= 0 && abs([lindex $amps $j] - $final) <= $tol*$final} { incr j -1 }
    set index [expr {$j + 1 + $nper - 1}]
    set worst 0.0
    for {set k [expr {$last - $hold + 1}]} {$k <= $last} {incr k} {
        set worst [expr {max($worst, abs([lindex $amps $k] - $final)/$final)}]
    }
    if {$n - 1 - $index < $hold} { error "measure: wakeup: the amplitude comes within [expr {$tol*100}] % only at sample $index of $n: fewer than $hold samples after it" }
    if {$worst >= $tol/4.0} { error "measure: wakeup: the amplitude still moves by [format %.3g [expr {$worst*100}]] % over the last $hold samples: no final value" }
    dict create index $index final $final first $first worst $worst
}

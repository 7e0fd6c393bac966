# Bench trim (command): the tester's trim of Q (specification: Q 5 +-5% after
# trim, code chosen at 1.8 V, 27 C, then held), through the output pin in test
# mode. The tester's Q is the lp gain at fclk/50.27 over the lp DC gain. The DC
# gain is the lp slope between two DC levels (offsets cancel) and is Cin/Cl2 at
# every code, so it is read once for each condition (supply, temperature,
# clock): the first reading at a condition is two runs, one on each DC level,
# both carrying the tone; a further code at the same condition is one run on
# the first DC level (review L1). Each run starts from the z-domain steady state
# of the corner's capacitors (simulated from sccore) and the code (review R5)
# and lasts NCYC cycles, of which the first SKIP are dropped. The tone is read
# by a fit with a free decaying pole pair and an offset beside it, so an error
# in the calculated start does not bias it (second review, case S1).
# Search: read code 8 at 1.8 V, 27 C, 1 MHz (the corner's process and
# capacitors), predict the code from Q ~ 1/(18 + code), read it and its nearer
# neighbour, keep the nearer to 5. Then hold it and read Q at the corner's
# supply and temperature at fclk 50 kHz and 1 MHz (both at once).
# Prints q_untrimmed (code 8, trim conditions), code, q (50 kHz), q (1 MHz), and
# the worst rms residual of the tone fits (fit_res_uv).
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir    [bench::env DIR]
set cvdd   [bench::env VDD]
set ctemp  [bench::env TEMP]
set corner [bench::core_caps $dir]
set pi     [expr {acos(-1.0)}]
set w      [expr {2.0*$pi/50.27}]
set xamp   0.2                    ;# tone at in: lp about 0.25 V, well inside the swing
set dcs    {-0.1 0.1}             ;# DC levels at in, against agnd
set ncyc   80                 ;# a run: 80 cycles (81 simulated); at tt, 1 MHz, code 8 the reading moved 0.01 % from a 200-cycle record
set skip   10
set dcgain [dict create]          ;# condition -> lp DC gain
set worstres 0.0                  ;# the largest rms residual of any tone fit
set dropped 0                     ;# rows set aside at jumps of the state, all fits

# The deck of one run and its samples (bench::tester_deck, bench::tester_samples)
proc run_deck {name vdd temp fclk code dc} {
    global dir corner w xamp ncyc
    bench::tester_deck $dir $corner $name $vdd $temp $fclk $code $dc $xamp $w $ncyc
}
proc run_samples {name fclk} {
    global dir ncyc skip
    bench::tester_samples $dir $name $fclk $ncyc $skip
}

# Readings: each a list {tag vdd temp fclk code}; all their runs go at once.
# Returns the tester's Q of each, in order.
proc readings {list} {
    global dcgain dcs w xamp worstres dropped
    set jobs {}
    foreach r $list {
        lassign $r tag vdd temp fclk code
        set cond [list $vdd $temp $fclk]
        if {[dict exists $dcgain $cond]} {
            lappend jobs [run_deck ${tag}a $vdd $temp $fclk $code [lindex $dcs 0]]
        } else {
            foreach dc $dcs k {a b} { lappend jobs [run_deck $tag$k $vdd $temp $fclk $code $dc] }
        }
    }
    bench::ngspice_parallel [bench::env DIR] $jobs
    set qs {}
    foreach r $list {
        lassign $r tag vdd temp fclk code
        set cond [list $vdd $temp $fclk]
        if {[dict exists $dcgain $cond]} {
            set res [measure::tester_q1 [run_samples ${tag}a $fclk] $w $xamp [dict get $dcgain $cond]]
        } else {
            set res [measure::tester_q [run_samples ${tag}a $fclk] [run_samples ${tag}b $fclk] $w $xamp {*}$dcs]
            dict set dcgain $cond [dict get $res dcgain]
        }
        set worstres [expr {max($worstres, [dict get $res res_rms])}]
        incr dropped [dict get $res dropped]
        puts [format "reading_%s: code %d, fclk %g, vdd %g, temp %g: q %.4f (lp gain %.4f, dc gain %.4f)" \
            $tag $code $fclk $vdd $temp [dict get $res q] [dict get $res gain] [dict get $res dcgain]]
        lappend qs [dict get $res q]
    }
    return $qs
}

set q8 [readings {{c8 1.8 27 1e6 8}}]
set pred [measure::predict_code $q8 5.0]
set trimq [dict create 8 $q8]
if {![dict exists $trimq $pred]} { dict set trimq $pred [readings [list [list c$pred 1.8 27 1e6 $pred]]] }
# the nearer neighbour: more damping (a higher code) lowers Q
set nb [expr {[dict get $trimq $pred] > 5.0 ? $pred + 1 : $pred - 1}]
if {$nb >= 0 && $nb <= 15 && ![dict exists $trimq $nb]} { dict set trimq $nb [readings [list [list c$nb 1.8 27 1e6 $nb]]] }
set code [measure::nearest_code [dict filter $trimq script {k v} {expr {$k == $pred || $k == $nb}}] 5.0]

puts [format "q_untrimmed = %.4f" $q8]
puts "code = $code"
# held: at the corner's supply and temperature; where those are the trim
# conditions (1.8 V, 27 C) the 1 MHz reading of the chosen code is the one
# already made, and is not simulated again
set held {}
foreach fclk {50e3 1e6} {
    if {!($fclk == 1e6 && $cvdd == 1.8 && $ctemp == 27 && [dict exists $trimq $code])} {
        lappend held [list h[expr {int($fclk)}] $cvdd $ctemp $fclk $code]
    }
}
set hq [readings $held]
foreach fclk {50e3 1e6} {
    if {$fclk == 1e6 && $cvdd == 1.8 && $ctemp == 27 && [dict exists $trimq $code]} {
        set q [dict get $trimq $code]
    } else {
        set hq [lassign $hq q]
    }
    puts [format "q = %.4f" $q]
}
# what the tone fits leave, the worst run: about 0.6 uV at tt, 1 MHz (the
# tone's harmonics); a simulator's charge glitch in a 70-sample record leaves
# tens of uV
puts [format "fit_res_uv = %.4f" [expr {$worstres*1e6}]]
# rows that the fits set aside at a jump of the state (a simulator's charge
# glitch at one clock edge; measure::recursion_fit), reported
puts "fit_dropped = $dropped"

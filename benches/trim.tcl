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
# supply and temperature at fclk 50 kHz and 1 MHz (both in one step).
# Prints q_untrimmed (code 8, trim conditions), code, q (50 kHz), q (1 MHz), and
# the worst rms residual of the tone fits (fit_res_uv).
# Ratio high (architecture section 10): the production code chosen at ratio
# low serves both ratios, so the held code is also read with the ratio pin
# high, at the corner's supply and temperature, 50 kHz and 1 MHz, the tone at
# fclk/25.13: q_r2 (twice) and the worst residual of those fits,
# fit_res_r2_uv. Ratio high's capacitances are simulated from the netlist as
# ratio low's (bench::core_caps with the pin high). Its runs are 41 cycles
# with 5 dropped: the envelope's time constant is 40 cycles there, half of
# ratio low's (design review B4), so 41 cycles hold as many time constants as
# 80 at ratio low. The search itself runs at ratio low only, as the tester's
# does.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir    [bench::env DIR]
set cvdd   [bench::env VDD]
set ctemp  [bench::env TEMP]
set caps(0) [bench::core_caps $dir 0]
set caps(1) [bench::core_caps $dir 1]
set pi     [expr {acos(-1.0)}]
set xamp   0.2                    ;# tone at in: lp about 0.25 V, well inside the swing
set dcs    {-0.1 0.1}             ;# DC levels at in, against agnd
# per ratio: the tone (radians a clock), the run's cycles and the cycles dropped
set w(0)    [expr {2.0*$pi/[bench::f0_div 0]}]
set w(1)    [expr {2.0*$pi/[bench::f0_div 1]}]
set ncyc(0) 80                 ;# a run: 80 cycles (81 simulated); at tt, 1 MHz, code 8 the reading moved 0.01 % from a 200-cycle record
set skip(0) 10
set ncyc(1) 41                 ;# ratio high: half the envelope time constant, half the record (review B4)
set skip(1) 5
set dcgain [dict create]          ;# condition -> lp DC gain
set worstres(0) 0.0               ;# the largest rms residual of any tone fit, each ratio
set worstres(1) 0.0
set dropped 0                     ;# rows set aside at jumps of the state, all fits

# The deck of one run and its samples (bench::tester_deck, bench::tester_samples)
proc run_deck {name vdd temp fclk code dc ratio} {
    global dir caps w xamp ncyc
    bench::tester_deck $dir $caps($ratio) $name $vdd $temp $fclk $code $dc $xamp $w($ratio) $ncyc($ratio) $ratio
}
proc run_samples {name fclk ratio} {
    global dir ncyc skip
    bench::tester_samples $dir $name $fclk $ncyc($ratio) $skip($ratio)
}

# Readings: each a list {tag vdd temp fclk code ratio}; their runs go in one
# call of bench::ngspice_runs. Returns the tester's Q of each, in order.
proc readings {list} {
    global dcgain dcs w xamp worstres dropped
    set jobs {}
    foreach r $list {
        lassign $r tag vdd temp fclk code ratio
        set cond [list $vdd $temp $fclk $ratio]
        if {[dict exists $dcgain $cond]} {
            lappend jobs [run_deck ${tag}a $vdd $temp $fclk $code [lindex $dcs 0] $ratio]
        } else {
            foreach dc $dcs k {a b} { lappend jobs [run_deck $tag$k $vdd $temp $fclk $code $dc $ratio] }
        }
    }
    bench::ngspice_runs [bench::env DIR] $jobs
    set qs {}
    foreach r $list {
        lassign $r tag vdd temp fclk code ratio
        set cond [list $vdd $temp $fclk $ratio]
        if {[dict exists $dcgain $cond]} {
            set res [measure::tester_q1 [run_samples ${tag}a $fclk $ratio] $w($ratio) $xamp [dict get $dcgain $cond]]
        } else {
            set res [measure::tester_q [run_samples ${tag}a $fclk $ratio] [run_samples ${tag}b $fclk $ratio] $w($ratio) $xamp {*}$dcs]
            dict set dcgain $cond [dict get $res dcgain]
        }
        set worstres($ratio) [expr {max($worstres($ratio), [dict get $res res_rms])}]
        incr dropped [dict get $res dropped]
        puts [format "reading_%s: code %d, ratio %d, fclk %g, vdd %g, temp %g: q %.4f (lp gain %.4f, dc gain %.4f)" \
            $tag $code $ratio $fclk $vdd $temp [dict get $res q] [dict get $res gain] [dict get $res dcgain]]
        lappend qs [dict get $res q]
    }
    return $qs
}

set q8 [readings {{c8 1.8 27 1e6 8 0}}]
set pred [measure::predict_code $q8 5.0]
set trimq [dict create 8 $q8]
if {![dict exists $trimq $pred]} { dict set trimq $pred [readings [list [list c$pred 1.8 27 1e6 $pred 0]]] }
# the nearer neighbour: more damping (a higher code) lowers Q
set nb [expr {[dict get $trimq $pred] > 5.0 ? $pred + 1 : $pred - 1}]
if {$nb >= 0 && $nb <= 15 && ![dict exists $trimq $nb]} { dict set trimq $nb [readings [list [list c$nb 1.8 27 1e6 $nb 0]]] }
set code [measure::nearest_code [dict filter $trimq script {k v} {expr {$k == $pred || $k == $nb}}] 5.0]

puts [format "q_untrimmed = %.4f" $q8]
puts "code = $code"
# held: at the corner's supply and temperature; where those are the trim
# conditions (1.8 V, 27 C) the 1 MHz reading of the chosen code is the one
# already made, and is not simulated again; ratio high's four runs go with
# them
set held {}
foreach fclk {50e3 1e6} {
    if {!($fclk == 1e6 && $cvdd == 1.8 && $ctemp == 27 && [dict exists $trimq $code])} {
        lappend held [list h[expr {int($fclk)}] $cvdd $ctemp $fclk $code 0]
    }
}
foreach fclk {50e3 1e6} { lappend held [list r[expr {int($fclk)}] $cvdd $ctemp $fclk $code 1] }
set hq [readings $held]
foreach fclk {50e3 1e6} {
    if {$fclk == 1e6 && $cvdd == 1.8 && $ctemp == 27 && [dict exists $trimq $code]} {
        set q [dict get $trimq $code]
    } else {
        set hq [lassign $hq q]
    }
    puts [format "q = %.4f" $q]
}
foreach fclk {50e3 1e6} {
    set hq [lassign $hq q]
    puts [format "q_r2 = %.4f" $q]
}
# what the tone fits leave, the worst run: about 0.6 uV at tt, 1 MHz (the
# tone's harmonics); a simulator's charge glitch in a 70-sample record leaves
# tens of uV
puts [format "fit_res_uv = %.4f" [expr {$worstres(0)*1e6}]]
puts [format "fit_res_r2_uv = %.4f" [expr {$worstres(1)*1e6}]]
# rows that the fits set aside at a jump of the state (a simulator's charge
# glitch at one clock edge; measure::recursion_fit), reported
puts "fit_dropped = $dropped"

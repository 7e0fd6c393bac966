# Bench trim (command): the tester's trim of Q (specification: Q 5 +-5% after
# trim, code chosen at 1.8 V, 27 C, then held), through the output pin in test
# mode. A reading is the lp gain at fclk/50.27 over the lp DC slope between two
# DC levels (offsets cancel): two runs, one on each DC level, both carrying the
# tone; each run starts from the z-domain steady state of the corner's
# capacitors and the code (review R5) and lasts 120 cycles, of which the first 10
# are dropped. The tone is read by a fit with a free decaying pole pair and an
# offset beside it, so an error in the calculated start does not bias it.
# Search: read code 8 at 1.8 V, 27 C, 1 MHz (the corner's process and
# capacitors), predict the code from Q ~ 1/(18 + code), read it and its nearer
# neighbour, keep the nearer to 5. Then hold it and read Q at the corner's
# supply and temperature at fclk 50 kHz and 1 MHz.
# Prints q_untrimmed (code 8, trim conditions), code, q (50 kHz), q (1 MHz).
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir    [bench::env DIR]
set cvdd   [bench::env VDD]
set ctemp  [bench::env TEMP]
set corner [bench::corner_caps $dir]
set pi     [expr {acos(-1.0)}]
set w      [expr {2.0*$pi/50.27}]
set xamp   0.2                    ;# tone at in: lp about 0.25 V, well inside the swing
set dcs    {-0.1 0.1}             ;# DC levels at in, against agnd
set ncyc   120
set skip   10

# One reading: two runs (one per DC level) at supply VDD, temperature TEMP,
# clock FCLK, trim CODE. Returns the tester's Q.
proc reading {tag vdd temp fclk code} {
    global dir corner w xamp dcs ncyc skip
    set per [expr {1.0/$fclk}]
    set caps [bench::loop_caps $corner $code]
    set fin [expr {$fclk/50.27}]
    set jobs {}
    foreach dc $dcs k {a b} {
        # in[n] taken at the end of p1, half a period into cycle n
        set st [measure::steady $caps $dc $xamp [expr {$w*0.5}] $w]
        set insrc [format "vin in_s 0 sin(%.6f %.6f %.6g 0 0 90)" [expr {$vdd/2 + $dc}] $xamp $fin]
        set deck [bench::preamble "trim reading $tag$k: code $code, $fclk Hz, $vdd V, $temp C"]
        append deck ".temp $temp\n"
        append deck [bench::pins $vdd $fclk test $code $insrc]
        append deck [bench::ic $vdd [dict get $st bp] [dict get $st lp]]
        append deck [bench::nodeset $vdd]
        append deck [bench::tran_control $dir $tag$k v(out) $per [expr {($ncyc+1)*$per}]]
        lappend jobs [list $tag$k $deck]
    }
    bench::ngspice_parallel $dir $jobs
    set ys {}
    foreach k {a b} {
        # lp[n] is held through p1 of cycle n+1: sample just before clk falls
        lappend ys [bench::clocked $dir $tag$k $per [expr {($skip + 1)*$per + 0.45*$per}] [expr {$ncyc - $skip}]]
    }
    set r [measure::tester_q {*}$ys $w $xamp {*}$dcs]
    puts [format "reading_%s: code %d, fclk %g, vdd %g, temp %g: q %.4f (lp gain %.4f, dc gain %.4f)" \
        $tag $code $fclk $vdd $temp [dict get $r q] [dict get $r gain] [dict get $r dcgain]]
    return [dict get $r q]
}

set q8 [reading c8 1.8 27 1e6 8]
set pred [measure::predict_code $q8 5.0]
set readings [dict create 8 $q8]
if {![dict exists $readings $pred]} { dict set readings $pred [reading c$pred 1.8 27 1e6 $pred] }
# the nearer neighbour: more damping (a higher code) lowers Q
set nb [expr {[dict get $readings $pred] > 5.0 ? $pred + 1 : $pred - 1}]
if {$nb >= 0 && $nb <= 15 && ![dict exists $readings $nb]} { dict set readings $nb [reading c$nb 1.8 27 1e6 $nb] }
set code [measure::nearest_code [dict filter $readings script {k v} {expr {$k == $pred || $k == $nb}}] 5.0]

puts [format "q_untrimmed = %.4f" $q8]
puts "code = $code"
# held: at the corner's supply and temperature; where those are the trim
# conditions (1.8 V, 27 C) the 1 MHz reading of the chosen code is the one
# already made, and is not simulated again
foreach fclk {50e3 1e6} {
    if {$fclk == 1e6 && $cvdd == 1.8 && $ctemp == 27 && [dict exists $readings $code]} {
        set q [dict get $readings $code]
    } else {
        set q [reading h[expr {int($fclk)}] $cvdd $ctemp $fclk $code]
    }
    puts [format "q = %.4f" $q]
}

# Bench noise (command): band-pass output noise, an estimate (design review R4).
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the figure is put together from:
#  - .noise of each op-amp in its transfer feedback (CI from vg to out, its
#    branch capacitors from vg to agnd through on switches, its real load), the
#    noise at vg integrated from 100 Hz to 1 GHz: frozen on the branch
#    capacitors at every transfer, a charge (sum C_branch)^2 v_vg^2 per cycle;
#  - kT/C: 2kTC per branch and cycle (one sample in each phase);
#  - both charges driven through the z-domain loop with the corner's capacitors
#    from the netlist (measure::loopnoise);
#  - plus op-amp A's direct noise at bp, the worse of its transfer phase (the
#    same .noise run) and its hold phase (CI alone on vg, no branch, the pin's
#    1 pF through the mux as its load), since bp is read in either.
# The switches' thermal noise is the kT/C term; in the .noise runs they are
# noiseless resistors so that it is not counted twice. Prints the parts and
# out_uvrms.
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts bench.tcl]

set dir  [bench::env DIR]
set vdd  [bench::env VDD]
set temp [bench::env TEMP]
set code 8
set caps [bench::loop_caps [bench::core_caps $dir] $code]
dict with caps {}
set kt [expr {1.380649e-23 * ($temp + 273.15)}]

# One op-amp in its transfer phase: inn = vg, CI (the corner's value simulated
# from the netlist, as an ideal C of the bench) from vg to out, each branch cap
# from its right plate to vg through an on switch, left plate at agnd; OUTLOAD
# at out. The switch is a noiseless 1 kOhm (about the core switch's Ron between
# ff_hot and ss_cold): its own noise is the branch's kT/C, counted once, below. A 1 GH inductor from out to vg sets the DC
# point and is open at every frequency that counts (noiseless).
proc transfer_deck {name ci branches outload {phase transfer}} {
    global vdd
    set d [bench::preamble "noise: op-amp $name in its $phase feedback"]
    append d "vdd vdd 0 $vdd\nvss vss 0 0\nvag agnd 0 dc [expr {$vdd/2.0}] ac 1\nvpd pd 0 0\n"
    append d "xbias vdd vss pd ib1 ib2 bias\n"
    append d "vrt rt 0 [expr {[bench::ratio] ? $vdd : 0}]\nxop vdd vss agnd vg out ib1 pd rt opamp\n"
    append d "* the other bias output loaded as in the filter\nxop2 vdd vss agnd vg2x out2x ib2 pd rt opamp\nlfb2 out2x vg2x 1G\ncfb2 vg2x out2x 8p\n"
    append d [format "ci vg out %.6g\nlfb out vg 1G\n" $ci]
    set i 0
    foreach c $branches {
        append d [format "cb%d agnd r%d %.6g\n" $i $i $c]
        append d "rsw$i r$i vg 1k noisy=0\n"
        incr i
    }
    append d [format "cload out agnd %.6g\n" $outload]
    append d [bench::nodeset $vdd xbias]
    # ngspice runs no .noise with the KLU solver that the configuration's
    # [spice] options choose (signoff/volbiq.toml): this deck takes Sparse 1.3.
    append d ".option sparse\n.control\nset num_threads=1\n"
    append d "noise v(vg) vag dec 20 100 1G\nlet vn_vg = onoise_total\nprint vn_vg\n"
    append d "noise v(out) vag dec 20 100 1G\nlet vn_out = onoise_total\nprint vn_out\n"
    append d ".endc\n.end\n"
    return $d
}
# A: branches Cin, Cl2, Cd on vg1; bp loaded by Cl1 (B samples it) and the pin
# (1 pF through the mux). B: branch Cl1 on vg2; lp in p2 loaded by the pin only
# in test mode, by nothing else: 1 pF is the worse case kept.
# A in hold (p2): only CI on vg1, bp loaded by the pin through the mux.
set logs [bench::ngspice_runs $dir [list \
    [list nA [transfer_deck A $ci1 [list $cin $cl2 $cd] [expr {$cl1 + 1e-12}]]] \
    [list nB [transfer_deck B $ci2 [list $cl1] 1e-12]] \
    [list nAh [transfer_deck A $ci1 {} 1e-12 hold]]]]
set vA  [bench::logval [lindex $logs 0] vn_vg]
set oA  [bench::logval [lindex $logs 0] vn_out]
set vB  [bench::logval [lindex $logs 1] vn_vg]
set oAh [bench::logval [lindex $logs 2] vn_out]

set sumA [expr {$cin + $cl2 + $cd}]
set qa_ktc [expr {2*$kt*$sumA}];        set qb_ktc [expr {2*$kt*$cl1}]
set qa_op  [expr {pow($sumA*$vA, 2)}];  set qb_op  [expr {pow($cl1*$vB, 2)}]
set v_ktc [measure::loopnoise $caps $qa_ktc $qb_ktc]
set v_op  [measure::loopnoise $caps $qa_op $qb_op]
set sum [measure::noise_total $v_ktc $v_op $oA $oAh]
puts [format "vn_vg_a_uv = %.2f" [expr {$vA*1e6}]]
puts [format "vn_vg_b_uv = %.2f" [expr {$vB*1e6}]]
puts [format "ktc_uvrms = %.2f" [expr {sqrt($v_ktc)*1e6}]]
puts [format "opamp_loop_uvrms = %.2f" [expr {sqrt($v_op)*1e6}]]
puts [format "opamp_a_direct_transfer_uvrms = %.2f" [expr {$oA*1e6}]]
puts [format "opamp_a_direct_hold_uvrms = %.2f" [expr {$oAh*1e6}]]
puts [format "out_uvrms = %.2f" [expr {[dict get $sum total]*1e6}]]

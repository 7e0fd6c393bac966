#!/usr/bin/env tclsh
# Generator of xschem/sccore.sch and xschem/sccore.sym, the switched-capacitor
# core: every MIM unit as its own instance (no m=), every SC switch, the trim
# switches and their inverters. The array is regular, so its schematic is
# written by this script rather than by hand; run `tclsh scripts/gen_sccore.tcl`
# after a change here and commit both outputs, which say that they are generated.
#
# Phasing (architecture section 1 after review finding R1): integrator A (bp) is
# delay-free and inverting on every branch: left plate to its source and right
# plate to vg1 in p1, both plates at agnd in p2. Integrator B (lp) is delayed and
# non-inverting: left plate to bp and right plate to agnd in p1, left plate to
# agnd and right plate to vg2 in p2. Right-plate switches run on the early
# phases p1e/p2e, so they open first (bottom-plate sampling).
#
# The second clock ratio (architecture section 10): the pin `ratio` high doubles
# k = Cl/CI by switching a second set of branch capacitors in parallel with
# Cin, Cl2, Cl1 and Cd (CI stays 64 units: review B1). Each added capacitor
# joins its branch's plate nodes through two static series switches (ratio
# on); at ratio low two small switches hold both its plates at agnd, so it
# hangs on no op-amp output and no virtual ground (review B2). The added
# capacitors share their branch's four clocked switches, so the clock lines'
# load and the phasing are those of ratio low.
#
# Centring at ratio high. The ideal loop (1 + kd) z^2 - (2 + kd - k^2) z + 1
# with k = 1/4, kd = 2 (18 + code)/(16 x 64) has its natural frequency 0.89 %
# (code 6) to 1.03 % (code 9) below fclk/(8 pi), twice ratio low's 0.52-0.59 %
# below fclk/(16 pi). Two sixteenth units on each added loop capacitor
# (Cl1b = Cl2b = 8 Cu + 2/16 Cu: k = 16.125/64, +0.78 %) lift it to 0.14 %
# (code 6) to 0.28 % (code 9) below. That alone raises Q = Cl/Cd by the same
# 0.78 %, and the tester's Q at fclk/25.13 by 2.5 % (a reading nearer the
# peak), so the added damping array holds one more fixed unit: Cd at ratio
# high = (18 + code + 19 + code)/16 Cu. Tester's Q at ratio high over ratio
# low, same code, ideal loop: 1.0042 (code 6) to 1.0063 (code 9), so the one
# production code chosen at ratio low serves both ratios. (The plan's example,
# three sixteenths on the loop capacitors alone, reads +0.14..+0.28 % in f0
# but 1.033 in Q.) Gain Cin/Cd at ratio high: 4/(37 + 2 code) x 16, 1.9 %
# (0.17 dB) below ratio low's at code 8.
#
# MIM orientation: the top plate (c0, capm) faces the virtual-ground side (vg1,
# vg2, branch right plates); the bottom plate (c1, metal3, with the larger
# stray to substrate) faces a driven node (op-amp output, branch left plate).

set root [file normalize [file join [file dirname [info script]] ..]]

# ---- sizes, each with its reason --------------------------------------------
set UNIT_W 8      ;# Cu: 8 x 8 um MIM, 0.133 pF at tt (Ca 2 fF/um2, dw 0.15 um): kT/C and area balance
set SIXT_W 1.89   ;# sixteenth unit: (1.89+0.15)^2 = (8+0.15)^2/16 at tt (architecture section 3)
set SWN 5         ;# switch NMOS lvt W: Ron (with the PMOS) 1.6 kOhm <= 2 kOhm at 0.81 V, ss, -20 C, 1.62 V (2/4 gave 5.2 kOhm)
set SWP 10        ;# switch PMOS lvt W: twice the NMOS for mobility, flat Ron over the bp swing
set SWL 0.15      ;# NMOS minimum L: lowest Ron for the least gate charge
set SWLP 0.35     ;# PMOS lvt: the kit models pfet_01v8_lvt only from L = 0.35 um
set INVN 0.42     ;# trim inverter NMOS: static bits, smallest lvt-free device that holds a gate
set INVP 0.84     ;# trim inverter PMOS: twice the NMOS
set RSN 10        ;# ratio series switch NMOS lvt W: static, so no injection; twice a branch switch, so
                  ;# that the added capacitor's path (its branch's two clocked switches, shared, plus
                  ;# two of these, 0.8 kOhm each at ss_cold) adds about 2 ns to the branch's 7 ns Ron C
set RSP 20        ;# ratio series switch PMOS lvt W: twice the NMOS
set RHN 1         ;# ratio hold switch NMOS lvt W: only holds an idle plate at agnd (static, no current);
set RHP 2         ;# small, so that its junction adds little to the plate node at ratio high

set sch {}
set n 0
proc emit {line} { global sch; append sch $line \n }
proc lab {x y net {flip 0}} {
    global n
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l[incr n] lab=$net}"
}
proc note {x y text} { emit "T {$text} $x $y 0 0 0.2 0.2 {}" }

# A MIM at (x, y): c0 (top plate) at (x, y-30), c1 (bottom) at (x, y+30).
proc mim {name x y w top bot} {
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$w MF=1 spiceprefix=X}"
    lab $x [expr {$y - 30}] $top
    lab $x [expr {$y + 30}] $bot
}
# A transmission gate of flat devices between nets a and b, NMOS gate en,
# PMOS gate enb: NMOS at (x, y), PMOS at (x+120, y).
proc sw {name x y a b en enb {SWN {}} {SWP {}}} {
    global SWL SWLP
    if {$SWN eq {}} { set SWN $::SWN }
    if {$SWP eq {}} { set SWP $::SWP }
    emit "C {sky130_fd_pr/nfet_01v8_lvt.sym} $x $y 0 0 {name=MN$name W=$SWN L=$SWL nf=1 model=nfet_01v8_lvt spiceprefix=X}"
    lab [expr {$x + 20}] [expr {$y - 30}] $a 1
    lab [expr {$x - 20}] $y $en
    lab [expr {$x + 20}] [expr {$y + 30}] $b 1
    lab [expr {$x + 20}] $y vss 1
    set xp [expr {$x + 120}]
    emit "C {sky130_fd_pr/pfet_01v8_lvt.sym} $xp $y 0 0 {name=MP$name W=$SWP L=$SWLP nf=1 model=pfet_01v8_lvt spiceprefix=X}"
    lab [expr {$xp + 20}] [expr {$y - 30}] $a 1
    lab [expr {$xp - 20}] $y $enb
    lab [expr {$xp + 20}] [expr {$y + 30}] $b 1
    lab [expr {$xp + 20}] $y vdd 1
}
proc inv {name x y in out} {
    global INVN INVP
    emit "C {sky130_fd_pr/nfet_01v8.sym} $x $y 0 0 {name=MN$name W=$INVN L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}"
    lab [expr {$x + 20}] [expr {$y - 30}] $out 1
    lab [expr {$x - 20}] $y $in
    lab [expr {$x + 20}] [expr {$y + 30}] vss 1
    lab [expr {$x + 20}] $y vss 1
    set xp [expr {$x + 120}]
    emit "C {sky130_fd_pr/pfet_01v8.sym} $xp $y 0 0 {name=MP$name W=$INVP L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}"
    lab [expr {$xp + 20}] [expr {$y - 30}] vdd 1
    lab [expr {$xp - 20}] $y $in
    lab [expr {$xp + 20}] [expr {$y + 30}] $out 1
    lab [expr {$xp + 20}] $y vdd 1
}
emit "v {xschem version=3.4.5 file_version=1.2}"
emit "G {}"
emit "K {}"
emit "V {}"
emit "S {}"
emit "E {}"
# the centring arithmetic of ratio high, as the header above gives it
note -400 -1040 "Centring at ratio high: the ideal loop (1 + kd) z^2 - (2 + kd - k^2) z + 1, f0 = fclk |ln p| / 2 pi. At k = 1/4 (Cl 16 Cu over CI 64 Cu) it sits 0.89 % (code 6) to 1.03 % (code 9) below fclk/25.13, against 0.52-0.59 % below fclk/50.27 at k = 1/8."
note -400 -1010 "Cl1b = Cl2b = 8 Cu + 2/16 Cu: k = 16.125/64 (+0.78 %) lifts f0 to 0.14 % (code 6), 0.23 % (code 8), 0.28 % (code 9) below fclk/25.13. One more fixed unit in Cd2 (19 + code) keeps Q = Cl/Cd: tester's Q high over low, same code, 1.0042-1.0063."
note -400 -980 "(Three sixteenths on the loop capacitors alone: f0 0.14-0.28 % above, but tester's Q 1.033 times ratio low's.) Gain Cin/Cd at ratio high 4/(37 + 2 code) x 16: 1.9 % (0.17 dB) below ratio low's at code 8."
note -400 -900 "sccore: capacitor array, SC switches and trim of the Volbiq biquad. GENERATED by scripts/gen_sccore.tcl: edit that script, not this file."
note -400 -860 "Cu = cap_mim_m3_1 8x8 um; CI1 = CI2 = 64 Cu; Cl1 = Cl2 = 8 Cu; Cin = 2 Cu; Cd = (18 + trim code) sixteenth units."
note -400 -800 "Ratio high (pin ratio): Cin2 2 Cu, Cl2b and Cl1b 8 Cu + 2/16 Cu, Cd2 (19 + code)/16 Cu joined in parallel by static series switches W $RSN/$RSP; held at agnd by W $RHN/$RHP switches at ratio low."
note -400 -830 "Switches: nfet_01v8_lvt W=$SWN + pfet_01v8_lvt W=$SWP L=$SWLP, NMOS L=$SWL: Ron <= 2 kOhm at agnd, ss, -20 C, 1.62 V (lvt for headroom at mid-supply)."

# ---- ports (the plan's order) -------------------------------------------------
set ports {vdd vss agnd in bp lp vg1 vg2 p1 p1b p2 p2b p1e p1eb p2e p2eb trim0 trim1 trim2 trim3 ratio}
set y -700
foreach p $ports {
    set sym [expr {[string match trim* $p] || [string match p* $p] || $p eq "in" || $p eq "ratio" ? "ipin.sym" : "iopin.sym"}]
    emit "C {$sym} -400 $y 0 0 {name=P$p lab=$p}"
    incr y 20
}

# ---- integrating capacitors: 64 units each ------------------------------------
note 0 -760 "CI1: 64 units vg1 (top) to bp (bottom). CI2: 64 units vg2 to lp. k = Cl/CI = 1/8 sets f0 = fclk/50.55 (natural)."
for {set i 0} {$i < 64} {incr i} {
    set x [expr {($i % 16) * 60}]; set y [expr {-600 + ($i / 16) * 100}]
    mim [format CI1_%02d $i] $x $y $UNIT_W vg1 bp
    mim [format CI2_%02d $i] [expr {$x + 1100}] $y $UNIT_W vg2 lp
}
# ---- branch capacitors ---------------------------------------------------------
note 0 -180 "Cin: 2 units (in branch of A, kin = 1/32). Cl2: 8 units lp -> A (loop). Cl1: 8 units bp -> B."
for {set i 0} {$i < 2} {incr i} { mim [format CIN_%d $i] [expr {$i * 60}] -100 $UNIT_W cin_r cin_l }
for {set i 0} {$i < 8} {incr i} {
    mim [format CL2_%d $i] [expr {200 + $i * 60}] -100 $UNIT_W cl2_r cl2_l
    mim [format CL1_%d $i] [expr {700 + $i * 60}] -100 $UNIT_W cl1_r cl1_l
}
note 1300 -180 "Cd: 18 fixed sixteenth units; trim bit k adds 2^k units through its own left-plate switch (off: left plate to agnd)."
for {set i 0} {$i < 18} {incr i} { mim [format CD_%02d $i] [expr {1300 + $i * 60}] -100 $SIXT_W cd_r cd_l }
set u 0
foreach k {0 1 2 3} {
    for {set j 0} {$j < (1 << $k)} {incr j} {
        mim [format CT%d_%d $k $j] [expr {1300 + $u * 60}] 0 $SIXT_W cd_r ct$k
        incr u
    }
}
# ---- ratio high: the added branch capacitors ------------------------------------
note 0 60 "Ratio high: Cin2 2 Cu, Cl2b 8 Cu + 2 sixteenths, Cl1b 8 Cu + 2 sixteenths (centring), Cd2 19 fixed sixteenths + trim 1+2+4+8 on the same bits."
for {set i 0} {$i < 2} {incr i} { mim [format CIN2_%d $i] [expr {$i * 60}] 100 $UNIT_W cin2_r cin2_l }
for {set i 0} {$i < 8} {incr i} {
    mim [format CL2B_%d $i] [expr {200 + $i * 60}] 100 $UNIT_W cl2b_r cl2b_l
    mim [format CL1B_%d $i] [expr {700 + $i * 60}] 100 $UNIT_W cl1b_r cl1b_l
}
for {set i 0} {$i < 2} {incr i} {
    mim [format CL2S_%d $i] [expr {200 + $i * 60}] 200 $SIXT_W cl2b_r cl2b_l
    mim [format CL1S_%d $i] [expr {700 + $i * 60}] 200 $SIXT_W cl1b_r cl1b_l
}
for {set i 0} {$i < 19} {incr i} { mim [format CD2_%02d $i] [expr {1300 + $i * 60}] 100 $SIXT_W cd2_r cd2_l }
set u 0
foreach k {0 1 2 3} {
    for {set j 0} {$j < (1 << $k)} {incr j} {
        mim [format CT2%d_%d $k $j] [expr {1300 + $u * 60}] 200 $SIXT_W cd2_r ct2$k
        incr u
    }
}
# ---- switches ------------------------------------------------------------------
note 0 120 "Integrator A branches, delay-free inverting: left plate to source in p1, to agnd in p2; right plate to vg1 in p1e, to agnd in p2e."
set y 400
foreach {br src} {cin in cl2 lp cd bp} {
    sw ${br}_ls 0    $y $src ${br}_l p1 p1b
    sw ${br}_lr 300  $y agnd ${br}_l p2 p2b
    sw ${br}_rs 600  $y ${br}_r vg1 p1e p1eb
    sw ${br}_rr 900  $y ${br}_r agnd p2e p2eb
    incr y 120
}
note 0 [expr {$y - 40}] "Integrator B branch, delayed non-inverting: samples bp in p1 (right plate at agnd, p1e), transfers in p2 (left at agnd, right to vg2 on p2e)."
sw cl1_ls 0   $y bp cl1_l p1 p1b
sw cl1_lr 300 $y agnd cl1_l p2 p2b
sw cl1_rs 600 $y cl1_r agnd p1e p1eb
sw cl1_rr 900 $y cl1_r vg2 p2e p2eb
incr y 160
note 0 [expr {$y - 40}] "Trim: bit k on joins ct<k> to the damping left plate cd_l; off ties it to agnd, so the unused units hold no charge."
foreach k {0 1 2 3} {
    sw trim${k}_on  0   $y cd_l ct$k trim$k trim${k}b
    sw trim${k}_off 300 $y agnd ct$k trim${k}b trim$k
    inv trim${k} 700 $y trim$k trim${k}b
    incr y 120
}
note 700 [expr {$y - 20}] "Trim inverters: W 0.42/0.84 um, static bits, no speed needed."
incr y 40
note 0 [expr {$y - 40}] "Ratio: each added capacitor (X2) joins its branch's plates X_l, X_r through series switches on ratio; at ratio low both its plates are held at agnd."
foreach {br br2} {cin cin2 cl2 cl2b cl1 cl1b cd cd2} {
    sw ${br2}_sl 0   $y ${br}_l ${br2}_l ratio ratiob $RSN $RSP
    sw ${br2}_sr 300 $y ${br}_r ${br2}_r ratio ratiob $RSN $RSP
    sw ${br2}_hl 600 $y agnd ${br2}_l ratiob ratio $RHN $RHP
    sw ${br2}_hr 900 $y agnd ${br2}_r ratiob ratio $RHN $RHP
    incr y 120
}
note 0 [expr {$y - 40}] "Trim of the added damping array, on the same bits: bit k on joins ct2<k> to cd2_l; off ties it to agnd."
foreach k {0 1 2 3} {
    sw trim2${k}_on  0   $y cd2_l ct2$k trim$k trim${k}b
    sw trim2${k}_off 300 $y agnd ct2$k trim${k}b trim$k
    incr y 120
}
inv ratio 700 $y ratio ratiob
note 700 [expr {$y + 60}] "Ratio inverter: W 0.42/0.84 um, a static pin."
# No estimated wire loads: sccore is drawn (layout/sccore.tcl), and its
# extracted netlist carries the wiring's capacitance.

set fh [open [file join $root xschem sccore.sch] w]; puts -nonewline $fh $sch; close $fh

# ---- symbol --------------------------------------------------------------------
set sym "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
append sym "T {sccore: GENERATED by scripts/gen_sccore.tcl} -120 -260 0 0 0.15 0.15 {}\n"
set np [llength $ports]
set h [expr {($np / 2 + 1) * 20}]
append sym "L 4 -120 -[expr {$h}] 120 -[expr {$h}] {}\nL 4 -120 $h 120 $h {}\nL 4 -120 -$h -120 $h {}\nL 4 120 -$h 120 $h {}\n"
set i 0
foreach p $ports {
    if {$i < $np / 2} {
        set x -140; set y [expr {-$h + 20 + $i * 20}]; set lx -120
        set tx -115; set ta 0
    } else {
        set x 140; set y [expr {-$h + 20 + ($i - $np / 2) * 20}]; set lx 120
        set tx 115; set ta 1
    }
    set dir [expr {[string match trim* $p] || [string match p* $p] || $p eq "in" || $p eq "ratio" ? "in" : "inout"}]
    append sym "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$p dir=$dir}\n"
    append sym "L 4 $x $y $lx $y {}\n"
    append sym "T {$p} $tx [expr {$y - 6}] 0 $ta 0.15 0.15 {}\n"
    incr i
}
append sym "T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}\nT {@name} 0 10 0 0 0.2 0.2 {hcenter=true}\n"
set fh [open [file join $root xschem sccore.sym] w]; puts -nonewline $fh $sym; close $fh
puts "gen_sccore: wrote xschem/sccore.sch and xschem/sccore.sym"

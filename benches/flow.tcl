# flow: the trim register volbiq_trim through the kit's stock OpenROAD flow
# (ORFS in $FLOW_HOME, platform sky130hd, flow/config.mk), routed to 6_final,
# then timed by flow/sta.tcl on the routed result (6_final.odb and the flow's
# 6_final.spef) at the slow and the fast library with a 5 % derate.
# Prints (name = number):
#   violations   routing DRC (5_route_drc.rpt, checked against the router's
#                log) + at each corner: endpoints with negative setup or hold
#                slack, max slew / capacitance / fanout violations, antenna
#                violations (nets and pins), and unconstrained endpoints other
#                than the synchroniser's first stage (trim_we is asynchronous)
#   slack_ns     the worst of setup and hold slack at slow and fast
#   and each part on its own line (slack_setup_slow_ns, ..., violations_drc,
#   ...), which no row judges.
# Runs in $SIGNOFF_DIR (or build/flow by hand: `make flow`); WORK_HOME is
# its orfs/ folder, so nothing is written into the project or $FLOW_HOME.
# NUM_CORES 2. Exits non-zero when the flow or a timing run fails or a report
# is missing or garbled.
set root [pwd]
source [file join $root scripts flowreport.tcl]

proc fail {msg} { puts stderr "flow: $msg"; exit 1 }

foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)] || ![file isdirectory $::env($v)]} { fail "$v is not set to a folder" }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
set work [file join $run orfs]
file delete -force $work
file mkdir $work

set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
# the same two libraries as flow/config.mk's CORNERS
set corners [dict create \
    slow [file join $libs sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $libs sky130_fd_sc_hd__ff_n40C_1v95.lib]]

set t0 [clock milliseconds]
set ::env(TMPDIR) /tmp
set cmd [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
puts "flow: [join $cmd]"
if {[catch {exec {*}$cmd > [file join $run flow.log] 2>@1} err]} {
    fail "the ORFS flow failed (see [file join $run flow.log]): [lindex [split $err \n] end]"
}
set res [file join $work results sky130hd volbiq_trim base]
set rep [file join $work reports sky130hd volbiq_trim base]
set logs [file join $work logs sky130hd volbiq_trim base]
foreach f [list [file join $res 6_final.odb] [file join $res 6_final.sdc] [file join $res 6_final.spef]] {
    if {![file exists $f]} { fail "$f is missing" }
}
if {[catch {
    set drc [flowrep::drc_count [file join $rep 5_route_drc.rpt]]
    set logged [flowrep::route_log_count [file join $logs 5_2_route.log]]
} err]} { fail $err }
if {$drc != $logged} { fail "5_route_drc.rpt holds $drc violations, the router's log $logged" }

set stas [dict create]
dict for {corner lib} $corners {
    if {![file exists $lib]} { fail "$lib is missing" }
    set out [file join $run sta_$corner.txt]
    file delete -force $out
    set ::env(VOLBIQ_STA_ODB) [file join $res 6_final.odb]
    set ::env(VOLBIQ_STA_SDC) [file join $res 6_final.sdc]
    set ::env(VOLBIQ_STA_SPEF) [file join $res 6_final.spef]
    set ::env(VOLBIQ_STA_LIB) $lib
    set ::env(VOLBIQ_STA_OUT) $out
    if {[catch {exec openroad -no_init -exit [file join $root flow sta.tcl] \
                    > [file join $run sta_$corner.log] 2>@1} err]} {
        fail "timing at $corner failed (see [file join $run sta_$corner.log]): [lindex [split $err \n] end]"
    }
    if {[catch {dict set stas $corner [flowrep::read_sta $out]} err]} { fail $err }
}
# trim_we's first synchroniser stage is unconstrained by design (flow/volbiq_trim.sdc)
if {[catch {flowrep::summary $drc $stas {we_s1*/D}} sum]} { fail $sum }
set t1 [clock milliseconds]

dict for {k v} $sum {
    if {$k in {violations slack_ns}} continue
    puts "$k = $v"
}
puts "flow_wall_s = [format %.1f [expr {($t1 - $t0) / 1000.0}]]"
puts "violations = [dict get $sum violations]"
puts "slack_ns = [dict get $sum slack_ns]"

# Static timing of volbiq_trim's routed result at one library corner with a
# 5 % derate (late +5 %, early -5 %, on cell and wire delays, data and clock
# paths), run by benches/flow.tcl in OpenROAD:
#   openroad -no_init -exit flow/sta.tcl
# with VOLBIQ_STA_ODB (6_final.odb), VOLBIQ_STA_SDC (6_final.sdc),
# VOLBIQ_STA_SPEF (6_final.spef, the flow's own extraction), VOLBIQ_STA_LIB
# (the corner's Liberty) and VOLBIQ_STA_OUT (the report it writes) set.
# The report holds one `name value` a line: setup_ws_ns, hold_ws_ns,
# setup_viol, hold_viol (endpoints with negative slack), slew_viol, cap_viol,
# fanout_viol, antenna_viol (nets and pins), a line `unconstrained PIN` for
# each unclocked register or unconstrained endpoint, then `end`. A missing file or a failed command stops
# OpenROAD before `end` is written.
foreach v {ODB SDC SPEF LIB OUT} {
    if {![info exists ::env(VOLBIQ_STA_$v)] || $::env(VOLBIQ_STA_$v) eq ""} {
        puts "sta.tcl: VOLBIQ_STA_$v is not set"; exit 1
    }
    if {$v ne "OUT" && ![file exists $::env(VOLBIQ_STA_$v)]} {
        puts "sta.tcl: $::env(VOLBIQ_STA_$v) is missing"; exit 1
    }
}
read_db $::env(VOLBIQ_STA_ODB)
read_liberty $::env(VOLBIQ_STA_LIB)
read_sdc $::env(VOLBIQ_STA_SDC)
read_spef $::env(VOLBIQ_STA_SPEF)
set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
# the electrical checks' violators; OpenROAD 26Q2 crashed in
# sta::max_fanout_violation_count when that count came before this report
report_check_types -max_slew -max_capacitance -max_fanout -violators
set out [open $::env(VOLBIQ_STA_OUT) w]
# worst slacks in the library's time unit (ns for sky130_fd_sc_hd)
puts $out "setup_ws_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $out "hold_ws_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $out "setup_viol [sta::endpoint_violation_count max]"
puts $out "hold_viol [sta::endpoint_violation_count min]"
puts $out "slew_viol [sta::max_slew_violation_count]"
puts $out "cap_viol [sta::max_capacitance_violation_count]"
puts $out "fanout_viol [sta::max_fanout_violation_count]"
puts $out "antenna_viol [check_antennas]"
# register clock pins without a clock and unconstrained endpoints, as
# check_setup lists them: one `unconstrained PIN` line each (the indented
# lines under its warnings)
sta::redirect_string_begin
check_setup -verbose -no_clock -unconstrained_endpoints
set cs [sta::redirect_string_end]
puts $cs
foreach line [split $cs \n] {
    if {[regexp {^\s+(\S+)\s*$} $line - pin]} { puts $out "unconstrained $pin" }
}
puts $out "end"
close $out

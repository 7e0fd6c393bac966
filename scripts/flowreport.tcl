# flowreport: reads the reports of the trim register's flow (benches/flow.tcl)
# and sums them into its two figures.
#   flowrep::drc_count FILE    routing DRC violations in the detailed router's
#                              report (5_route_drc.rpt): one `violation type:`
#                              line each; an empty report is 0
#   flowrep::route_log_count FILE  the router's last count in its log
#   flowrep::read_sta FILE     the report of flow/sta.tcl at one corner, as a dict
#   flowrep::summary DRC STAS EXPECTED
#                              STAS: a dict corner -> read_sta dict; EXPECTED:
#                              glob patterns of endpoints that are unconstrained
#                              by design (the synchroniser's first stage).
#                              Returns a dict: violations (DRC + each corner's
#                              setup and hold endpoints with negative slack,
#                              slew, capacitance and fanout violations,
#                              antenna violations, and unconstrained endpoints
#                              outside EXPECTED), slack_ns (the worst of setup
#                              and hold at every corner), and the parts.
# Each fails (Tcl error starting `flowrep:`) on a missing or garbled report.
namespace eval flowrep {
    variable sta_keys {setup_ws_ns hold_ws_ns setup_viol hold_viol slew_viol cap_viol fanout_viol antenna_viol}
}

proc flowrep::slurp {file} {
    if {![file exists $file]} { error "flowrep: $file is missing" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

proc flowrep::drc_count {file} {
    set text [slurp $file]
    set n 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type:} $line]} { incr n; continue }
        # an entry's further lines (its sources, its box) are indented
        if {$n > 0 && [regexp {^\s} $line]} continue
        error "flowrep: $file: unexpected line '$line'"
    }
    return $n
}

# The detailed router's own count in its log: the last `Number of violations
# = N` line (DRT-0199), a cross-check of the report's entries.
proc flowrep::route_log_count {file} {
    set text [slurp $file]
    set n ""
    foreach line [split $text \n] {
        if {[regexp {Number of violations = (\d+)\.?\s*$} $line - v]} { set n $v }
    }
    if {$n eq ""} { error "flowrep: $file: no `Number of violations` line" }
    return $n
}

proc flowrep::read_sta {file} {
    variable sta_keys
    set text [slurp $file]
    set d [dict create unconstrained {}]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} { error "flowrep: $file: text after `end`" }
        if {$line eq "end"} { set ended 1; continue }
        if {[regexp {^unconstrained\s+(\S+)$} $line - pin]} {
            dict lappend d unconstrained $pin
            continue
        }
        if {![regexp {^(\w+)\s+(\S+)$} $line - key val]} { error "flowrep: $file: garbled line '$line'" }
        if {$key ni $sta_keys} { error "flowrep: $file: unknown key '$key'" }
        if {[string match *_ns $key]} {
            if {![string is double -strict $val]} { error "flowrep: $file: $key is not a number: '$val'" }
        } elseif {![string is integer -strict $val] || $val < 0} {
            error "flowrep: $file: $key is not a count: '$val'"
        }
        dict set d $key $val
    }
    if {!$ended} { error "flowrep: $file: no `end` (the timing run stopped)" }
    foreach key $sta_keys {
        if {![dict exists $d $key]} { error "flowrep: $file: no $key" }
    }
    return $d
}

proc flowrep::summary {drc stas expected} {
    if {[dict size $stas] == 0} { error "flowrep: no corner timed" }
    set viol $drc
    set parts [dict create violations_drc $drc]
    set worst {}
    foreach corner [lsort [dict keys $stas]] {
        set s [dict get $stas $corner]
        foreach key {setup_viol hold_viol slew_viol cap_viol fanout_viol antenna_viol} {
            incr viol [dict get $s $key]
            dict set parts ${key}_$corner [dict get $s $key]
        }
        set bad 0
        foreach pin [dict get $s unconstrained] {
            set ok 0
            foreach pat $expected { if {[string match $pat $pin]} { set ok 1 } }
            if {!$ok} { incr bad }
        }
        incr viol $bad
        dict set parts unconstrained_$corner $bad
        foreach kind {setup hold} {
            set v [dict get $s ${kind}_ws_ns]
            dict set parts slack_${kind}_${corner}_ns $v
            if {$worst eq "" || $v < $worst} { set worst $v }
        }
    }
    return [dict merge [dict create violations $viol slack_ns $worst] $parts]
}

# flow_figures.tcl -- the controller's flow figures, read from the stock flow's reports and from
# flow/measure.tcl's per-corner report. Every proc raises an error on a missing file or a line
# it cannot read; nothing missing is ever read as 0.
#
#   source flow/flow_figures.tcl
#   flow::figures ROUTE_LOG ROUTE_DRC_RPT KLAYOUT_LYRDB KLAYOUT_LOG MEASURE_RPT
#     -> ordered dict of figures, printed by flow::print as "name = number" lines

namespace eval flow {}

proc flow::read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc flow::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text]
            || [string match -nocase *nan* $text]} {
        error "$what: '$text' is not a number"
    }
    return $text
}

# Detailed route: the router's last count in its log, and the violations left in its report,
# which must agree. Antenna: the last net count of check_antennas in the same log.
proc flow::route_violations {route_log drc_rpt} {
    set log [read_text $route_log]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log]
    if {[llength $counts] == 0} { error "$route_log: no DRT-0199 violation count" }
    set drt [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} [read_text $drc_rpt]]
    if {$listed != $drt} {
        error "$drc_rpt lists $listed violations, the router's log $drt"
    }
    set ant [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $log]
    if {[llength $ant] == 0} { error "$route_log: no ANT-0002 antenna count" }
    return [dict create drt $drt antenna [lindex $ant end]]
}

# KLayout DRC (the platform's sg13g2_minimal deck): markers by rule. A rule whose description
# says density or coverage is a whole-area fill rule; those are counted apart. The item count must
# match the deck's own total in its log.
proc flow::klayout_markers {lyrdb drc_log} {
    set db [read_text $lyrdb]
    if {![string match *<report-database>* $db] || ![string match *</report-database>* $db]} {
        error "$lyrdb is not a whole KLayout report database"
    }
    set density {}
    foreach {- name text} [regexp -all -inline \
            {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $db] {
        if {[regexp -nocase {density|coverage} $text]} { lappend density [string trim $name '] }
    }
    set rules 0
    set fill 0
    foreach {- name} [regexp -all -inline {<item>.*?<category>([^<]*)</category>} $db] {
        if {[string trim $name '] in $density} { incr fill } else { incr rules }
    }
    if {![regexp -line {^Number of DRC errors: (\d+)$} [read_text $drc_log] - total]} {
        error "$drc_log: no 'Number of DRC errors'"
    }
    if {$total != $rules + $fill} {
        error "$lyrdb holds [expr {$rules + $fill}] markers, the deck's log $total"
    }
    return [dict create rules $rules density $fill]
}

# measure.tcl's report: for each corner, "corner NAME" ... "end NAME" around report_units,
# check_setup (which must print nothing) and the worst setup (max) and hold (min) slacks.
proc flow::corner_blocks {report} {
    set blocks [dict create]
    set corner ""
    foreach line [split [read_text $report] \n] {
        if {[regexp {^corner (\S+)$} $line - name]} {
            if {$corner ne ""} { error "$report: corner $name starts inside corner $corner" }
            if {[dict exists $blocks $name]} { error "$report: corner $name twice" }
            set corner $name
            set body {}
        } elseif {[regexp {^end (\S+)$} $line - name]} {
            if {$name ne $corner} { error "$report: 'end $name' closes corner '$corner'" }
            dict set blocks $corner [join $body \n]
            set corner ""
        } elseif {$corner ne ""} {
            lappend body $line
        }
    }
    if {$corner ne ""} { error "$report: corner $corner has no end" }
    return $blocks
}

proc flow::corner_body {report corner} {
    set blocks [corner_blocks $report]
    if {![dict exists $blocks $corner]} { error "$report: no corner $corner" }
    return [dict get $blocks $corner]
}

proc flow::corner_slacks {report corner} {
    set body [corner_body $report $corner]
    if {![regexp -line {^\s*time 1ns$} $body]} { error "$report, $corner: time unit is not 1ns" }
    if {[regexp -line {^.*(Warning|Error|WARNING|ERROR).*$} $body line]} { error "$report, $corner: $line" }
    foreach {key kind} {setup max hold min} {
        set found [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $body]
        if {[llength $found] != 2} { error "$report, $corner: no single 'worst slack $kind'" }
        dict set slacks $key [number [lindex $found 1] "$report, $corner, worst slack $kind"]
    }
    return $slacks
}

# The worst (least) slack of each kind over the corners named, and the corner it came from.
proc flow::worst_slacks {report corners} {
    set worst [dict create]
    foreach corner $corners {
        dict for {key value} [corner_slacks $report $corner] {
            if {![dict exists $worst $key] || $value < [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $value $corner]
            }
        }
    }
    return $worst
}

# report_power's total at the named corner, W -> uW; report_design_area's cell area.
proc flow::power_uw {report corner} {
    set body [corner_body $report $corner]
    if {![regexp -line {^\s+Power\s.*Power \(Watts\)$} $body]} { error "$report, $corner: no power in Watts" }
    set found [regexp -all -inline -line \
            {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $body]
    if {[llength $found] != 5} { error "$report, $corner: no single power total" }
    return [expr {[number [lindex $found 4] "$report, total power"] * 1e6}]
}

proc flow::area_um2 {report corner} {
    set body [corner_body $report $corner]
    if {![regexp -line {^Design area (\S+) um\^2 } $body - area]} {
        error "$report, $corner: no design area"
    }
    return [number $area "$report, design area"]
}

proc flow::figures {route_log drc_rpt lyrdb drc_log measure} {
    set route [route_violations $route_log $drc_rpt]
    set drc [klayout_markers $lyrdb $drc_log]
    set worst [worst_slacks $measure {slow fast}]
    set fig [dict create]
    dict set fig violations [expr {[dict get $route drt] + [dict get $route antenna] \
                                   + [dict get $drc rules]}]
    dict set fig route_drc_violations [dict get $route drt]
    dict set fig antenna_violations [dict get $route antenna]
    dict set fig klayout_drc_markers [dict get $drc rules]
    dict set fig klayout_density_markers [dict get $drc density]
    foreach corner {slow fast} {
        dict for {key value} [corner_slacks $measure $corner] {
            dict set fig ${key}_slack_${corner}_ns $value
        }
    }
    dict set fig setup_slack_ns [lindex [dict get $worst setup] 0]
    dict set fig hold_slack_ns [lindex [dict get $worst hold] 0]
    dict set fig power_uw [format %.2f [power_uw $measure typ]]
    dict set fig area_um2 [area_um2 $measure typ]
    return $fig
}

proc flow::print {fig} {
    dict for {name value} $fig { puts "$name = $value" }
}

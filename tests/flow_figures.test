# flow_figures.test -- tcltest suite for flow/flow_figures.tcl
#
# Run: tclsh tests/flow_figures.test   (exits non-zero on any failure)
# Inputs are in tests/cases/flow: excerpts in the format of the detailed router's log and report,
# KLayout's report database and log, and flow/measure.tcl's per-corner report. Expected figures
# are typed in from those files: a factor of 2 or a swapped sign changes every one of them.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases flow]
source [file join $root flow flow_figures.tcl]

proc case {name} { file join $::cases $name }

# ---------------------------------------------------------------- slacks

test slacks-known-1 {each corner's setup and hold slack as printed, sign kept} -body {
    list [flow::corner_slacks [case measure_slow_setup.rpt] slow] \
         [flow::corner_slacks [case measure_slow_setup.rpt] fast]
} -result {{setup 1.2345 hold 0.2000} {setup 2.5000 hold -0.1250}}

test worst-slow-setup {setup worst at slow, hold worst (negative) at fast} -body {
    flow::worst_slacks [case measure_slow_setup.rpt] {slow fast}
} -result {setup {1.2345 slow} hold {-0.1250 fast}}

test worst-fast-setup {setup worst (negative) at fast, hold worst at slow} -body {
    flow::worst_slacks [case measure_fast_setup.rpt] {slow fast}
} -result {setup {-0.5000 fast} hold {0.0500 slow}}

test worst-order {the worst does not depend on the order the corners are named in} -body {
    list [flow::worst_slacks [case measure_slow_setup.rpt] {fast slow}] \
         [flow::worst_slacks [case measure_fast_setup.rpt] {fast slow}]
} -result {{setup {1.2345 slow} hold {-0.1250 fast}} {setup {-0.5000 fast} hold {0.0500 slow}}}

test slacks-missing-file {a missing report fails} -body {
    flow::worst_slacks [case no_such.rpt] {slow fast}
} -returnCodes error -match glob -result {no report *no_such.rpt}

test slacks-inf {an infinite slack (no path timed) fails} -body {
    flow::worst_slacks [case measure_inf.rpt] {slow fast}
} -returnCodes error -match glob -result {*'INF' is not a number}

test slacks-no-fast {a corner missing from the report fails} -body {
    flow::worst_slacks [case measure_no_fast.rpt] {slow fast}
} -returnCodes error -match glob -result {*no corner fast}

test slacks-no-end {a corner cut off before its end fails} -body {
    flow::worst_slacks [case measure_no_end.rpt] {slow fast}
} -returnCodes error -match glob -result {*corner typ starts inside corner fast}

test slacks-ps {slacks in another time unit fail, not read as ns} -body {
    flow::worst_slacks [case measure_ps.rpt] {slow fast}
} -returnCodes error -match glob -result {*time unit is not 1ns}

test slacks-unconstrained {a warning from check_setup (unconstrained endpoints) fails} -body {
    flow::worst_slacks [case measure_unconstrained.rpt] {slow fast}
} -returnCodes error -match glob -result {*Warning: There are 16 unconstrained endpoints.}

test slacks-no-setup {a corner without its setup slack fails} -body {
    flow::corner_slacks [case measure_no_setup.rpt] slow
} -returnCodes error -match glob -result {*no single 'worst slack max'}

# ---------------------------------------------------------------- power and area

test power-known {report_power's total, 3.6759e-04 W, in uW} -body {
    format %.4f [flow::power_uw [case measure_slow_setup.rpt] typ]
} -result 367.5900

test power-missing {no total line fails} -body {
    flow::power_uw [case measure_no_power.rpt] typ
} -returnCodes error -match glob -result {*no single power total}

test area-known {report_design_area's figure} -body {
    flow::area_um2 [case measure_slow_setup.rpt] typ
} -result 4647

test area-missing {a corner without the area fails} -body {
    flow::area_um2 [case measure_slow_setup.rpt] slow
} -returnCodes error -match glob -result {*no design area}

# ---------------------------------------------------------------- routing and DRC

test route-clean {the router's last count, with an empty report} -body {
    flow::route_violations [case route_clean.log] [case route_clean.rpt]
} -result {drt 0 antenna 0}

test route-left {violations left, and the last antenna count} -body {
    flow::route_violations [case route_left.log] [case route_left.rpt]
} -result {drt 2 antenna 1}

test route-mismatch {a report that disagrees with the log fails} -body {
    flow::route_violations [case route_left.log] [case route_clean.rpt]
} -returnCodes error -match glob -result {*lists 0 violations, the router's log 2}

test route-no-count {a log without the router's count fails} -body {
    flow::route_violations [case route_nocount.log] [case route_clean.rpt]
} -returnCodes error -match glob -result {*no DRT-0199 violation count}

test route-no-report {a missing report fails} -body {
    flow::route_violations [case route_clean.log] [case no_such.rpt]
} -returnCodes error -match glob -result {no report *}

test drc-mixed {rule markers apart from the density and coverage rules} -body {
    flow::klayout_markers [case drc_mixed.lyrdb] [case drc_mixed.log]
} -result {rules 1 density 2}

test drc-count-mismatch {a database that disagrees with the deck's total fails} -body {
    flow::klayout_markers [case drc_mixed.lyrdb] [case drc_four.log]
} -returnCodes error -match glob -result {*holds 3 markers, the deck's log 4}

test drc-cut {a cut-off database fails} -body {
    flow::klayout_markers [case drc_cut.lyrdb] [case drc_mixed.log]
} -returnCodes error -match glob -result {*is not a whole KLayout report database}

test drc-missing {a missing database fails} -body {
    flow::klayout_markers [case no_such.lyrdb] [case drc_mixed.log]
} -returnCodes error -match glob -result {no report *}

# ---------------------------------------------------------------- all figures

test figures-known {violations = router 2 + antenna 1 + rule marker 1; worst slacks} -body {
    set fig [flow::figures [case route_left.log] [case route_left.rpt] \
        [case drc_mixed.lyrdb] [case drc_mixed.log] [case measure_fast_setup.rpt]]
    dict filter $fig key violations klayout_density_markers setup_slack_ns hold_slack_ns \
        power_uw area_um2
} -result {violations 4 klayout_density_markers 2 setup_slack_ns -0.5000 hold_slack_ns 0.0500 power_uw 367.59 area_um2 4647}

test figures-print {the figures print as name = number lines} -body {
    flow::print [dict create violations 0 setup_slack_ns 5.1585]
} -output "violations = 0\nsetup_slack_ns = 5.1585\n"

set failed [expr {$::tcltest::numTests(Failed) > 0 || $::tcltest::numTests(Total) == 0}]
cleanupTests
exit [expr {$failed ? 1 : 0}]

# crossings_report.test -- tcltest suite for scripts/crossings_report.tcl, on the typed-in runs
# of tests/cases/crossings: one corner with a table of three rows (two missed), one whose run
# wrote no table.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts crossings_report.tcl]
set cases [file join $here cases crossings]
source $script

test corners-parsed {each [[corner]] table gives its keys; other tables do not leak in} -body {
    set c [crossings::corners [file join $cases config.toml]]
    list [dict keys $c] [dict get $c cold_hv vdd] [dict get $c cold_hv temp] \
        [dict get $c hot_lv process] [dict exists $c cold_hv deck] [dict exists $c hot_lv res]
} -result {{cold_hv hot_lv} 1.32 -40 ff 0 0}

test misses-found {rows not met are listed, in the table's order, met rows are not} -body {
    set table [crossings::slurp [file join $cases runs hot_lv spec table.md]]
    lmap m [crossings::misses $table] {lindex $m 0}
} -result {{Reset switch on-resistance} {Branch charge}}

test misses-none {a table whose rows are all met lists none} -body {
    crossings::misses "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| A | at most 1 | 0 | x | tt | 0 | 0 | met on the schematic |"
} -result {}

test report-broken-corner {a corner without a table is reported with its log and counted} -body {
    lassign [crossings::report [file join $cases config.toml] [file join $cases runs] "column memory" \
        {hot_lv cold_hv}] text broken
    list $broken \
        [regexp {\| hot_lv \| ff \| 1.08 \| 85 \| typical \| Reset switch on-resistance; Branch charge \|} $text] \
        [regexp {\| cold_hv \| ss \| 1.32 \| -40 \| wcs, wcs \| no table: the run failed \|} $text] \
        [regexp {timestep too small} $text]
} -result {1 1 1 1}

test report-unknown-corner {a corner that the configuration lacks is an error} -body {
    list [catch {crossings::report [file join $cases config.toml] [file join $cases runs] column {nocorner}} msg] $msg
} -match glob -result {1 {corner nocorner is not in *}}

test cli-fails-on-broken {the command exits 1 when a corner has no table, after printing the report} -body {
    set r [catch {exec [info nameofexecutable] $script [file join $cases config.toml] \
        [file join $cases runs] column hot_lv cold_hv} out]
    list $r [string match "# Corner crossings*" $out]
} -result {1 1}

cleanupTests

# scripts/iref_sweep.tcl: each run's result read from its log, and the table's verdicts.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases iref]
source [file join $root scripts iref_sweep.tcl]

test result-ok {every code and figure read from a whole log} -body {
    iref::result [file join $cases ok.log]
} -result {ok {64 60 32 4 0 32 33} {err_max 0 pattern_errors 0 t_valid_us 2.53505 supply_shift 1} {}}

test result-stopped {a run that stopped is failed, with what stopped it} -body {
    lassign [iref::result [file join $cases stopped.log]] state codes figs note
    list $state $codes [string match {*Timestep too small*} $note]
} -result {failed {63 59 {} {} {} {} {}} 1}

test result-missing-figures {a log without its figures is failed} -body {
    lassign [iref::result [file join $cases no_figures.log]] state codes figs note
    list $state $note
} -result {failed {figures missing from the log}}

test result-no-log {a run without a log is failed} -body {
    lindex [iref::result [file join $cases nothing.log]] 0
} -result failed

test table-verdicts {a run within every row reads met, one over any row missed} -body {
    set rows {}
    foreach {name value} {ok 1.6u missed 2.4u} {
        lassign [iref::result [file join $cases $name.log]] state codes figs note
        lappend rows [list $value gear tt $state $codes $figs $note 900]
    }
    lassign [iref::result [file join $cases stopped.log]] state codes figs note
    lappend rows [list 1.6u gear ss_cold $state $codes $figs $note ""]
    set lines [lsearch -all -inline [split [iref::markdown $rows test] \n] {| *}]
    list [string match {*| rows met, 900 s |} [lindex $lines 1]] \
        [string match {*| a row missed, 900 s |} [lindex $lines 2]] \
        [string match {*| failed (*Timestep too small*) |} [lindex $lines 3]]
} -result {1 1 1}

test bench-names {names carry the current and a method other than gear} -body {
    list [iref::bench 1.6u gear] [iref::bench 2.4u trap]
} -result {transfer_iref_1p6 transfer_iref_2p4_trap}

test decks-written {the decks differ from the transfer deck in IREF and the method alone} -body {
    set dir [file join [temporaryDirectory] iref-[pid]]
    iref::write_decks $root $dir {1.6u} trap
    set f [open [file join $dir transfer_iref_1p6_trap.sp]]
    set deck [read $f]
    close $f
    set f [open [file join $root benches transfer.sp]]
    set ref [read $f]
    close $f
    file delete -force $dir
    set ref [string map {"IREFB irg 0 2u" "IREFB irg 0 1.6u" "* IREF, 2 uA" "* IREF, 1.6 uA"
        "option method=gear" "option method=trap"} $ref]
    expr {$deck eq $ref}
} -result 1

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts supply_sweep.tcl]

set clean_run "supply_clock_0 tt: tv0=2.4e-06, code_clean=32, code_ripple=34, shift=2\nrow x\n"
proc run_output {figures} { return "supply_clock_0 tt: [join $figures {, }]\nNot a sign-off.\n" }

# FIGURES
test figures-read {the run's figure line; ranges and other lines ignored} -body {
    sweep::figures "note: x\nsupply_half_0 sf: tv0=1e-6..2e-6, code_clean=32, shift=1, text=abc\nrow y\n"
} -result {code_clean 32 shift 1}

test figures-ngspice-error {a run that reports an ngspice error gives no figures} -body {
    sweep::figures "supply_half_0 sf: ngspice: error: conversion 1 gave no VALID within its slot\n"
} -result {}

test result-known {codes and shift of a run} -body {
    sweep::result clock_0 tt ok $clean_run
} -result {clock_0 tt ok 32 34 2 {}}

test result-negative-shift-caught {a shift that is not |ripple - clean| fails the run} -body {
    lindex [sweep::result clock_0 tt ok \
        [run_output {code_clean=32 code_ripple=34 shift=-2}]] 2
} -result failed

test result-halved-shift-caught {a shift of half the code difference fails the run} -body {
    lindex [sweep::result clock_0 tt ok [run_output {code_clean=32 code_ripple=34 shift=1}]] 2
} -result failed

test result-missing-ripple {no rippled code fails the run} -body {
    lrange [sweep::result clock_0 tt ok [run_output {code_clean=32}]] 2 2
} -result failed

test result-garbled {a garbled figure is not read} -body {
    lindex [sweep::result clock_0 tt ok [run_output {code_clean=32 code_ripple=3x4 shift=2}]] 2
} -result failed

test result-crash {a run that failed is failed, whatever it printed} -body {
    lindex [sweep::result clock_0 tt "run failed: exit 1" $clean_run] 2
} -result failed

# CLEAN CODE FROM THE FIRST CASE
test complete-zero-frame {a through-zero case takes the first case's clean code} -body {
    set results [list [sweep::result clock_0 sf ok $clean_run] \
        [sweep::result zero_frame sf ok [run_output {code_ripple_first=30 code_ripple=29}]]]
    lrange [lindex [sweep::complete $results clock_0] 1] 2 5
} -result {ok 32 29 3}

test complete-no-first {without the first case at its corner the through-zero case fails} -body {
    set results [list [sweep::result clock_0 tt ok $clean_run] \
        [sweep::result zero_frame sf ok [run_output {code_ripple=29}]]]
    lindex [sweep::complete $results clock_0] 1 2
} -result failed

# WORST
test worst-either-order {the larger shift wins in both orders} -body {
    set a [list clock_0 tt ok 32 33 1 ""]
    set b [list half_0 ss_cold ok 32 30 2 ""]
    list [lindex [sweep::worst [list $a $b]] 0] [lindex [sweep::worst [list $b $a]] 0]
} -result {half_0 half_0}

test worst-failed {a failed run is worse than any shift} -body {
    set a [list clock_0 tt ok 32 36 4 ""]
    set b [list half_0 sf failed "" "" "" "run failed"]
    list [lindex [sweep::worst [list $a $b]] 0] [lindex [sweep::worst [list $b $a]] 0]
} -result {half_0 half_0}

test worst-not-run {cases not run are never the worst} -body {
    set a [list clock_0 tt not_run "" "" "" ""]
    set b [list half_0 sf ok 32 32 0 ""]
    lindex [sweep::worst [list $a $b]] 0
} -result half_0

# TABLE AND CONFIGURATION
test markdown-states {met, missed and not run rows, and the worst line} -body {
    set text [sweep::markdown [list [list clock_0 tt ok 32 33 1 ""] \
        [list half_0 sf ok 32 30 2 ""] [list zero_frame tt not_run "" "" "" ""]] "make supply-sweep"]
    list [regexp {\| clock_0 \| tt \| 32 \| 33 \| 1 \| met \|} $text] \
        [regexp {\| half_0 \| sf \| 32 \| 30 \| 2 \| missed \|} $text] \
        [regexp {\| zero_frame \| tt \|  \|  \|  \| not_run \|} $text] \
        [regexp {Worst: half_0 at sf, shift 2 count} $text]
} -result {1 1 1 1}

test cases-read {bench names of a sweep configuration} -body {
    set dir [makeDirectory config]
    set f [open [file join $dir s.toml] w]
    puts $f "include = \"x\"\n\[\[bench\]\]\nname = \"supply_a\"\n\[\[bench\]\]\nname = \"supply_b\""
    close $f
    sweep::cases [file join $dir s.toml]
} -result {supply_a supply_b}

test cases-none {a configuration without benches is an error} -body {
    set dir [makeDirectory empty]
    set f [open [file join $dir s.toml] w]
    puts $f "include = \"x\""
    close $f
    sweep::cases [file join $dir s.toml]
} -returnCodes error -match glob -result {no bench*}

test workers-garbled {a worker count that is not a number is an error} -body {
    sweep::main {two}
} -returnCodes error -match glob -result {*not a positive integer}

cleanupTests

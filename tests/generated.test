package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [temporaryDirectory] generated-[pid]]
file mkdir $tmp

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# COLUMN NETLIST
test column-matches {the committed column is the generator's output} -body {
    exec tclsh [file join $root scripts gen_column.tcl] > [file join $tmp column.spice]
    expr {[slurp [file join $tmp column.spice]] eq [slurp [file join $root cells dewcim_column.spice]]}
} -result 1

test column-has-sixteen-cells {sixteen unit sources plus the pedestal's} -body {
    regexp -all -line {^XSRC_\d+ } [slurp [file join $root cells dewcim_column.spice]]
} -result 16

# WHOLE-MACRO BENCHES
foreach bench {transfer model_points power powerdown memory demo} {
    test bench-$bench-matches "the committed $bench bench is the generator's output" -body {
        exec tclsh [file join $root scripts gen_benches.tcl] $tmp
        expr {[slurp [file join $tmp $bench.sp]] eq [slurp [file join $root benches $bench.sp]]}
    } -result 1
}

foreach bench {model_transfer_tb model_points_tb} {
    test $bench-matches "the committed $bench is the generator's output" -body {
        exec tclsh [file join $root scripts gen_benches.tcl] $tmp
        expr {[slurp [file join $tmp $bench.sv]] eq [slurp [file join $root benches $bench.sv]]}
    } -result 1
}

test model-transfer-tb-same-events "the model's bench has the deck's writes and slots" -body {
    set sv [slurp [file join $root benches model_transfer_tb.sv]]
    set sp [slurp [file join $root benches transfer.sp]]
    list [regexp -all {slot_code\(} $sv] [regexp -all {meas tran tv\d+ when} $sp] \
        [regexp -all {while READY is low} $sv] [regexp -all {meas tran rdy\d+ find} $sp]
} -result {8 7 2 2}

test model-points-tb-same-events "the model's points bench has the points deck's slots" -body {
    set sv [slurp [file join $root benches model_points_tb.sv]]
    set sp [slurp [file join $root benches model_points.sp]]
    list [regexp -all {slot_code\(} $sv] [regexp -all {meas tran tv\d+ when} $sp] \
        [regexp -all {\.ic( v\(xdut\.xcol\.q\d+\)=\{vdd\}){16}} $sp] [regexp -all {dut\.w = 16'hFFFF;} $sv]
} -result {6 5 1 1}

test transfer-from-release "the transfer deck starts in power-down, weights held, CONV high" -body {
    set sp [slurp [file join $root benches transfer.sp]]
    list [regexp {Vs_pd s_pd 0 pwl\(0 \{vdig\} 20.000n \{vdig\} 20.100n 0\)} $sp] \
        [regexp {Vs_conv s_conv 0 pwl\(0 \{vdig\} } $sp] \
        [regexp {\.ic( v\(xdut\.xcol\.q\d+\)=\{vdd\}){16}} $sp] \
        [regexp {meas tran tv0 when v\(valid\)=\$&vh rise=1 td=20.000n} $sp]
} -result {1 1 1 1}

test transfer-ripple-last "the ripple starts after the last clean conversion's slot, before the repeat" -body {
    set sp [slurp [file join $root benches transfer.sp]]
    regexp {VRA vdda vra pulse\(0 40m ([0-9.]+)n 1n 1n 4n 10n\)} $sp -> t_ripple
    regexp {meas tran tv5 when v\(valid\)=\$&vh rise=2 td=[0-9.]+n\nif tv5 gt ([0-9.e-]+)} $sp -> end5
    regexp {meas tran tv6 when v\(valid\)=\$&vh rise=1 td=([0-9.]+)n} $sp -> start6
    list [expr {$t_ripple > $end5 * 1e9}] [expr {$t_ripple < $start6}] \
        [expr {fmod($t_ripple - 5.0, 10.0) == 0}]
} -result {1 1 1}

test sweep-matches "the committed supply sweep is the generator's output" -body {
    exec tclsh [file join $root scripts gen_benches.tcl] $tmp [file join $tmp sweep]
    set same 1
    foreach path [glob -directory [file join $root sweep] *] {
        set name [file tail $path]
        if {[slurp $path] ne [slurp [file join $tmp sweep $name]]} { set same 0 }
    }
    list $same [llength [glob -directory [file join $tmp sweep] *]] \
        [llength [glob -directory [file join $root sweep] *]]
} -result {1 8 8}

test sweep-phases {the clock-rate cases start their ripple 0, 2.5, 5 and 7.5 ns after an edge} -body {
    set starts {}
    foreach name {clock_0 clock_25 clock_50 clock_75 half_50} {
        set text [slurp [file join $root sweep supply_$name.sp]]
        regexp {VRA vdda vra pulse\(0 40m ([0-9.]+)n 1n 1n ([0-9.]+)n ([0-9.]+)n\)} $text -> t0 high period
        lappend starts [format %.1f [expr {fmod($t0 - 5.0, 10.0)}]] $period
    }
    set starts
} -result {0.0 10 2.5 10 5.0 10 7.5 10 5.0 20}

test supply-valid-fails {a conversion without VALID ends a supply sweep run with an error} -body {
    set text [slurp [file join $root sweep supply_clock_0.sp]]
    list [regexp {let tv1 = 1\nmeas tran tv1 when} $text] [regexp {if tv1 gt [0-9.e-]+\n  echo "error: conversion 1 gave no VALID within its slot"\n  quit 1} $text]
} -result {1 1}

test generator-needs-folder {gen_benches.tcl without a folder fails} -body {
    catch {exec tclsh [file join $root scripts gen_benches.tcl]}
} -result 1

file delete -force $tmp
cleanupTests

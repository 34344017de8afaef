package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
# a bench failure exits; here it must raise an error the tests can catch
proc fail {msg} { error $msg }
set cases [file join $root tests cases model]
set tmp [file join /tmp dewcim-model-test-[pid]]
file mkdir $tmp

# AGREEMENT
test agree-known {the largest difference, whatever its sign} -body {
    agree_counts {64 60 32 4 32 0} {63 60 34 4 32 1}
} -result 2

test agree-both-orders {the same worst with the sides swapped} -body {
    agree_counts {63 60 34 4 32 1} {64 60 32 4 32 0}
} -result 2

test agree-worst-first {a worst at the first conversion} -body {
    agree_counts {60 60 32} {64 60 31}
} -result 4

test agree-worst-last {a worst at the last conversion} -body {
    agree_counts {64 60 31} {64 61 35}
} -result 4

test agree-equal {equal codes agree to 0} -body {
    agree_counts {64 60 32 4 32 0} {64 60 32 4 32 0}
} -result 0

test agree-short-fails {a missing code is an error} -body {
    agree_counts {64 60 32} {64 60}
} -returnCodes error -result {agree_counts: 3 model codes against 2 transistor codes}

test agree-empty-fails {no codes at all is an error} -body {
    agree_counts {} {}
} -returnCodes error -result {agree_counts: 0 model codes against 0 transistor codes}

test agree-garbled-fails {a code that is not a whole number is an error} -body {
    agree_counts {64 6x} {64 60}
} -returnCodes error -result {agree_counts: not a code: '6x' or '60'}

# SUBCIRCUIT TEXT
set netlist {* two cells
.subckt a X Y
R1 X Y 1k
.ends a
.SUBCKT dewcim_integrator SUM VOUT
C1 SUM VOUT 2p
.ENDS dewcim_integrator
}
test subckt-one {the named cell alone, .subckt to .ends, any case} -body {
    subckt_text $netlist dewcim_integrator
} -result ".SUBCKT dewcim_integrator SUM VOUT\nC1 SUM VOUT 2p\n.ENDS dewcim_integrator"

test subckt-missing-fails {a missing cell is an error} -body {
    subckt_text $netlist dewcim_bias
} -returnCodes error -result {no subcircuit dewcim_bias in the netlist}

# THE MODEL ON THE TRANSFER DECK'S EVENTS (Icarus), with parameter files of known answers
proc model_run {params} {
    set dir [file join $::tmp model_[file rootname [file tail $params]]]
    file delete -force $dir
    file mkdir $dir
    file copy $params [file join $dir params.txt]
    set log [run_model_transfer $::root $dir]
    set codes {}
    for {set j 0} {$j < 7} {incr j} { lappend codes [figure $log code_$j model.log] }
    list $codes [figure $log err_max model.log]
}

test model-exact {Id = 8 Iu without noise: codes 4k exactly} -body {
    model_run [file join $cases exact.txt]
} -result {{64 60 32 4 0 32 32} 0}

test model-gain-half {Id doubled: every code halves, k = 16 reads 32} -body {
    model_run [file join $cases gain_half.txt]
} -result {{32 30 16 2 0 16 16} 32}

test model-slow-pg {Id's line settling for 4 us: Id is still low at the first conversions,
    so they count too long} -body {
    lassign [model_run [file join $cases slow_pg.txt]] codes err
    list [expr {[lindex $codes 0] > 64}] [expr {$err > 0}]
} -result {1 1}

test model-unknown-parameter-fails {an unknown name in the parameter file is an error} -body {
    model_run [file join $cases unknown.txt]
} -returnCodes error -match glob -result {*unknown parameter unknown_name*}

test model-negative-fails {a parameter out of its range is an error} -body {
    model_run [file join $cases negative.txt]
} -returnCodes error -match glob -result {*out of its range*}

test model-missing-file-fails {a missing parameter file is an error} -body {
    set dir [file join $::tmp model_missing]
    file delete -force $dir
    file mkdir $dir
    run_model_transfer $::root $dir
} -returnCodes error -match glob -result {*cannot open parameter file*}

file delete -force $tmp
cleanupTests

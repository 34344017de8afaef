# Known answers for the transfer deck's figures (err_max, pattern_errors, t_valid_us,
# supply_shift): the generator's own control section runs in ngspice on a stand-in macro whose
# VALID and CODE pins are sources with typed-in codes and times.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
# the generator in an interpreter of its own: its proc names (memory) would shadow tcltest's
interp create gen
gen eval [list source [file join $root scripts gen_benches.tcl]]
set tmp [file join [temporaryDirectory] transfer_figures-[pid]]
file mkdir $tmp

# VALID times (ns), one inside each slot of the transfer deck: two from the release, two pairs,
# the repeat under the ripple. VALID crosses half the supply half-way up its 0.1 ns edge, so
# a VALID typed at 2555 ns is read at 2555.05 ns.

set valid_ns {2555 3700 4700 5200 6000 6600 7500}

# A stand-in for dewcim_macro with the nodes that the control section reads: VALID pulses of
# 10 ns at the given times, each code on the bits from 1 ns before its VALID, READY high unless
# ready_low_ns names a time around which it is low.
proc standin {codes times {ready_low_ns ""}} {
    set valid "pwl(0 0"
    foreach t $times {
        append valid [format " %.1fn 0 %.1fn 1.2 %.1fn 1.2 %.1fn 0" $t [expr {$t + 0.1}] \
            [expr {$t + 10}] [expr {$t + 10.1}]]
    }
    append valid ")"
    set text "* transfer figures on a stand-in macro
.param vdd = 1.2 vdig = 1.2
.subckt standin_bias
Vpg pg 0 0.62
.ends
.subckt standin valid code0 code1 code2 code3 code4 code5 code6 ready
xbias standin_bias
Vvbn vbn 0 0.31
Vvcm vcm 0 0.44
Vvcasu vcasu 0 0.55
Vibo ibo 0 0.7
Vvalid valid 0 $valid
"
    for {set b 0} {$b < 7} {incr b} {
        set pwl "pwl(0 0"
        set level 0
        foreach c $codes t $times {
            set new [expr {(($c >> $b) & 1) ? 1.2 : 0}]
            if {$new != $level} {
                append pwl [format " %.1fn %g %.1fn %g" [expr {$t - 1}] $level [expr {$t - 0.9}] $new]
                set level $new
            }
        }
        append text "Vcode$b code$b 0 $pwl)\n"
    }
    if {$ready_low_ns eq ""} {
        append text "Vready ready 0 1.2\n"
    } else {
        set t $ready_low_ns
        append text [format "Vready ready 0 pwl(0 1.2 %.1fn 1.2 %.1fn 0 %.1fn 0 %.1fn 1.2)\n" \
            [expr {$t - 20}] [expr {$t - 19.9}] [expr {$t + 20}] [expr {$t + 20.1}]]
    }
    append text ".ends
xdut valid code0 code1 code2 code3 code4 code5 code6 ready standin
VDDA0 vdda0 0 1.2
RDDA vdda0 0 10k
VREF vref 0 0.2
RREF vref 0 10k
VPD pd 0 0
"
    return $text
}

# Runs the stand-in with the transfer deck's control section; returns {status figures}, the
# figures a dict of every "name = number" line, status 0 only for a clean ngspice exit
proc run {name codes {times ""} {ready_low_ns ""}} {
    if {$times eq ""} { set times $::valid_ns }
    set path [file join $::tmp $name.sp]
    set f [open $path w]
    puts -nonewline $f "[standin $codes $times $ready_low_ns][gen eval {transfer_events; transfer_control}]"
    close $f
    set status [catch {exec ngspice -b $path 2>@1} out]
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> n v]} { dict set figures $n $v }
        if {[regexp {^(Error|error)} [string trim $line]]} { set status 1 }
    }
    return [list $status $figures]
}

proc pick {result args} {
    lassign $result status figures
    set out [list $status]
    foreach n $args {
        lappend out [expr {[dict exists $figures $n] ? [dict get $figures $n] : "none"}]
    }
    return $out
}

# KNOWN ANSWERS
test exact {right codes: no error, the first VALID 2.53505 us after the release, shift 1} -body {
    pick [run exact {64 60 32 4 0 32 33}] err_max pattern_errors t_valid_us supply_shift
} -result {0 0 0 2.53505 1}

test wakeup-code-off {a first code 3 counts from 64: the wake-up figure is 99} -body {
    pick [run wake_off {61 60 32 4 0 32 32}] err_max pattern_errors t_valid_us supply_shift
} -result {0 3 0 99 0}

test wakeup-code-edge {a first code 2 counts from 64, above and below, still counts} -body {
    list [pick [run wake_high {66 60 32 4 0 32 32}] t_valid_us] \
        [pick [run wake_low {62 60 32 4 0 32 32}] t_valid_us]
} -result {{0 2.53505} {0 2.53505}}

test wakeup-time {the figure follows the first VALID, not a later one} -body {
    pick [run wake_time {64 60 32 4 0 32 32} {1530 3700 4700 5200 6000 6600 7500}] t_valid_us
} -result {0 1.51005}

test shift-both-ways {the ripple's shift is its size, whichever way the code moves} -body {
    list [pick [run shift_up {64 60 32 4 0 31 33}] supply_shift err_max] \
        [pick [run shift_down {64 60 32 4 0 33 31}] supply_shift err_max]
} -result {{0 2 1} {0 2 1}}

test shift-against-last-clean {the shift is taken against the clean k = 8 just before the ripple} -body {
    pick [run shift_ref {64 60 35 4 0 32 32}] supply_shift err_max pattern_errors
} -result {0 0 3 1}

test ripple-not-in-transfer {the rippled code counts in the shift only, not in err_max} -body {
    pick [run ripple_only {64 60 32 4 0 32 40}] supply_shift err_max pattern_errors
} -result {0 8 0 0}

test worst-both-orders {err_max is the worst error wherever it stands} -body {
    list [pick [run worst_first {67 60 32 4 0 33 33}] err_max pattern_errors] \
        [pick [run worst_last {65 60 32 4 0 29 29}] err_max pattern_errors]
} -result {{0 3 0} {0 3 1}}

test pattern-errors-count {codes more than 2 counts off in the written pattern are counted} -body {
    pick [run pattern {64 60 29 7 3 32 32}] err_max pattern_errors
} -result {0 3 3}

# MISSING OR GARBLED INPUT
test missing-valid {a conversion without VALID fails the run} -body {
    lassign [run missing {64 60 32 4 0 32} {2555 3700 4700 5200 6000 6600}] status figures
    list $status [dict exists $figures supply_shift]
} -result {1 0}

test ready-low {weights written while READY is low fail the run} -body {
    lindex [run ready_low {64 60 32 4 0 32 32} "" 3965] 0
} -result 1

test valid-late {a VALID after its slot's end fails the run} -body {
    lindex [run late {64 60 32 4 0 32 32} {2555 3980 4700 5200 6000 6600 7500}] 0
} -result 1

test garbled-code-pin {a code bit the deck cannot read fails the run} -body {
    set path [file join $tmp garbled.sp]
    set text [string map {"Vcode3 code3 0" "Vcode3 code3x 0"} [standin {64 60 32 4 0 32 32} $valid_ns]]
    set f [open $path w]
    puts -nonewline $f "$text[gen eval {transfer_events; transfer_control}]"
    close $f
    set status [catch {exec ngspice -b $path 2>@1} out]
    expr {$status || [regexp -line {^\s*[Ee]rror} $out]}
} -result 1

file delete -force $tmp
cleanupTests

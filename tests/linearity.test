package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linearity.tcl]
proc fail {msg} { error $msg }

# a run's output with code f(k) at every k, two patterns each
proc run_text {f} {
    set text ""
    for {set k 0} {$k <= 16} {incr k} {
        append text "conv $k [$f $k]\nconv $k [$f $k]\n"
    }
    return "${text}done\n"
}
proc ideal {k} { expr {4 * $k} }
proc half {k} { expr {2 * $k} }
proc bump_low {k} { expr {4 * $k + ($k == 3 ? 1 : 0) - ($k == 12 ? 2 : 0)} }
proc bump_high {k} { expr {4 * $k - ($k == 3 ? 2 : 0) + ($k == 12 ? 1 : 0)} }

test lin-ideal {codes 4k: INL, DNL and error 0} -body {
    lrange [linearity [read_conversions [run_text ideal]]] 1 3
} -result {0.0 0.0 0}

test lin-half {codes 2k: INL -32 at k = 16, DNL -2, error 32} -body {
    lrange [linearity [read_conversions [run_text half]]] 1 3
} -result {-32.0 -2.0 32}

test lin-worst-late {the larger INL late, negative} -body {
    lrange [linearity [read_conversions [run_text bump_low]]] 1 3
} -result {-2.0 -2.0 2}

test lin-worst-early {the larger INL early, negative, and DNL's worst at its step} -body {
    lrange [linearity [read_conversions [run_text bump_high]]] 1 3
} -result {-2.0 -2.0 2}

test lin-mean {the mean of unequal codes at one k} -body {
    set text [string map {"conv 5 20\nconv 5 20" "conv 5 21\nconv 5 20"} [run_text ideal]]
    lindex [linearity [read_conversions $text]] 0 5
} -result {5 20.5 0.5 0.5 1}

test lin-missing-k-fails {a k without conversions is an error} -body {
    read_conversions [string map {"conv 7 28\nconv 7 28\n" ""} [run_text ideal]]
} -returnCodes error -result {no conversion at k = 7}

test lin-garbled-fails {a line that is not understood is an error} -body {
    read_conversions [string map {"conv 9 36" "conv 9 3x"} [run_text ideal]]
} -returnCodes error -result {not a conversion line: conv 9 3x}

test lin-unfinished-fails {a run without its last line is an error} -body {
    read_conversions [string map {"done\n" ""} [run_text ideal]]
} -returnCodes error -result {the run did not finish}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dump_stability.tcl]
# a bench failure exits; here it must raise an error the tests can catch
proc fail {msg} { error $msg }

set cell {* a buffer
.subckt buf IN OUT VDD VSS
XP1 D1 IN T VDD sg13_lv_pmos w=4u l=1u
XP2 D2 OUT T VDD sg13_lv_pmos w=4u l=1u
XN1 OUT D2 VSS VSS sg13_lv_nmos w=2u l=1u
+ ng=1
XC OUT D2 cap_cmim w=6u l=6u
.ends buf
.subckt other A B
XQ A OUT B B sg13_lv_nmos w=1u l=1u
.ends other
}

# LOOP BREAK
test break-moves-one-gate {the one MOS gate on OUT moves to the new port} -body {
    set text [loop_break_copy $cell buf OUT OUTI]
    list [regexp -line {^XP2 D2 OUTI T VDD } $text] [regexp -line {^XN1 OUT D2 } $text] \
        [regexp -line {^XC OUT D2 } $text] [regexp -line {^\.subckt buf_lb IN OUT VDD VSS OUTI$} $text] \
        [regexp -line {^\.ends buf_lb$} $text]
} -result {1 1 1 1 1}

test break-keeps-other-cells-out {lines outside the cell are left out} -body {
    regexp {other|XQ} [loop_break_copy $cell buf OUT OUTI]
} -result 0

test break-joins-continuations {a continued device line stays one line} -body {
    regexp -line {^XN1 OUT D2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1$} [loop_break_copy $cell buf OUT OUTI]
} -result 1

test break-no-gate-fails {no MOS gate on the node is an error} -body {
    loop_break_copy $cell buf VSS VSSI
} -returnCodes error -result {expected one MOS gate on VSS in buf, found 0}

test break-two-gates-fails {two gates on the node is an error} -body {
    loop_break_copy [string map {"XN1 OUT D2" "XN1 OUT OUT"} $cell] buf OUT OUTI
} -returnCodes error -result {expected one MOS gate on OUT in buf, found 2}

test break-missing-cell-fails {a missing subcircuit is an error} -body {
    loop_break_copy $cell dewcim_bias DUMP DUMPI
} -returnCodes error -result {no subcircuit dewcim_bias in the netlist}

test break-real-bias {the bias cell has one gate on DUMP, the buffer's input} -body {
    set fh [open [file join $root cells dewcim_bias.spice]]
    set text [loop_break_copy [read $fh] dewcim_bias DUMP DUMPI]
    close $fh
    regexp -all -line {^XDB1 DM1 DUMPI DT VDDA } $text
} -result 1

# LOWEST MARGIN
test lowest-first {the lower margin first} -body {
    lowest_margin {wake 61.5 deint 73.2}
} -result 61.5

test lowest-second {the lower margin second} -body {
    lowest_margin {wake 73.2 deint 61.5}
} -result 61.5

test lowest-negative {a negative margin is the lowest} -body {
    lowest_margin {wake 30 deint -12}
} -result -12

test lowest-garbled {a margin that is not a number fails} -body {
    lowest_margin {wake 61.5 deint nan}
} -returnCodes error -result {margin deint is not a number: nan}

test lowest-empty {no margins fails} -body {
    lowest_margin {}
} -returnCodes error -result {margins must come as name value pairs: }

test lowest-odd {a name without a value fails} -body {
    lowest_margin {wake 61.5 deint}
} -returnCodes error -result {margins must come as name value pairs: wake 61.5 deint}

cleanupTests

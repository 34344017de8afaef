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
foreach bench {transfer wakeup power supply powerdown} {
    test bench-$bench-matches "the committed $bench bench is the generator's output" -body {
        exec tclsh [file join $root scripts gen_benches.tcl] $tmp
        expr {[slurp [file join $tmp $bench.sp]] eq [slurp [file join $root benches $bench.sp]]}
    } -result 1
}

test generator-needs-folder {gen_benches.tcl without a folder fails} -body {
    catch {exec tclsh [file join $root scripts gen_benches.tcl]}
} -result 1

file delete -force $tmp
cleanupTests

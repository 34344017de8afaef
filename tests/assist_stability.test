package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches assist_stability.tcl]
# a bench failure exits; here it must raise an error the tests can catch
proc fail {msg} { error $msg }

set cell {* a follower
.subckt fol IN OUT VDD VSS
XP1 D1 A T VDD sg13_lv_pmos w=8u l=2u
XP2 OUT OUT T VDD sg13_lv_pmos w=8u l=2u
XN1 D1 D1 VSS VSS sg13_lv_nmos w=16u l=2u
+ ng=2
XS IN VDD A VSS sg13_lv_nmos w=1u l=0.13u
XC A VSS cap_cmim w=6u l=6u
.ends fol
.subckt other A B
XQ B A B B sg13_lv_nmos w=1u l=1u
.ends other
}

# LOOP BREAK
test break-moves-gate {the one MOS gate on A moves to AF, and A becomes a port after it} -body {
    set text [break_gate $cell fol A AF]
    list [regexp -line {^\.subckt fol_lb IN OUT VDD VSS AF A$} $text] \
        [regexp -line {^XP1 D1 AF T VDD } $text] [regexp -line {^XS IN VDD A VSS } $text] \
        [regexp -line {^XC A VSS } $text] [regexp -line {^\.ends fol_lb$} $text]
} -result {1 1 1 1 1}

test break-keeps-other-cells-out {lines outside the cell are left out} -body {
    regexp {other|XQ} [break_gate $cell fol A AF]
} -result 0

test break-joins-continuations {a continued device line stays one line} -body {
    regexp -line {^XN1 D1 D1 VSS VSS sg13_lv_nmos w=16u l=2u ng=2$} [break_gate $cell fol A AF]
} -result 1

test break-port-fails {a node that is a port already is an error} -body {
    break_gate $cell fol OUT OUTF
} -returnCodes error -result {OUT is a port of fol already}

test break-no-gate-fails {no MOS gate on the node is an error} -body {
    break_gate $cell fol T TF
} -returnCodes error -result {expected one MOS gate on T in fol, found 0}

test break-two-gates-fails {two gates on the node is an error} -body {
    break_gate [string map {"XN1 D1 D1" "XN1 D1 A"} $cell] fol A AF
} -returnCodes error -result {expected one MOS gate on A in fol, found 2}

test break-missing-cell-fails {a missing subcircuit is an error} -body {
    break_gate $cell dewcim_bias AI AIF
} -returnCodes error -result {no subcircuit dewcim_bias in the netlist}

test break-real-bias {the bias cell has one gate on AI, the start-up OTA's input} -body {
    set fh [open [file join $root cells dewcim_bias.spice]]
    set text [break_gate [read $fh] dewcim_bias AI AIF]
    close $fh
    list [regexp -all -line {^XAP1 AD1 AIF AT VDDA } $text] \
        [regexp -line {^\.subckt dewcim_bias_lb .* VDDA VSSA AIF AI$} $text]
} -result {1 1}

# LOOP DATA AND MARGIN
# T = a / ((1 + j f/p1) (1 + j f/p2)) at 40 points a decade, 1 Hz to 1 GHz, as wrdata writes it
proc two_pole_points {a p1 p2 {phase_offset 0}} {
    set points {}
    for {set i 0} {$i <= 360} {incr i} {
        set f [expr {pow(10, $i / 40.0)}]
        set mag [expr {$a / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        set ph [expr {$phase_offset - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
        lappend points [list $f [expr {20 * log10($mag)}] $ph]
    }
    return $points
}

proc two_pole_answer {a p1 p2} {
    set lo 1.0
    set hi 1e9
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {$a / sqrt((1 + pow($mid / $p1, 2)) * (1 + pow($mid / $p2, 2))) > 1} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [list [expr {180 - (atan($lo / $p1) + atan($lo / $p2)) * 180 / acos(-1)}] $lo]
}

set points_dir [makeDirectory points]
proc write_points {name points} {
    set path [file join $::points_dir $name]
    set fh [open $path w]
    foreach p $points {
        lassign $p f db ph
        puts $fh [format "%.12e %.12e %.12e %.12e" $f $db $f $ph]
    }
    close $fh
    return $path
}

test margin-known {margin and unity-gain frequency of a known two-pole loop} -body {
    lassign [loop_margin [two_pole_points 1000 1e3 2e6]] pm fu t0
    lassign [two_pole_answer 1000 1e3 2e6] pm_ref fu_ref
    list [expr {abs($pm - $pm_ref) < 0.3}] [expr {abs($fu / $fu_ref - 1) < 0.01}] \
        [expr {abs($t0 - 60) < 0.01}] [expr {$pm_ref > 60 && $pm_ref < 75}]
} -result {1 1 1 1}

test margin-tracks-gain {twice the gain: a higher crossing and less margin, as worked out} -body {
    lassign [loop_margin [two_pole_points 2000 1e3 2e6]] pm fu
    lassign [two_pole_answer 2000 1e3 2e6] pm_ref fu_ref
    lassign [two_pole_answer 1000 1e3 2e6] pm_half
    list [expr {abs($pm - $pm_ref) < 0.3}] [expr {abs($fu / $fu_ref - 1) < 0.01}] \
        [expr {$pm_half - $pm > 5}]
} -result {1 1 1}

test margin-inverted-loop {a loop gain of the wrong sign fails} -body {
    loop_margin [two_pole_points 1000 1e3 2e6 180]
} -returnCodes error -match glob -result {*expected a positive real loop gain above 0 dB}

test margin-below-unity {a loop gain below 0 dB from the start fails} -body {
    loop_margin [two_pole_points 0.5 1e3 2e6]
} -returnCodes error -match glob -result {*expected a positive real loop gain above 0 dB}

test margin-two-crossings {a peak that crosses 0 dB again fails} -body {
    set points [two_pole_points 1000 1e3 2e6]
    set i 260
    lset points $i 1 3.0
    loop_margin $points
} -returnCodes error -result {T crosses 0 dB 3 times, expected once}

test read-known {wrdata's columns come back as points} -body {
    set points [read_loop [write_points good.dat [two_pole_points 1000 1e3 2e6]]]
    lassign [loop_margin $points] pm
    lassign [two_pole_answer 1000 1e3 2e6] pm_ref
    list [llength $points] [expr {abs($pm - $pm_ref) < 0.3}]
} -result {361 1}

test read-missing {a missing file fails} -body {
    read_loop [file join [temporaryDirectory] no_such_loop.dat]
} -returnCodes error -match glob -result {missing loop data *no_such_loop.dat}

test read-nan {a value that is not a number fails} -body {
    set path [write_points nan.dat [two_pole_points 1000 1e3 2e6]]
    set fh [open $path a]
    puts $fh "1.1e9 nan 1.1e9 -180"
    close $fh
    read_loop $path
} -returnCodes error -match glob -result {*not a number in: 1.1e9 nan 1.1e9 -180}

test read-columns {a line of three columns fails} -body {
    set path [write_points cols.dat [two_pole_points 1000 1e3 2e6]]
    set fh [open $path a]
    puts $fh "1.1e9 -40 1.1e9"
    close $fh
    read_loop $path
} -returnCodes error -match glob -result {*expected four columns: 1.1e9 -40 1.1e9}

test read-falling {a frequency that does not rise fails} -body {
    set path [write_points fall.dat [two_pole_points 1000 1e3 2e6]]
    set fh [open $path a]
    puts $fh "1 60 1 0"
    close $fh
    read_loop $path
} -returnCodes error -match glob -result {*frequency does not rise at 1}

test read-too-few {a file of three points fails} -body {
    read_loop [write_points few.dat [lrange [two_pole_points 1000 1e3 2e6] 0 2]]
} -returnCodes error -match glob -result {*3 points, too few for a loop}

# INJECTION THROUGH NGSPICE
test injection-known-loop {the injection lines on a known loop give its margin} -body {
    set dir [makeDirectory injection]
    set fh [open [file join $root tests cases loop_two_pole.cir]]
    set circuit [read $fh]
    close $fh
    set fh [open [file join $dir loop.sp] w]
    puts $fh "$circuit\n.control\nset num_threads=1\nop\n[injection_control f r]\n.endc\n.end"
    close $fh
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b loop.sp > loop.log 2>@1}]
    cd $here
    lassign [loop_margin [read_loop [file join $dir loop.dat]]] pm fu t0
    # T(s) = 1000 / (1 + j f / 1 kHz) * 1 MOhm / (1 MOhm + 1 kOhm) / (1 + j f / 2.0 MHz), nearly
    lassign [two_pole_answer [expr {1000 * 1e6 / (1e6 + 1e3)}] 1e3 [expr {1 / (2 * acos(-1) * 1e3 * 79.577e-12 * 1e6 / (1e6 + 1e3))}]] pm_ref fu_ref
    list $status [expr {abs($pm - $pm_ref) < 0.5}] [expr {abs($fu / $fu_ref - 1) < 0.01}] \
        [expr {abs($t0 - 20 * log10(1000 * 1e6 / (1e6 + 1e3))) < 0.01}]
} -result {0 1 1 1}

# WHOLE BENCH WITHOUT ITS INPUTS
test bench-no-run-folder {the bench without SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set r [catch {exec [info nameofexecutable] [file join $root benches assist_stability.tcl] 2>@1} out]
    array set ::env $saved
    list $r [string match "*SIGNOFF_DIR is not set*" $out]
} -result {1 1}

test bench-missing-netlist {the bench with a missing netlist fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory bench]
    set ::env(SIGNOFF_HEADER) [file join $root tests cases loop_two_pole.cir]
    set ::env(SIGNOFF_NETLIST) [file join [temporaryDirectory] no_such_netlist.spice]
    set here [pwd]
    cd $root
    set r [catch {exec [info nameofexecutable] [file join $root benches assist_stability.tcl] 2>@1} out]
    cd $here
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    list $r [string match "*missing file*no_such_netlist.spice*" $out]
} -result {1 1}

cleanupTests

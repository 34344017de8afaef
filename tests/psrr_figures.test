# psrr_figures.test -- tcltest suite for benches/psrr_figures.inc, the psrr bench's AC runs and
# figures (psrr_db, psrr_vout_db), on stand-in linear decks in tests/cases/psrr_*.sp.
#
# Run: tclsh tests/psrr_figures.test   (exits non-zero on any failure)
# The cases run `ngspice -b` on tests/cases/psrr_*.sp, which include the bench's own
# benches/psrr_figures.inc; without ngspice they fail, they are not skipped.
# Expected figures are typed in, worked out by hand for psrr_known.sp at 1 MHz:
#   A_dm = 1.05                                    a_dm_db = 20 log10 1.05 = 0.42379 dB
#   VCM = 0.37 / (1 + j) = 0.185 - 0.185j (a pole at 1 MHz) per volt of VDDA
#   VOUT = 0.38                                    a_vout_db = 20 log10 0.38 = -8.40433 dB
#   VOUT - VCM = 0.195 + 0.185j, |.| = 0.268794    a_cmp_db = -11.41162 dB
#   psrr_db = 0.42379 + 11.41162 = 11.83541 dB;    psrr_vout_db = 0.42379 + 8.40433 = 8.82811 dB
# Wrong arithmetic lands far off: A_dm twice or half is 6.02 dB off; VCM added instead of
# subtracted, |0.565 - 0.185j| = 0.594516, gives 4.93 dB; magnitudes subtracted,
# 0.38 - 0.261630 = 0.118370, give 18.94 dB; VOUT alone in place of VOUT - VCM gives 8.83 dB.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    psrr_figures_test_[pid]]
file delete -force $tmp
file mkdir $tmp

# HELPERS

# Runs tests/cases/NAME.sp in ngspice from a folder of its own; returns its output (stdout and
# stderr). ngspice exits 0 even where its control lines fail, so the output is what is judged.
proc run_case {name} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file join $::cases $name.sp] 2>@1} out]
    cd $here
    if {$status && ![string match "*Circuit:*" $out]} {
        error "ngspice did not run $name.sp: $out"
    }
    return $out
}

# The psrr figures that a run printed, as a dict; a figure line whose value is not a number
# is an error (signoff would not read it either).
proc psrr_figures {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(a_dm_db|a_cmp_db|a_vout_db|psrr_db|psrr_vout_db) = ?(.*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "not a number: $line"
            }
            dict set d $name $value
        }
    }
    return $d
}

# ok, or what was got, against a typed value in dB.
proc near_db {d name expected tol} {
    if {![dict exists $d $name]} {
        return "no $name"
    }
    set x [dict get $d $name]
    if {abs($x - $expected) <= $tol} {
        return ok
    }
    return "$name = $x, expected $expected within $tol dB"
}

# KNOWN ANSWER
set known [psrr_figures [run_case psrr_known]]

test known-psrr {psrr_db: VOUT - VCM from complex values, referred through A_dm} -body {
    near_db $known psrr_db 11.83541 0.005
} -result ok

test known-psrr-vout {psrr_vout_db: VOUT alone, referred through A_dm} -body {
    near_db $known psrr_vout_db 8.82811 0.005
} -result ok

test known-transfers {A_dm, |VOUT - VCM| and |VOUT| per volt of VDDA, each as set} -body {
    list [near_db $known a_dm_db 0.42379 0.005] [near_db $known a_cmp_db -11.41162 0.005] \
        [near_db $known a_vout_db -8.40433 0.005]
} -result {ok ok ok}

test known-consistent {each psrr figure is A_dm over its own transfer} -body {
    dict with known {
        list [expr {abs($psrr_db - ($a_dm_db - $a_cmp_db)) < 1e-3}] \
            [expr {abs($psrr_vout_db - ($a_dm_db - $a_vout_db)) < 1e-3}]
    }
} -result {1 1}

# THE BENCH USES THE SAME LINES
test bench-includes-figures {psrr.sp includes psrr_figures.inc after its own control block} -body {
    set fh [open [file join $root benches psrr.sp]]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] ne "*"} {
            lappend lines [string trim $line]
        }
    }
    set endc [lsearch -exact $lines .endc]
    set inc [lsearch -exact $lines {.include psrr_figures.inc}]
    list [expr {$endc >= 0 && $inc > $endc}] \
        [llength [lsearch -all -regexp $lines {psrr_db|psrr_vout_db|a_cmp_db}]]
} -result {1 0}

# MISSING OR GARBLED INPUT: NO FIGURE
test no-vcm-node {a deck without the node vcm prints no figure} -body {
    set out [run_case psrr_no_vcm]
    list [dict size [psrr_figures $out]] [string match "*no figures*" $out] \
        [string match "*Error*" $out]
} -result {0 1 1}

test no-vdm-source {a deck without the differential source VDM prints no figure} -body {
    set out [run_case psrr_no_vdm]
    list [dict size [psrr_figures $out]] [string match "*no figures*" $out] \
        [string match "*Error*" $out]
} -result {0 1 1}

test ac-fails {AC runs without an operating point print no figure} -body {
    set out [run_case psrr_ac_fails]
    list [dict size [psrr_figures $out]] [string match "*no figures*" $out] \
        [string match "*ac simulation(s) aborted*" $out]
} -result {0 1 1}

test garbled-figure-line {a figure line without a number is an error, not a figure} -body {
    list [catch {psrr_figures "psrr_db = \npsrr_vout_db = 3"} msg] $msg
} -result {1 {not a number: psrr_db = }}

file delete -force $tmp
cleanupTests

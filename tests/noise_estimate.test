# noise_estimate.test -- tcltest suite for scripts/noise_estimate.tcl
#
# Run: tclsh tests/noise_estimate.test   (exits non-zero on any failure)
# The ngspice cases run `ngspice -b` on tests/cases/*.sp in a temporary directory; without
# ngspice those tests fail, they are not skipped. Expected figures are typed in, worked out by
# hand from kT/C and the formulas of "Non-equilibrium Johnson noise" (sections "Constant-current
# source" and "Integration on a feedback capacitor"), with k = 1.380649e-23 J/K:
#   300 K, 1 pF: kT/C = 4.141947e-9 V^2, 64.358 uV rms;  4 pF: 1.035487e-9 V^2, 32.179 uV rms
#   R-fed integrator, tau = 100 kOhm * 1 pF = 100 ns, v^2 = (kT/C)(1 + 2t/tau):
#     t = 25 ns: 6.212921e-9 V^2, 78.822 uV;  t = 100 ns: 1.242584e-8 V^2, 111.471 uV;
#     t = 400 ns: 3.727752e-8 V^2, 193.074 uV

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts noise_estimate.tcl]
set cases [file join $here cases]
source $script

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    noise_estimate_test_[pid]]
file delete -force $tmp
file mkdir $tmp

# ---------------------------------------------------------------- helpers

# Run the estimator's command line; returns {exit-status output}, output being stdout, or
# stderr when the exit status is not zero.
proc cli {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $out]
        }
        return -options $opts $out
    }
    return [list 0 $out]
}

# `name = number` lines to a dict; anything else in the output is an error.
proc figures {text} {
    set d [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "not a `name = number` line: $line"
        }
        dict set d $name $value
    }
    return $d
}

# Run the estimator; it must succeed. Returns its figures.
proc estimate {args} {
    lassign [cli {*}$args] status out
    if {$status != 0} {
        error "estimator failed ($status): $out"
    }
    return [figures $out]
}

# Relative error of x against the typed expected value.
proc relerr {x expected} {
    return [expr {abs($x - $expected) / abs($expected)}]
}

# Check a figure against its expected value, within a relative tolerance.
proc near {x expected tol} {
    if {[relerr $x $expected] <= $tol} {
        return ok
    }
    return "got $x, expected $expected within [expr {100.0 * $tol}]%"
}

# Log grid from f1 to f2, n points a decade (both ends included).
proc loggrid {f1 f2 n} {
    set out {}
    set m [expr {int(round($n * log10($f2 / $f1)))}]
    for {set i 0} {$i <= $m} {incr i} {
        lappend out [expr {$f1 * pow(10.0, double($i) / $n)}]
    }
    return $out
}

# Write a file the way wrdata does: header of names, then rows. columns is a list of
# {name body} where body is an expression of $f.
proc write_spectrum {path freqs columns} {
    set fh [open $path w]
    set line [format " %-15s" frequency]
    foreach {name body} $columns {
        append line [format " %-15s" $name]
    }
    puts $fh $line
    foreach f $freqs {
        set line [format " %.8e" $f]
        foreach {name body} $columns {
            append line [format "  %.8e" [expr $body]]
        }
        puts $fh $line
    }
    close $fh
    return $path
}

# Run one ngspice deck from tests/cases in its own directory; returns that directory.
proc run_deck {name} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    set old [pwd]
    cd $dir
    try {
        exec ngspice -b [file join $::cases $name.sp] > [file join $dir $name.log] 2>@1
    } finally {
        cd $old
    }
    return $dir
}

# Expect a failure: non-zero exit and an `error:` line, no figures.
proc fails {args} {
    lassign [cli {*}$args] status out
    if {$status == 0} {
        return "exit status 0: $out"
    }
    if {![string match "error: *" $out]} {
        return "no error message: $out"
    }
    return fail
}

# ---------------------------------------------------------------- R-C bench (integrate)

set rc_dir ""
test rc-0 {the R-C deck runs in ngspice and writes both results} -body {
    set rc_dir [run_deck rc_noise]
    list [file exists $rc_dir/rc_noise_1p.dat] [file exists $rc_dir/rc_noise_4p.dat]
} -result {1 1}

test rc-1 {R-C 1 pF at 300 K integrates to kT/C = 64.36 uV rms} -body {
    set d [estimate integrate $rc_dir/rc_noise_1p.dat]
    near [dict get $d rms_v] 64.36e-6 0.02
} -result ok

test rc-2 {R-C 4 pF at 300 K integrates to kT/C = 32.18 uV rms} -body {
    set d [estimate integrate $rc_dir/rc_noise_4p.dat]
    near [dict get $d rms_v] 32.18e-6 0.02
} -result ok

test rc-3 {the R-C result is tight: within 0.2% of 4.141947e-9 V^2} -body {
    set d [estimate integrate $rc_dir/rc_noise_1p.dat]
    near [dict get $d total_v2] 4.141947e-9 0.002
} -result ok

test rc-4 {integrate mode prints the default f_low of 1 Hz and the file's end} -body {
    set d [estimate integrate $rc_dir/rc_noise_1p.dat]
    list [dict get $d f_low_hz] [dict get $d f_high_hz]
} -result {1 1e+13}

# ---------------------------------------------------------------- resistor-fed integrator

set rf_dir ""
test rfed-0 {the resistor-fed integrator deck runs in ngspice} -body {
    set rf_dir [run_deck rfed_integrator]
    file exists $rf_dir/rfed_integrator.dat
} -result 1

foreach {t v2 rms} {
    25e-9  6.212921e-9 78.822e-6
    100e-9 1.242584e-8 111.471e-6
    400e-9 3.727752e-8 193.074e-6
} {
    test rfed-t$t "window t = $t s gives (kT/C)(1 + 2t/tau) = $rms V rms" -body {
        set d [estimate window $rf_dir/rfed_integrator.dat -cf 1e-12 -t $t -temp_c 26.85 \
            -count 3.64e-3]
        list [near [dict get $d rms_v] $rms 0.03] [near [dict get $d total_v2] $v2 0.03] \
            [near [dict get $d rms_counts] [expr {$rms / 3.64e-3}] 0.03]
    } -result {ok ok ok}
}

test rfed-ktc {the reset term is kT/Cf, printed in counts} -body {
    set d [estimate window $rf_dir/rfed_integrator.dat -cf 1e-12 -t 100e-9 -temp_c 26.85 \
        -count 3.64e-3]
    # 64.358 uV / 3.64 mV = 0.017681 counts
    list [near [dict get $d ktc_v2] 4.141947e-9 0.001] \
        [near [dict get $d ktc_counts] 0.017681 0.001]
} -result {ok ok}

test rfed-shares {device shares add up to the current noise; R1 carries all of it} -body {
    set d [estimate window $rf_dir/rfed_integrator.dat -cf 1e-12 -t 100e-9 -temp_c 26.85 \
        -count 3.64e-3]
    set cur [dict get $d current_counts2]
    set r1 [dict get $d share_r1]
    set rl [dict get $d share_rl]
    list [near [expr {$r1 + $rl}] $cur 0.01] [expr {$r1 > 0.99 * $cur}] \
        [near [expr {[dict get $d ktc_counts2] + $r1 + $rl}] [dict get $d total_counts2] 0.01]
} -result {ok 1 ok}

# ---------------------------------------------------------------- synthetic spectra

# Flat S_i = 1e-24 A^2/Hz, T = 320 ns, Cf = 2.2 pF, 300 K, one count 3.64 mV:
#   S_i T/(2 Cf^2) = 3.2e-31 / 9.68e-24 = 3.305785e-8 V^2; kT/Cf = 1.882703e-9 V^2;
#   total 3.494055e-8 V^2 = 186.924 uV = 0.0513527 counts.
foreach {name n} {dense 20 coarse 1} {
    test flat-$name "flat current noise, $n points a decade: S_i T/(2 Cf^2) + kT/Cf" -body {
        set path [write_spectrum $tmp/flat_$name.dat [loggrid 1 1e12 $n] {
            onoise_spectrum {1e-12 * 1e6}
            inoise_spectrum {1e-12}
        }]
        set d [estimate window $path -cf 2.2e-12 -t 320e-9 -temp_c 26.85 -count 3.64e-3]
        list [near [dict get $d current_v2] 3.305785e-8 0.0005] \
            [near [dict get $d total_v2] 3.494055e-8 0.0005] \
            [near [dict get $d rms_counts] 0.0513527 0.0005] \
            [dict get $d f_low_hz] [dict get $d t_window_s] [dict get $d count_v]
    } -result {ok ok ok 1 3.2e-07 0.00364}
}

# S_i = K f^2, K = 1e-36, T = 1 us, Cf = 1 pF, integrated to f_high = (n + 1/4)/T or
# (n + 3/4)/T: K/(pi T)^2 [f_h/2 - sin(2 pi f_h T)/(4 pi T)] (T/Cf)^2, the sine term 1.6%:
#   f_h = 10.25 MHz: 1.013212e11 * (5.125e6 - 7.957747e4) * 1e-24 = 5.112083e-7 V^2
#   f_h = 10.75 MHz: 1.013212e11 * (5.375e6 + 7.957747e4) * 1e-24 = 5.526644e-7 V^2
foreach {fh v2} {10.25e6 5.112083e-7 10.75e6 5.526644e-7} {
    test rising-$fh "S_i ~ f^2 up to $fh Hz: the sinc^2 ripple is resolved between points" -body {
        set path [write_spectrum $tmp/rising.dat [loggrid 1 1e8 10] {
            onoise_spectrum {1e-18 * $f * 1e6}
            inoise_spectrum {1e-18 * $f}
        }]
        set d [estimate window $path -cf 1e-12 -t 1e-6 -temp_c 26.85 -count 3.64e-3 \
            -f_high $fh]
        list [near [dict get $d current_v2] $v2 0.0005] [dict get $d f_high_hz]
    } -result [list ok [format %.6g $fh]]
}

# S_i = K/f, K = 1e-22 A^2, T = 320 ns, Cf = 2.2 pF. Far below 1/T sinc^2 = 1, so moving
# f_low from 100 Hz to 1 Hz adds K (T/Cf)^2 ln(100) = 1e-22 * 2.115702e10 * 4.605170
#   = 9.743165e-12 V^2.
test flicker-flow {1/f noise: a lower f_low gives more, by K (T/Cf)^2 ln(f2/f1)} -body {
    set path [write_spectrum $tmp/flicker.dat [loggrid 1 1e12 10] {
        onoise_spectrum {1e-11 / sqrt($f) * 1e6}
        inoise_spectrum {1e-11 / sqrt($f)}
    }]
    set a [estimate window $path -cf 2.2e-12 -t 320e-9 -temp_c 26.85 -count 3.64e-3]
    set b [estimate window $path -cf 2.2e-12 -t 320e-9 -temp_c 26.85 -count 3.64e-3 \
        -f_low 100]
    set va [dict get $a current_v2]
    set vb [dict get $b current_v2]
    list [dict get $a f_low_hz] [dict get $b f_low_hz] [expr {$va > $vb}] \
        [near [expr {$va - $vb}] 9.743165e-12 0.002]
} -result {1 100 1 ok}

# Two devices at SUM, 3:1 in power, output gain 1e6 V/A; sub-source columns are ignored.
test shares-split {shares follow each device's part of onoise and sum to the total} -body {
    set path [write_spectrum $tmp/shares.dat [loggrid 1 1e12 10] {
        onoise_spectrum       {2e-12 * 1e6}
        inoise_spectrum       {2e-12}
        onoise_m.xa.nmos      {sqrt(3.0) * 1e-12 * 1e6}
        onoise_m.xa.nmos_id   {sqrt(3.0) * 1e-12 * 1e6}
        onoise_m.xa.nmos_1f   {0.0}
        onoise_rb             {1e-12 * 1e6}
    }]
    set d [estimate window $path -cf 2.2e-12 -t 320e-9 -temp_c 26.85 -count 3.64e-3]
    set a [dict get $d share_m.xa.nmos]
    set b [dict get $d share_rb]
    # S_i = 4e-24: current part 4 * 3.305785e-8 V^2 = 1.322314e-7 V^2 = 0.00998007 counts^2
    list [near [expr {$a / $b}] 3.0 0.001] \
        [near [expr {$a + $b}] [dict get $d current_counts2] 0.001] \
        [near [dict get $d current_counts2] 0.00998007 0.002] \
        [dict exists $d share_m.xa.nmos_id]
} -result {ok ok ok 0}

test shares-missing {device columns that do not add up to onoise_spectrum are refused} -body {
    set path [write_spectrum $tmp/shares_missing.dat [loggrid 1 1e12 10] {
        onoise_spectrum {2e-12 * 1e6}
        inoise_spectrum {2e-12}
        onoise_rb       {1e-12 * 1e6}
    }]
    fails window $path -cf 2.2e-12 -t 320e-9 -temp_c 26.85 -count 3.64e-3
} -result fail

test procs-1 {as a package: the window integral of a flat PSD, coarse grid} -body {
    set f [loggrid 1 1e12 1]
    set y [lrepeat [llength $f] 1.0]
    # integral of sinc^2(pi f T) df from 0 to infinity is 1/(2T) = 1.5625e6 Hz
    near [::noise_estimate::integrate_window_psd $f $y 1 1e12 320e-9] 1.5625e6 0.001
} -result ok

test procs-2 {as a package: kT/C} -body {
    near [::noise_estimate::ktc 300.0 1e-12] 4.141947e-9 1e-6
} -result ok

# ---------------------------------------------------------------- failures

set good [write_spectrum $tmp/good.dat [loggrid 1 1e12 10] {
    onoise_spectrum {1e-6}
    inoise_spectrum {1e-12}
}]
set wopts {-cf 2.2e-12 -t 320e-9 -temp_c 26.85 -count 3.64e-3}

test fail-ok {the reference file for the failure cases itself passes} -body {
    lindex [cli window $good {*}$wopts] 0
} -result 0

test fail-missing-file {missing file} -body {
    fails window $tmp/no_such.dat {*}$wopts
} -result fail

test fail-empty-file {empty file} -body {
    close [open $tmp/empty.dat w]
    list [fails window $tmp/empty.dat {*}$wopts] [fails integrate $tmp/empty.dat]
} -result {fail fail}

test fail-header-only {header but no rows} -body {
    set fh [open $tmp/header.dat w]
    puts $fh " frequency       onoise_spectrum inoise_spectrum"
    close $fh
    fails window $tmp/header.dat {*}$wopts
} -result fail

proc edit_good {name from to} {
    set fh [open $::good r]
    set text [read $fh]
    close $fh
    set i [string first $from $text]
    if {$i < 0} {
        error "no \"$from\" in the reference file"
    }
    set text [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test fail-garbled {garbled number} -body {
    fails window [edit_good garbled.dat 1.00000000e-12 1.0000x000e-12] {*}$wopts
} -result fail

test fail-nan {NaN value} -body {
    fails window [edit_good nan.dat 1.00000000e-12 nan] {*}$wopts
} -result fail

test fail-inf {infinite value} -body {
    fails integrate [edit_good inf.dat 1.00000000e-06 inf]
} -result fail

test fail-short-row {a row with a value missing} -body {
    fails window [edit_good short.dat "  1.00000000e-12" ""] {*}$wopts
} -result fail

test fail-missing-column {missing inoise_spectrum in window mode, onoise in integrate mode} -body {
    set a [write_spectrum $tmp/no_inoise.dat [loggrid 1 1e12 10] {onoise_spectrum {1e-6}}]
    set b [write_spectrum $tmp/no_onoise.dat [loggrid 1 1e12 10] {inoise_spectrum {1e-12}}]
    list [fails window $a {*}$wopts] [fails integrate $b]
} -result {fail fail}

test fail-non-monotonic {frequency not increasing} -body {
    set f [loggrid 1 1e12 10]
    set f [lreplace $f 50 51 [lindex $f 51] [lindex $f 50]]
    set path [write_spectrum $tmp/swapped.dat $f {
        onoise_spectrum {1e-6}
        inoise_spectrum {1e-12}
    }]
    list [fails window $path {*}$wopts] [fails integrate $path]
} -result {fail fail}

test fail-repeated-frequency {a repeated frequency} -body {
    set f [loggrid 1 1e12 10]
    set f [lreplace $f 50 50 [lindex $f 49]]
    set path [write_spectrum $tmp/repeated.dat $f {
        onoise_spectrum {1e-6}
        inoise_spectrum {1e-12}
    }]
    fails window $path {*}$wopts
} -result fail

test fail-f-low-below-data {f_low below the first frequency: no flat extension} -body {
    set path [write_spectrum $tmp/from10.dat [loggrid 10 1e12 10] {
        onoise_spectrum {1e-6}
        inoise_spectrum {1e-12}
    }]
    list [fails window $path {*}$wopts] [fails window $good {*}$wopts -f_low 0.5] \
        [fails integrate $path]
} -result {fail fail fail}

test fail-f-high-above-data {f_high above the last frequency} -body {
    fails window $good {*}$wopts -f_high 2e12
} -result fail

test fail-few-points {fewer than five points} -body {
    set path [write_spectrum $tmp/few.dat {1 10 100 1000} {
        onoise_spectrum {1e-6}
        inoise_spectrum {1e-12}
    }]
    fails window $path {*}$wopts
} -result fail

test fail-missing-argument {each required option, the file and the mode} -body {
    set out {}
    foreach drop {-cf -t -temp_c -count} {
        set opts [dict remove $wopts $drop]
        lappend out [fails window $good {*}$opts]
    }
    lappend out [fails window] [fails] [fails window $good -cf]
    lappend out [fails bogus $good] [fails window $good {*}$wopts -tt 1]
    lappend out [fails window $good -cf 2.2e-12 -t abc -temp_c 26.85 -count 3.64e-3]
    set out
} -result {fail fail fail fail fail fail fail fail fail fail}

test fail-bad-values {zero or negative Cf, window or count} -body {
    list [fails window $good -cf 0 -t 320e-9 -temp_c 26.85 -count 3.64e-3] \
        [fails window $good -cf 2.2e-12 -t -1e-9 -temp_c 26.85 -count 3.64e-3] \
        [fails window $good -cf 2.2e-12 -t 320e-9 -temp_c 26.85 -count 0]
} -result {fail fail fail}

test fail-names-with-spaces {a header that does not match the columns} -body {
    set fh [open $tmp/spaces.dat w]
    puts $fh " frequency       onoise_n.xr1.nr1_body thermal noise onoise_spectrum inoise_spectrum"
    foreach f [loggrid 1 1e6 2] {
        puts $fh [format " %.8e  %.8e  %.8e  %.8e" $f 1e-6 1e-6 1e-12]
    }
    close $fh
    fails window $tmp/spaces.dat {*}$wopts
} -result fail

test fail-negative-psd {a negative spectral density} -body {
    fails window [edit_good negative.dat 1.00000000e-12 -1.00000000e-12] {*}$wopts
} -result fail

# ---------------------------------------------------------------- end

set failed [expr {$::tcltest::numTests(Failed) > 0 || $::tcltest::numTests(Total) == 0}]
cleanupTests
file delete -force $tmp
exit [expr {$failed ? 1 : 0}]

#!/usr/bin/env tclsh
# noise_estimate.tcl -- reset-and-integrate noise estimate from an ngspice .noise result.
#
# ngspice has no periodic noise analysis, so the noise of a reset integrator read at the end
# of a window T is estimated from a stationary .noise run ("Non-equilibrium Johnson noise",
# sections "Constant-current source" and "Integration on a feedback capacitor"):
#
#   v^2 = kT/Cf + integral_{f_low}^{f_high} S_i(f) (T/Cf)^2 sinc^2(pi f T) df
#
# S_i is the one-sided noise current PSD at the summing node (A^2/Hz). The bench runs
#   .noise v(VOUT) IIN dec N f1 f2 1
# with IIN a current source into the summing node, so inoise_spectrum is that current
# (A/sqrt(Hz)). With the last argument (points per summary) set, ngspice also gives each
# device's output noise onoise_<device> in V/sqrt(Hz); their squares add up to
# onoise_spectrum^2. Referred to the summing node a device's PSD is
# onoise_<device>^2 / |H|^2 with |H| = onoise_spectrum / inoise_spectrum.
#
# Input file: written in the bench's control block after `setplot noise1` by
#   set wr_vecnames
#   set wr_singlescale
#   wrdata FILE onoise_spectrum inoise_spectrum onoise_<device> ...
# i.e. a header row of names ("frequency" first) and one row of numbers per frequency.
# Sub-source columns (onoise_<device>_<source>) may be present; they are left out of the split.
# ngspice 45 names: onoise_r1 for a SPICE resistor R1; onoise_n.xm1.nsg13_lv_nmos for an OSDI
# (PSP) instance XM1; onoise_n.xr1.nr1 for a kit resistor XR1. The kit resistor's sub-sources
# have spaces in their names ("..._body thermal noise"), so `wrdata ... all` cannot be read back:
# name the device totals. The device columns must add up to onoise_spectrum (within 1%,
# checked), so a bench must list every noisy device.
#
# Command line:
#   tclsh noise_estimate.tcl integrate FILE ?-f_low HZ? ?-f_high HZ?
#       total output noise: total_v2 = integral onoise_spectrum^2 df, rms_v = sqrt(total_v2)
#   tclsh noise_estimate.tcl window FILE -cf F -t S -temp_c C -count V ?-f_low HZ? ?-f_high HZ?
#       reset plus window noise on Cf, in volts and counts (one count = V volts)
# f_low defaults to 1 Hz (1/f noise is integrated from there; the file must start at or below
# it); f_high defaults to the file's last frequency. Output lines are `name = number`;
# integrate mode prints f_low_hz, f_high_hz, total_v2, rms_v; window mode prints
#   f_low_hz, f_high_hz, t_window_s, cf_f, temp_k, count_v,
#   ktc_v2, ktc_counts2, ktc_counts        reset term kT/Cf
#   current_v2, current_counts2            integrated current noise
#   share_<device>                         each device's part of current_counts2 (counts^2)
#   total_v2, total_counts2, rms_v, rms_counts
# Any bad input prints `error: ...` on stderr and exits with status 1.
#
# As a package (`source noise_estimate.tcl`), the procs below are the steps; they raise
# Tcl errors with code {NOISE_ESTIMATE} instead of exiting.

package require Tcl 8.6
package provide noise_estimate 1.0

namespace eval ::noise_estimate {
    variable k_boltzmann 1.380649e-23  ;# J/K, exact since the 2019 SI
    variable f_low_default 1.0         ;# Hz, lowest frequency integrated unless given
    variable min_points 5              ;# fewer rows than this is not a spectrum
    variable share_tolerance 0.01      ;# device columns must add up to the total within 1%
    variable samples_per_period 16     ;# sinc^2 samples per period 1/T (Simpson in ln f)
    variable min_log_steps 32          ;# Simpson steps between two file points, at least
    variable f_resolved_t 100.0        ;# sinc^2 resolved up to f = 100/T, averaged above
}

# Raise an estimator error (the command line turns it into stderr + exit 1).
proc ::noise_estimate::fail {msg} {
    return -code error -errorcode {NOISE_ESTIMATE} $msg
}

# A plain finite decimal number, as wrdata writes it; nan, inf and hex are refused.
proc ::noise_estimate::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "not a number: \"$text\" ($where)"
    }
    set x [expr {double($text)}]
    if {$x != $x || abs($x) > 1e300} {
        fail "not a finite number: \"$text\" ($where)"
    }
    return $x
}

# Read a wrdata file (wr_vecnames, wr_singlescale). Returns a dict name -> list of values,
# with "frequency" the first column; a repeated name keeps its first column.
proc ::noise_estimate::read_wrdata {path} {
    variable min_points
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        fail "empty file: $path"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency"} {
        fail "$path: header must start with \"frequency\" (wrdata with wr_vecnames)"
    }
    set ncol [llength $names]
    set rows {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncol} {
            fail "$path line $lineno: [llength $fields] values for $ncol names\
                (a vector name with spaces in the header? write device totals by name)"
        }
        set row {}
        foreach field $fields name $names {
            lappend row [number $field "$path line $lineno, $name"]
        }
        lappend rows $row
    }
    if {[llength $rows] < $min_points} {
        fail "$path: [llength $rows] data rows, need at least $min_points"
    }
    set data [dict create]
    set i 0
    foreach name $names {
        if {![dict exists $data $name]} {
            set col {}
            foreach row $rows {
                lappend col [lindex $row $i]
            }
            dict set data $name $col
        }
        incr i
    }
    check_frequency [dict get $data frequency] $path
    return $data
}

# Frequencies must be positive and strictly increasing.
proc ::noise_estimate::check_frequency {f where} {
    set prev 0.0
    set i 0
    foreach x $f {
        incr i
        if {$x <= $prev} {
            fail "$where: frequency not positive and increasing at row $i ($x after $prev)"
        }
        set prev $x
    }
}

# One named column; a missing one is an error. Spectral densities must not be negative.
proc ::noise_estimate::column {data name} {
    if {![dict exists $data $name]} {
        fail "missing column: $name"
    }
    set col [dict get $data $name]
    if {$name ne "frequency"} {
        foreach x $col {
            if {$x < 0} {
                fail "negative value in $name: $x"
            }
        }
    }
    return $col
}

# Device names from onoise_<device> columns: onoise_spectrum is the total, and a column whose
# name extends another device's name by "_<source>" is that device's sub-source.
proc ::noise_estimate::device_names {data} {
    set all {}
    foreach name [dict keys $data] {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            lappend all [string range $name 7 end]
        }
    }
    set devices {}
    foreach d $all {
        set sub 0
        foreach other $all {
            if {$other ne $d && [string first "${other}_" $d] == 0} {
                set sub 1
                break
            }
        }
        if {!$sub} {
            lappend devices $d
        }
    }
    return $devices
}

# Elementwise square of a V/sqrt(Hz) or A/sqrt(Hz) column: a PSD.
proc ::noise_estimate::square {col} {
    set out {}
    foreach x $col {
        lappend out [expr {$x * $x}]
    }
    return $out
}

# PSD at f between (fa, ya) and (fb, yb): a power law (straight in log-log), or a straight
# line where either end is zero.
proc ::noise_estimate::interp {fa ya fb yb f} {
    if {$ya > 0 && $yb > 0} {
        return [expr {$ya * exp(log($yb / $ya) * log($f / $fa) / log($fb / $fa))}]
    }
    return [expr {$ya + ($yb - $ya) * ($f - $fa) / ($fb - $fa)}]
}

# Exact integral of the interpolant above from fa to fb.
proc ::noise_estimate::interval_integral {fa ya fb yb} {
    if {$ya > 0 && $yb > 0} {
        set r [expr {log($fb / $fa)}]
        set q [expr {log($yb / $ya) / $r + 1.0}]   ;# exponent of f in y*f, i.e. p + 1
        if {abs($q * $r) < 1e-9} {
            return [expr {$ya * $fa * $r}]
        }
        return [expr {$ya * $fa * (exp($q * $r) - 1.0) / $q}]
    }
    return [expr {0.5 * ($ya + $yb) * ($fb - $fa)}]
}

# Frequency and PSD points covering [f_low, f_high], with interpolated end points.
# f_low below the first frequency or f_high above the last is an error: no extrapolation.
proc ::noise_estimate::clip {f y f_low f_high} {
    set n [llength $f]
    set first [lindex $f 0]
    set last [lindex $f end]
    if {$f_low <= 0 || $f_high <= $f_low} {
        fail "need 0 < f_low < f_high (f_low = $f_low, f_high = $f_high)"
    }
    if {$f_low < $first * (1.0 - 1e-9)} {
        fail "f_low = $f_low Hz is below the first frequency $first Hz:\
            simulate the .noise down to f_low"
    }
    if {$f_high > $last * (1.0 + 1e-9)} {
        fail "f_high = $f_high Hz is above the last frequency $last Hz"
    }
    set f_low [expr {max($f_low, $first)}]
    set f_high [expr {min($f_high, $last)}]
    set fo {}
    set yo {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set fa [lindex $f $i]
        set fb [lindex $f $i+1]
        if {$fb <= $f_low || $fa >= $f_high} {
            continue
        }
        set ya [lindex $y $i]
        set yb [lindex $y $i+1]
        set a [expr {max($fa, $f_low)}]
        set b [expr {min($fb, $f_high)}]
        if {[llength $fo] == 0} {
            lappend fo $a
            lappend yo [expr {$a == $fa ? $ya : [interp $fa $ya $fb $yb $a]}]
        }
        lappend fo $b
        lappend yo [expr {$b == $fb ? $yb : [interp $fa $ya $fb $yb $b]}]
    }
    return [list $fo $yo]
}

# integral_{f_low}^{f_high} y df for a PSD y on the file's grid.
proc ::noise_estimate::integrate_psd {f y f_low f_high} {
    lassign [clip $f $y $f_low $f_high] fo yo
    set sum 0.0
    for {set i 0} {$i < [llength $fo] - 1} {incr i} {
        set sum [expr {$sum + [interval_integral [lindex $fo $i] [lindex $yo $i] \
            [lindex $fo $i+1] [lindex $yo $i+1]]}]
    }
    return $sum
}

# sinc^2(pi f T)
proc ::noise_estimate::sinc2 {f t} {
    set x [expr {acos(-1.0) * $f * $t}]
    if {abs($x) < 1e-6} {
        return [expr {1.0 - $x * $x / 3.0}]
    }
    return [expr {pow(sin($x) / $x, 2)}]
}

# integral_{f_low}^{f_high} y(f) sinc^2(pi f T) df. Between two file points the PSD follows
# the power-law interpolant, and y sinc^2 is integrated by Simpson's rule in ln f on a fine
# sub-grid: at least min_log_steps steps an interval and at least samples_per_period samples
# per period 1/T of sin^2. Above f_resolved_t / T the mean of sin^2, 1/2, is used instead:
# there y/(pi f T)^2 changes little over one period, and the window's tail is a small part.
proc ::noise_estimate::integrate_window_psd {f y f_low f_high t} {
    variable samples_per_period
    variable min_log_steps
    variable f_resolved_t
    if {$t <= 0} {
        fail "window length must be positive (t = $t)"
    }
    lassign [clip $f $y $f_low $f_high] fo yo
    # split the grid at f_x, where averaging takes over
    set f_x [expr {$f_resolved_t / $t}]
    set fs {}
    set ys {}
    for {set i 0} {$i < [llength $fo]} {incr i} {
        set fb [lindex $fo $i]
        if {$i > 0 && [lindex $fo $i-1] < $f_x && $fb > $f_x} {
            lappend fs $f_x
            lappend ys [interp [lindex $fo $i-1] [lindex $yo $i-1] $fb [lindex $yo $i] $f_x]
        }
        lappend fs $fb
        lappend ys [lindex $yo $i]
    }
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    for {set i 0} {$i < [llength $fs] - 1} {incr i} {
        set fa [lindex $fs $i]
        set fb [lindex $fs $i+1]
        set ya [lindex $ys $i]
        set yb [lindex $ys $i+1]
        if {$fa >= $f_x} {
            # envelope y / (2 (pi f T)^2): a power law again, integrated exactly
            set ea [expr {$ya / (2.0 * pow($pi * $fa * $t, 2))}]
            set eb [expr {$yb / (2.0 * pow($pi * $fb * $t, 2))}]
            set sum [expr {$sum + [interval_integral $fa $ea $fb $eb]}]
            continue
        }
        set r [expr {log($fb / $fa)}]
        set n [expr {max($min_log_steps, int(ceil($samples_per_period * $fb * $t * $r)))}]
        incr n [expr {$n % 2}]
        set h [expr {$r / $n}]
        set acc 0.0
        for {set k 0} {$k <= $n} {incr k} {
            set fk [expr {$k == $n ? $fb : $fa * exp($k * $h)}]
            set yk [expr {$k == 0 ? $ya : ($k == $n ? $yb : [interp $fa $ya $fb $yb $fk])}]
            set w [expr {($k == 0 || $k == $n) ? 1.0 : (($k % 2) ? 4.0 : 2.0)}]
            set acc [expr {$acc + $w * $yk * $fk * [sinc2 $fk $t]}]
        }
        set sum [expr {$sum + $acc * $h / 3.0}]
    }
    return $sum
}

# kT/C in V^2
proc ::noise_estimate::ktc {temp_k cf} {
    variable k_boltzmann
    if {$temp_k <= 0 || $cf <= 0} {
        fail "need temperature > 0 K and Cf > 0 (temp_k = $temp_k, cf = $cf)"
    }
    return [expr {$k_boltzmann * $temp_k / $cf}]
}

# Each device's PSD referred to the summing node, onoise_<dev>^2 * (inoise/onoise)^2.
# Returns a dict device -> PSD list; the devices' PSDs must add up to onoise_spectrum^2.
proc ::noise_estimate::device_psds {data} {
    set on2 [square [column $data onoise_spectrum]]
    set in2 [square [column $data inoise_spectrum]]
    set ratio {}
    foreach o $on2 i $in2 {
        lappend ratio [expr {$o > 0 ? $i / $o : 0.0}]
    }
    set out [dict create]
    foreach d [device_names $data] {
        set psd {}
        foreach x [square [column $data onoise_$d]] r $ratio {
            lappend psd [expr {$x * $r}]
        }
        dict set out $d $psd
    }
    return $out
}

# Integrate mode: total output noise in V rms.
proc ::noise_estimate::estimate_integrate {data f_low f_high} {
    set f [column $data frequency]
    if {$f_high eq ""} {
        set f_high [lindex $f end]
    }
    set v2 [integrate_psd $f [square [column $data onoise_spectrum]] $f_low $f_high]
    return [dict create f_low_hz $f_low f_high_hz $f_high total_v2 $v2 rms_v [expr {sqrt($v2)}]]
}

# Window mode: reset term, window integral of the summing-node current noise, device shares.
proc ::noise_estimate::estimate_window {data f_low f_high t cf temp_k count_v} {
    variable share_tolerance
    if {$count_v <= 0} {
        fail "one count must be a positive voltage (count = $count_v)"
    }
    set f [column $data frequency]
    if {$f_high eq ""} {
        set f_high [lindex $f end]
    }
    set gain [expr {pow($t / $cf, 2)}]      ;# (T/Cf)^2, V^2 per A^2 s^2
    set c2 [expr {$count_v * $count_v}]
    set ktc_v2 [ktc $temp_k $cf]
    set si [square [column $data inoise_spectrum]]
    set cur_v2 [expr {$gain * [integrate_window_psd $f $si $f_low $f_high $t]}]
    set shares [dict create]
    set share_sum 0.0
    dict for {d psd} [device_psds $data] {
        set v2 [expr {$gain * [integrate_window_psd $f $psd $f_low $f_high $t]}]
        dict set shares $d [expr {$v2 / $c2}]
        set share_sum [expr {$share_sum + $v2}]
    }
    if {[dict size $shares] > 0 && abs($share_sum - $cur_v2) > $share_tolerance * $cur_v2} {
        fail [format "device columns add up to %.4g V^2, onoise_spectrum to %.4g V^2:\
            a device is missing or a column is not a device total" $share_sum $cur_v2]
    }
    set tot_v2 [expr {$ktc_v2 + $cur_v2}]
    return [dict create f_low_hz $f_low f_high_hz $f_high t_window_s $t cf_f $cf \
        temp_k $temp_k count_v $count_v \
        ktc_v2 $ktc_v2 ktc_counts2 [expr {$ktc_v2 / $c2}] \
        ktc_counts [expr {sqrt($ktc_v2) / $count_v}] \
        current_v2 $cur_v2 current_counts2 [expr {$cur_v2 / $c2}] \
        shares $shares \
        total_v2 $tot_v2 total_counts2 [expr {$tot_v2 / $c2}] \
        rms_v [expr {sqrt($tot_v2)}] rms_counts [expr {sqrt($tot_v2) / $count_v}]]
}

# `name = number` lines for a result dict (shares as share_<device>).
proc ::noise_estimate::format_result {result} {
    set lines {}
    dict for {name value} $result {
        if {$name eq "shares"} {
            dict for {d v} $value {
                lappend lines [format "share_%s = %.6g" $d $v]
            }
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    return [join $lines \n]
}

# Parse `-name value` options; every name in required must be present.
proc ::noise_estimate::parse_options {argv allowed required} {
    if {[llength $argv] % 2} {
        fail "options come in pairs: $argv"
    }
    set opts [dict create]
    foreach {name value} $argv {
        set key [string trimleft $name -]
        if {[string index $name 0] ne "-" || $key ni $allowed} {
            fail "unknown option $name (allowed: -[join $allowed { -}])"
        }
        dict set opts $key [number $value "option $name"]
    }
    foreach key $required {
        if {![dict exists $opts $key]} {
            fail "missing option -$key"
        }
    }
    return $opts
}

proc ::noise_estimate::usage {} {
    return [join {
        "usage: noise_estimate.tcl integrate FILE ?-f_low HZ? ?-f_high HZ?"
        "       noise_estimate.tcl window FILE -cf F -t S -temp_c C -count V ?-f_low HZ? ?-f_high HZ?"
    } \n]
}

# Command line: returns the output text, or raises an error.
proc ::noise_estimate::run {argv} {
    variable f_low_default
    if {[llength $argv] < 2} {
        fail "missing arguments\n[usage]"
    }
    lassign $argv mode path
    set rest [lrange $argv 2 end]
    switch -- $mode {
        integrate {
            set opts [parse_options $rest {f_low f_high} {}]
            set data [read_wrdata $path]
            set f_low [expr {[dict exists $opts f_low] ? [dict get $opts f_low] : $f_low_default}]
            set f_high [expr {[dict exists $opts f_high] ? [dict get $opts f_high] : ""}]
            return [format_result [estimate_integrate $data $f_low $f_high]]
        }
        window {
            set opts [parse_options $rest {f_low f_high cf t temp_c count} {cf t temp_c count}]
            set data [read_wrdata $path]
            set f_low [expr {[dict exists $opts f_low] ? [dict get $opts f_low] : $f_low_default}]
            set f_high [expr {[dict exists $opts f_high] ? [dict get $opts f_high] : ""}]
            set temp_k [expr {[dict get $opts temp_c] + 273.15}]
            return [format_result [estimate_window $data $f_low $f_high [dict get $opts t] \
                [dict get $opts cf] $temp_k [dict get $opts count]]]
        }
        default {
            fail "unknown mode \"$mode\"\n[usage]"
        }
    }
}

proc ::noise_estimate::main {argv} {
    if {[catch {run $argv} out opts]} {
        if {[dict get $opts -errorcode] ne "NOISE_ESTIMATE"} {
            set out "internal: $out"
        }
        puts stderr "error: $out"
        exit 1
    }
    puts $out
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::noise_estimate::main $::argv
}

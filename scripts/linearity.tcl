#!/usr/bin/env tclsh
# linearity.tcl -- the model's transfer curve, INL and DNL at every corner, outside CI.
#
# Usage: tclsh scripts/linearity.tcl OUTDIR PATTERNS SEED CORNER...
# For each corner it reads OUTDIR/params/spec/model_params/CORNER/params.txt (written by
# `signoff sim signoff/dewcim.toml model_params --corner ...`, block simulations at that
# corner), runs the model's linearity bench (benches/model_linearity_tb.sv, Icarus) with
# PATTERNS random patterns for each k = 0..16 and the fixed SEED, and writes
# OUTDIR/CORNER.dat (k, mean code, INL, DNL, worst |code - 4k|) and a Markdown report on
# stdout. INL(k) is the mean code less 4k (the ideal line, no fit); DNL(k) is the mean step from
# k - 1 to k less 4 (k >= 1).

package require Tcl 8.6

proc fail {msg} {
    puts stderr "linearity.tcl: error: $msg"
    exit 1
}

# "conv K CODE" lines of a linearity run -> dict k -> list of codes. Every k from 0 to 16
# must be there; an error line, a line that is not understood or a missing "done" fails.
proc read_conversions {text} {
    set codes [dict create]
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*\$finish called*} $line]} continue
        if {$line eq "done"} { set done 1; continue }
        if {[regexp {^conv (\d+) (\d+)$} $line -> k c]} {
            dict lappend codes $k $c
            continue
        }
        fail "not a conversion line: $line"
    }
    if {!$done} { fail "the run did not finish" }
    for {set k 0} {$k <= 16} {incr k} {
        if {![dict exists $codes $k]} { fail "no conversion at k = $k" }
    }
    return $codes
}

# dict k -> codes -> list of {k mean inl dnl worst}, and the worst |INL|, |DNL| and error
proc linearity {codes} {
    set rows {}
    set prev {}
    set inl_max 0.0
    set dnl_max 0.0
    set err_max 0
    for {set k 0} {$k <= 16} {incr k} {
        set list [dict get $codes $k]
        set sum 0.0
        set worst 0
        foreach c $list {
            set sum [expr {$sum + $c}]
            set e [expr {abs($c - 4 * $k)}]
            if {$e > $worst} { set worst $e }
        }
        set mean [expr {$sum / [llength $list]}]
        set inl [expr {$mean - 4 * $k}]
        set dnl [expr {$prev eq "" ? 0.0 : $mean - $prev - 4}]
        set prev $mean
        lappend rows [list $k $mean $inl $dnl $worst]
        if {abs($inl) > abs($inl_max)} { set inl_max $inl }
        if {abs($dnl) > abs($dnl_max)} { set dnl_max $dnl }
        if {$worst > $err_max} { set err_max $worst }
    }
    return [list $rows $inl_max $dnl_max $err_max]
}

proc main {argv} {
    if {[llength $argv] < 4} { fail "usage: linearity.tcl OUTDIR PATTERNS SEED CORNER..." }
    set corners [lassign $argv out patterns seed]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set sources [list [file join $root benches model_linearity_tb.sv] \
        [file join $root model dewcim_macro.sv] [file join $root rtl dewcim_ctrl.sv]]
    set vvp [file join $out linearity.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} msg]} { fail "iverilog: $msg" }
    puts "# Linearity of the model"
    puts ""
    puts "Written by scripts/linearity.tcl (\`make linearity\`) from the model: $patterns random"
    puts "weight and activation patterns for each k = 0 to 16 (seed $seed), the model's noise on,"
    puts "with each corner's parameters from \`signoff sim signoff/dewcim.toml model_params\` (block"
    puts "simulations of the schematic blocks and the extracted column at that corner). INL is the"
    puts "mean code less 4k, against the ideal line without a fit; DNL the mean step less 4;"
    puts "error the worst single |code - 4k|. Failures are listed as they came."
    puts ""
    puts "| corner | worst INL (count) | worst DNL (count) | worst error (count) | conversions |"
    puts "|---|---|---|---|---|"
    foreach corner $corners {
        set params [file join $out params spec model_params $corner params.txt]
        if {![file isfile $params]} {
            puts "| $corner | failed: no parameters ($params) | | | |"
            continue
        }
        if {[catch {exec vvp -n $vvp +params=$params +seed=$seed +patterns=$patterns 2>@1} text]} {
            fail "$corner: the model's run failed: $text"
        }
        if {[regexp -line {^.*\merror:.*$} $text line]} {
            puts "| $corner | failed: $line | | | |"
            continue
        }
        lassign [linearity [read_conversions $text]] rows inl dnl err
        set fh [open [file join $out $corner.dat] w]
        puts $fh "# k mean_code inl_counts dnl_counts worst_error_counts ($corner, model)"
        foreach r $rows { puts $fh [format "%d %.4f %.4f %.4f %d" {*}$r] }
        close $fh
        puts [format "| %s | %+.3f | %+.3f | %d | %d |" $corner $inl $dnl $err [expr {17 * $patterns}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main $argv
}

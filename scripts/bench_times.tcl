#!/usr/bin/env tclsh
# Prints each simulation run's wall time under a sign-off output folder (decks and command
# benches) and, for transient decks,
# the minutes per simulated microsecond. Usage: tclsh scripts/bench_times.tcl FOLDER

namespace eval bench_times {}

# tstop in microseconds from the last `tran` line of a deck, or "" if it has none
proc bench_times::tstop_us {deck} {
    set f [open $deck]
    set text [read $f]
    close $f
    set tstop ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*tran\s+\S+\s+(\S+)} $line -> value]} { set tstop $value }
    }
    if {$tstop eq ""} { return "" }
    if {![regexp -nocase {^([0-9.eE+-]+)(f|p|n|u|m)?s?$} $tstop -> number unit]} {
        error "unreadable tran stop time '$tstop' in $deck"
    }
    set scale [dict get {"" 1e6 f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3} [string tolower $unit]]
    return [expr {$number * $scale}]
}

# one record per run folder: {bench where wall_s sim_us}
proc bench_times::collect {root} {
    set records {}
    set folders [list $root]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach sub [lsort [glob -nocomplain -types d -directory $folder *]] { lappend folders $sub }
        # a deck's run (run.log) or a command bench's (command.log), each beside its .cmd file
        set cmd [file join $folder run.log.cmd]
        set log [file join $folder run.log]
        if {![file exists $cmd]} {
            set cmd [file join $folder command.log.cmd]
            set log [file join $folder command.log]
            if {![file exists $cmd]} continue
        }
        if {![file exists $log]} { error "run in $folder has no [file tail $log]" }
        set wall [expr {[file mtime $log] - [file mtime $cmd]}]
        set deck [file join $folder run.sp]
        set sim [expr {[file exists $deck] ? [tstop_us $deck] : ""}]
        set rel [file split [string range $folder [string length $root] end]]
        set rel [lsearch -all -inline -not -exact $rel /]
        lappend records [list [lindex $rel end-1] [lindex $rel end] $wall $sim]
    }
    if {![llength $records]} { error "no simulation run under $root" }
    return $records
}

proc bench_times::report {records} {
    set lines {}
    set total 0
    foreach r [lsort -index 0 $records] {
        lassign $r bench where wall sim
        incr total $wall
        if {$sim eq "" || $sim <= 0} {
            lappend lines [format "%-12s %-20s %6d s" $bench $where $wall]
        } else {
            lappend lines [format "%-12s %-20s %6d s  %6.2f us  %5.2f min/us" $bench $where $wall \
                $sim [expr {$wall / 60.0 / $sim}]]
        }
    }
    lappend lines [format "total simulation wall time %.1f core-minutes over %d runs" [expr {$total / 60.0}] \
        [llength $records]]
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} { puts stderr "usage: bench_times.tcl FOLDER"; exit 2 }
    if {[catch {puts [bench_times::report [bench_times::collect [lindex $argv 0]]]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

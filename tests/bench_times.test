package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench_times.tcl]

proc make_run {folder deck seconds} {
    file mkdir $folder
    set f [open [file join $folder run.sp] w]; puts $f $deck; close $f
    set f [open [file join $folder run.log.cmd] w]; puts $f "ngspice -b run.sp"; close $f
    set f [open [file join $folder run.log] w]; puts $f "done"; close $f
    file mtime [file join $folder run.log.cmd] 1000000
    file mtime [file join $folder run.log] [expr {1000000 + $seconds}]
}

test tstop-units {tran stop times in n, u and plain seconds} -body {
    set dir [makeDirectory tstop]
    set out {}
    foreach {name text} {a "tran 0.5n 7405.0n" b "tran 1n 3u" c "tran 1e-9 2e-6"} {
        set deck [file join $dir $name.sp]
        set f [open $deck w]; puts $f "* t\n.control\n$text\n.endc"; close $f
        lappend out [format %.3f [bench_times::tstop_us $deck]]
    }
    set out
} -result {7.405 3.000 2.000}

test min-per-us {1200 s over 4 us is 5 min/us; a deck without tran gives wall only} -body {
    set dir [makeDirectory runs]
    make_run [file join $dir spec transfer tt] "* t\ntran 0.5n 4000n" 1200
    make_run [file join $dir spec noise tt] "* n\nnoise v(out) i1 dec 10 1 1e9" 30
    bench_times::report [bench_times::collect $dir]
} -match regexp -result {noise\s+tt\s+30 s\ntransfer\s+tt\s+1200 s\s+4.00 us\s+5.00 min/us\ntotal simulation wall time 20.5 core-minutes over 2 runs}

test command-bench-counted {a command bench's run counts by its command.log, without min/us} -body {
    set dir [makeDirectory cmdruns]
    set run [file join $dir spec model tt]
    file mkdir $run
    set f [open [file join $run command.log.cmd] w]; puts $f "tclsh benches/model.tcl"; close $f
    set f [open [file join $run command.log] w]; puts $f "agree_counts = 1"; close $f
    file mtime [file join $run command.log.cmd] 1000000
    file mtime [file join $run command.log] 1000900
    make_run [file join $dir spec transfer tt] "* t\ntran 0.5n 4000n" 1200
    bench_times::report [bench_times::collect $dir]
} -match regexp -result {model\s+tt\s+900 s\ntransfer\s+tt\s+1200 s\s+4.00 us\s+5.00 min/us\ntotal simulation wall time 35.0 core-minutes over 2 runs}

test command-missing-log-fails {a command bench without its log is an error} -body {
    set dir [makeDirectory cmdbroken]
    set run [file join $dir spec noise tt]
    file mkdir $run
    set f [open [file join $run command.log.cmd] w]; puts $f "tclsh benches/noise.tcl"; close $f
    bench_times::collect $dir
} -returnCodes error -match glob -result {*has no command.log}

test no-runs-fails {an empty folder is an error, not an empty report} -body {
    bench_times::collect [makeDirectory empty]
} -returnCodes error -match glob -result {no simulation run*}

test missing-log-fails {a run without its log is an error} -body {
    set dir [makeDirectory broken]
    make_run [file join $dir spec power tt] "* p\ntran 1n 3u" 10
    file delete [file join $dir spec power tt run.log]
    bench_times::collect $dir
} -returnCodes error -match glob -result {*has no run.log}

test garbled-tran-fails {an unreadable stop time is an error} -body {
    set dir [makeDirectory garbled]
    set deck [file join $dir g.sp]
    set f [open $deck w]; puts $f "tran 1n 3x"; close $f
    bench_times::tstop_us $deck
} -returnCodes error -match glob -result {unreadable*}

cleanupTests

# all.tcl -- run every tests/*.test with tcltest, each in its own tclsh
#
# Run: tclsh tests/all.tcl
# Prints each file's tcltest summary and a last line `N passed, N failed`; exits non-zero if
# any test failed, a file exited non-zero, a file printed no summary, or no file was found.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set passed 0
set failed 0
set broken 0
foreach file $files {
    set name [file tail $file]
    set status 0
    if {[catch {exec [info nameofexecutable] $file 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    puts $out
    # tcltest's summary: "<file>:\tTotal\tN\tPassed\tN\tSkipped\tN\tFailed\tN"
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $out -> total p s f]} {
        puts "$name: no tcltest summary (exit status $status)"
        incr broken
        continue
    }
    incr passed $p
    incr failed $f
    if {$status != 0 && $f == 0} {
        puts "$name: exit status $status with no failed test"
        incr broken
    }
}
if {[llength $files] == 0} {
    puts "no *.test file in $here"
    incr broken
}
incr failed $broken
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]

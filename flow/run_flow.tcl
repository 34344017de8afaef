# run_flow.tcl -- rtl/dewcim_ctrl.sv through the stock OpenROAD-flow-scripts ($FLOW_HOME) on
# ihp-sg13g2, then the figures as "name = number" lines. Run from the project's root (make flow).
#
# The run goes to $SIGNOFF_DIR when signoff starts it, else to build/flow. The flow runs on one
# thread (NUM_CORES = 1, OR_SEED = 1 in flow/config.mk), so a run repeats exactly. Exits non-zero
# if a flow step, a timing session or a figure fails; the step's log is then in the run folder.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
foreach dir {logs objects reports results} { file delete -force [file join $work $dir] }

# yosys-abc hangs with TERM unset or dumb, and with a long TMPDIR.
set env(TERM) xterm
set env(TMPDIR) /tmp
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set tail [list ihp-sg13g2 dewcim_ctrl base]
set results [file join $work results {*}$tail]
set reports [file join $work reports {*}$tail]
set logs [file join $work logs {*}$tail]

set log [file join $work flow.log]
set start [clock milliseconds]
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=1 finish drc >& $log} message]} {
    fail "the stock flow failed ($message); see $log"
}

# Each corner in its own session, as sign-off times it; the typical one adds power and area.
set measure [file join $work measure.rpt]
file delete $measure
foreach {corner lib} [list \
        slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        typ  $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib] {
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIB) $lib
    set env(FLOW_RESULTS) $results
    set env(FLOW_REPORT) $measure
    set session [file join $work measure_$corner.log]
    if {[catch {exec openroad -no_init -threads 1 -exit $root/flow/measure.tcl >& $session} message]} {
        fail "timing at $corner failed ($message); see $session"
    }
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

if {[catch {flow::figures $logs/5_2_route.log $reports/5_route_drc.rpt \
        $reports/6_drc.lyrdb $logs/6_drc.log $measure} figures]} {
    fail $figures
}
flow::print $figures
puts "wall_time_s = [format %.0f $seconds]"

# bench_scripts.test -- tcltest suite for the command benches' own Tcl: benches/command_bench.tcl,
# the procs of benches/stability.tcl and benches/noise.tcl, and how both fail without their inputs.
#
# Run: tclsh tests/bench_scripts.test   (exits non-zero on any failure)
# A proc that fails calls `exit 1`, so each case runs in a child tclsh and is judged by its exit
# status and output. The ngspice cases need ngspice; without it they fail, they are not skipped.
# The loop-gain case compares the bench's injection analysis on tests/cases/loop_two_pole.cir
# with T(s) of that loop worked out here.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benches [file join $root benches]
set cases [file join $here cases]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    bench_scripts_test_[pid]]
file delete -force $tmp
file mkdir $tmp

# HELPERS

# Runs a script in a child tclsh after sourcing the given bench files; returns
# {status stdout-and-stderr}.
proc child {sources body {env {}}} {
    set text ""
    foreach f $sources {
        append text "source [list [file join $::benches $f]]\n"
    }
    append text $body
    set path [file join $::tmp child.tcl]
    set fh [open $path w]
    puts $fh $text
    close $fh
    set saved {}
    foreach {k v} $env {
        lappend saved $k [array get ::env $k]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $path 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    foreach {k old} $saved {
        unset -nocomplain ::env($k)
        array set ::env $old
    }
    return [list $status $out]
}

proc write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# COMMAND_BENCH.TCL: FIGURE
test figure-known {a figure is read as printed} -body {
    child command_bench.tcl {puts [figure "pm = 65.25\nfu_mhz = 21.5" pm here]}
} -result {0 65.25}

test figure-last {the last of several values is the one taken} -body {
    lassign [child command_bench.tcl {puts [figure "pm = 10\nother = 3\npm = -2.5e1" pm here]}] status out
    list $status [expr {$out == -25}]
} -result {0 1}

test figure-note-on-line {a note that shares the line is not part of the number} -body {
    child command_bench.tcl {puts [figure "rms_counts = 0.083 Note: no compatibility mode" rms_counts here]}
} -result {0 0.083}

test figure-prefix {a longer name that starts with the name is not the figure} -body {
    child command_bench.tcl {puts [figure "pm_int = 40\npm = 61" pm here]}
} -result {0 61}

test figure-missing {a missing figure fails the bench} -body {
    lassign [child command_bench.tcl {puts [figure "fu_mhz = 21" pm run.log]}] status out
    list $status [string match "*error: no figure pm in run.log*" $out]
} -result {1 1}

test figure-garbled {a figure that is not a number fails the bench} -body {
    lassign [child command_bench.tcl {puts [figure "pm = nan\n" pm run.log]}] status out
    list $status [string match "*no figure pm*" $out]
} -result {1 1}

# COMMAND_BENCH.TCL: SPICE NUMBERS
test spice-number-suffixes {SI suffixes scale as SPICE reads them} -body {
    child command_bench.tcl {
        foreach t {38.3u 2p 1meg 4.7k 5 1e-6 3n 2f 7m 1.5G} e {38.3e-6 2e-12 1e6 4.7e3 5 1e-6 3e-9 2e-15 7e-3 1.5e9} {
            lappend r [expr {abs([spice_number $t] / $e - 1) < 1e-12}]
        }
        puts $r
    }
} -result {0 {1 1 1 1 1 1 1 1 1 1}}

test spice-number-garbled {text that is no number fails} -body {
    lassign [child command_bench.tcl {puts [spice_number w=3u]}] status out
    list $status [string match "*not a SPICE number: w=3u*" $out]
} -result {1 1}

# COMMAND_BENCH.TCL: ENVIRONMENT AND NGSPICE
test env-var-missing {an unset signoff variable fails the bench} -body {
    lassign [child command_bench.tcl {puts [env_var SIGNOFF_DIR]} {SIGNOFF_DIR ""}] status out
    list $status [string match "*SIGNOFF_DIR is not set*" $out]
} -result {1 1}

test run-ngspice-ok {a deck that runs gives its log} -body {
    file copy -force [file join $cases ngspice_ok.sp] [file join $tmp ok.sp]
    lassign [child command_bench.tcl "cd [list $tmp]; puts \[figure \[run_ngspice [list $tmp] ok.sp\] ia_ma ok.log\]"] status out
    list $status [expr {$out == 2}]
} -result {0 1}

test run-ngspice-error-line {an error line in the log fails the bench} -body {
    file copy -force [file join $cases ngspice_error.sp] [file join $tmp error.sp]
    lassign [child command_bench.tcl "cd [list $tmp]; run_ngspice [list $tmp] error.sp; puts done"] status out
    list $status [string match "*ngspice reports \"Error:*" $out] [string match "*done*" $out]
} -result {1 1 0}

test run-ngspice-missing-deck {a deck that is not there fails the bench} -body {
    lassign [child command_bench.tcl "cd [list $tmp]; run_ngspice [list $tmp] nodeck.sp; puts done"] status out
    list $status [string match "*done*" $out]
} -result {1 0}

# STABILITY.TCL: LOOP BREAK
set integrator {.subckt dewcim_integrator SUM VCM VOUT RST PD IBO VDDA VSSA
XM1 F1 VCM TAIL VDDA sg13_lv_pmos w=20u l=1u
XM2 F2 SUM TAIL VDDA sg13_lv_pmos w=20u l=1u
XCF VOUT SUM cap_cmim w=38.3u
+ l=38.3u
XSW VOUT RST SUM VSSA sg13_lv_nmos w=8u l=1u
.ends dewcim_integrator
}

test loop-break-moves-gate {the one MOS gate on SUM moves to SUMI; Cf and the switch stay} -body {
    write [file join $tmp int.spice] $integrator
    lassign [child {command_bench.tcl stability.tcl} "puts \[loop_break_copy [list [file join $tmp int.spice]]\]"] status out
    list $status [regexp -line {^XM2 F2 SUMI TAIL VDDA sg13_lv_pmos} $out] \
        [regexp -line {^XCF VOUT SUM cap_cmim w=38.3u l=38.3u$} $out] \
        [regexp -line {^XSW VOUT RST SUM VSSA} $out] \
        [regexp -line {^\.subckt dewcim_integrator_lb SUM VCM VOUT RST PD IBO VDDA VSSA SUMI$} $out]
} -result {0 1 1 1 1}

test loop-break-no-gate {no MOS gate on SUM fails} -body {
    write [file join $tmp int0.spice] [string map {"F2 SUM TAIL" "F2 VCM TAIL"} $integrator]
    lassign [child {command_bench.tcl stability.tcl} "loop_break_copy [list [file join $tmp int0.spice]]"] status out
    list $status [string match "*found 0*" $out]
} -result {1 1}

test loop-break-two-gates {two MOS gates on SUM fail} -body {
    write [file join $tmp int2.spice] [string map {"F1 VCM TAIL" "F1 SUM TAIL"} $integrator]
    lassign [child {command_bench.tcl stability.tcl} "loop_break_copy [list [file join $tmp int2.spice]]"] status out
    list $status [string match "*found 2*" $out]
} -result {1 1}

# STABILITY.TCL: INJECTION ANALYSIS ON A KNOWN LOOP
# T(jw) of tests/cases/loop_two_pole.cir as {re im}
proc two_pole_t {f} {
    set w [expr {2 * acos(-1) * $f}]
    # 1000 / (1 + j w R1 C1)
    set a [expr {1000.0 / (1 + pow($w * 1e3 * 159.155e-9, 2))}]
    set h1 [list $a [expr {-$a * $w * 1e3 * 159.155e-9}]]
    # Zp / (R2 + Zp) = RIN / (RIN + R2 + j w R2 RIN C2)
    set dr [expr {1e6 + 1e3}]
    set di [expr {$w * 1e3 * 1e6 * 79.577e-12}]
    set m [expr {$dr * $dr + $di * $di}]
    set h2 [list [expr {1e6 * $dr / $m}] [expr {-1e6 * $di / $m}]]
    lassign $h1 ar ai
    lassign $h2 br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc two_pole_margin {} {
    set lo 1e3
    set hi 1e8
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        lassign [two_pole_t $mid] re im
        if {hypot($re, $im) > 1} { set lo $mid } else { set hi $mid }
    }
    lassign [two_pole_t $lo] re im
    return [list [expr {180 + atan2($im, $re) * 180 / acos(-1)}] [expr {$lo / 1e6}]]
}

test injection-known-loop {margin and unity-gain frequency of a known loop} -body {
    set circuit [read [open [file join $cases loop_two_pole.cir]]]
    set body "set deck \"[string map {\" \\\" \[ \\\[ \] \\\] $ \\$} $circuit]\"
append deck \".control\\nset num_threads=1\\nop\\n\" \[injection_analysis f r\] \"\\n.endc\\n.end\\n\"
cd [list $tmp]
write_file loop.sp \$deck
set log \[run_ngspice [list $tmp] loop.sp\]
puts \"\[figure \$log pm loop.log\] \[figure \$log fu_mhz loop.log\] \[figure \$log t0_db loop.log\]\""
    lassign [child {command_bench.tcl stability.tcl} $body] status out
    if {$status != 0} { return "failed: $out" }
    lassign $out pm fu t0
    lassign [two_pole_margin] pm_ref fu_ref
    list [expr {abs($pm - $pm_ref) < 0.5}] [expr {abs($fu / $fu_ref - 1) < 0.01}] \
        [expr {abs($t0 - 20 * log10(1000 * 1e6 / (1e6 + 1e3))) < 0.01}] \
        [expr {$pm_ref > 60 && $pm_ref < 80}]
} -result {1 1 1 1}

# NOISE.TCL: FEEDBACK CAP AND GROUPS
test feedback-cap-known {w and l of the cap between VOUT and SUM, continued line included} -body {
    write [file join $tmp intc.spice] $integrator
    lassign [child {command_bench.tcl noise.tcl} "puts \[feedback_cap [list [file join $tmp intc.spice]]\]"] status out
    list $status [llength $out] [expr {abs([lindex $out 0] / 38.3e-6 - 1) < 1e-12}] \
        [expr {abs([lindex $out 1] / 38.3e-6 - 1) < 1e-12}]
} -result {0 2 1 1}

test feedback-cap-two {two caps between VOUT and SUM fail} -body {
    write [file join $tmp intc2.spice] [string map {"XSW VOUT" "XCF2 SUM VOUT cap_cmim w=2u l=2u\nXSW VOUT"} $integrator]
    lassign [child {command_bench.tcl noise.tcl} "feedback_cap [list [file join $tmp intc2.spice]]"] status out
    list $status [string match "*found 2*" $out]
} -result {1 1}

test feedback-cap-no-size {a feedback cap without l fails} -body {
    write [file join $tmp intc3.spice] [string map {"+ l=38.3u" "+ m=1"} $integrator]
    lassign [child {command_bench.tcl noise.tcl} "feedback_cap [list [file join $tmp intc3.spice]]"] status out
    list $status [string match "*without w and l*" $out]
} -result {1 1}

test noise-groups {devices fall in the groups of their block and role} -body {
    child {command_bench.tcl noise.tcl} {
        foreach d {n.xcol.xsrc_3.nsg13_lv_nmos n.xcol.xpcas.nsg13_lv_nmos n.xcol.xgin_15.nsg13_lv_nmos
                   n.xird.nsg13_lv_pmos n.xbias.xr12.nsg13_lv_nmos n.xbias.xrt.nr1
                   n.xbias.xrub.nr1 n.xbias.xrep0.nsg13_lv_nmos n.xint.xsw.nsg13_lv_nmos
                   n.xint.xswd.nsg13_lv_nmos n.xint.xrdp.nsg13_lv_pmos n.xint.xrdn.nsg13_lv_nmos
                   n.xint.xm2.nsg13_lv_pmos n.xint.xmpb.nsg13_lv_pmos n.xbias.xibo.nsg13_lv_nmos
                   n.xbias.xdb1.nsg13_lv_pmos r.xint.xcf.r1 r.xbias.xcvcm.r1} {
            lappend r [noise_group $d]
        }
        puts $r
    }
} -result {0 {column_units column_units column_steering_gates bench_iref bias_reference bias_vcm bias_unit_cascode bias_unit_cascode integrator_reset integrator_reset integrator_reset integrator_reset integrator_ota integrator_ota_bias bias_ota_sink bias_dump_buffer integrator_feedback_cap bias_vcm}}

# A device of the project's netlists that no role names, or a role that names no device, would
# let a renamed device change group: each block's netlist must map one to one.
foreach {block file} {integrator dewcim_integrator bias dewcim_bias column dewcim_column} {
    test noise-roles-$block "every noisy device of $file is in exactly one named group" -body {
        lassign [child {command_bench.tcl noise.tcl} \
            "puts \[check_noise_roles [list [file join $root cells $file.spice]] $block\]"] status out
        list $status [expr {[string is integer -strict $out] && $out > 0}]
    } -result {0 1}
}

test noise-group-unknown-device {a device that no role names fails, in no default group} -body {
    lassign [child {command_bench.tcl noise.tcl} {puts [noise_group n.xint.xswd2.nsg13_lv_nmos]}] status out
    list $status [string match "*device xswd2 of integrator is in 0 noise groups*" $out]
} -result {1 1}

test noise-group-unknown-block {a device under an instance that is no block fails} -body {
    lassign [child {command_bench.tcl noise.tcl} {puts [noise_group n.xcmp.xm1.nsg13_lv_pmos]}] status out
    list $status [string match "*xcmp is no block of the deck*" $out]
} -result {1 1}

test noise-group-garbled {a name without its path fails} -body {
    lassign [child {command_bench.tcl noise.tcl} {puts [noise_group rdc]}] status out
    list $status [string match "*not <element>.<instance path>.<model element>*" $out]
} -result {1 1}

test noise-roles-renamed {a renamed device of the netlist fails the check} -body {
    set text [slurp [file join $root cells dewcim_integrator.spice]]
    write [file join $tmp renamed.spice] [regsub -line {^XSWD } $text {XSWDUM }]
    lassign [child {command_bench.tcl noise.tcl} \
        "check_noise_roles [list [file join $tmp renamed.spice]] integrator"] status out
    list $status [string match "*xswdum of integrator is in 0 noise groups*" $out]
} -result {1 1}

test noise-roles-stale {a role that names a device the netlist lacks fails} -body {
    set text [slurp [file join $root cells dewcim_integrator.spice]]
    write [file join $tmp stale.spice] [regsub -line {^XSWD .*$} $text {}]
    lassign [child {command_bench.tcl noise.tcl} \
        "check_noise_roles [list [file join $tmp stale.spice]] integrator"] status out
    list $status [string match "*xswd (integrator reset) is not in dewcim_integrator*" $out]
} -result {1 1}

test noise-roles-unknown-model {a device of a model that no role expects fails} -body {
    write [file join $tmp model.spice] [string map {"XSW VOUT RST SUM VSSA sg13_lv_nmos" "XSW VOUT RST SUM VSSA nokit_nmos"} $integrator]
    lassign [child {command_bench.tcl noise.tcl} \
        "check_noise_roles [list [file join $tmp model.spice]] integrator"] status out
    list $status [string match "*xsw in dewcim_integrator has model nokit_nmos*" $out]
} -result {1 1}

# COMMAND_BENCH.TCL: INTEGRATING OPERATING POINT ON A KNOWN LOOP
# Runs the shared bisection on tests/cases/integrating_toy.cir with RDC as given (none: left
# out) and returns {status VOUT-VCM}.
proc integrating_toy {rdc} {
    set circuit [read [open [file join $::cases integrating_toy.cir]]]
    if {$rdc ne ""} {
        append circuit "RDC vout sum $rdc\n"
    }
    set body "set deck \"[string map {\" \\\" \[ \\\[ \] \\\] $ \\$} $circuit]\"
append deck \".control\\nset num_threads=1\\n\" \$::integrating_op \"\\nlet dv = v(vout) - v(vcm)\\necho \\\"dv = \\\$&dv\\\"\\n.endc\\n.end\\n\"
cd [list $::tmp]
write_file toy.sp \$deck
set log \[run_ngspice [list $::tmp] toy.sp\]
puts \[figure \$log dv toy.log\]"
    return [child {command_bench.tcl} $body]
}

test integrating-op-gigaohm {VOUT ends 0.1 V above VCM across 1 GOhm (the noise bench's RDC)} -body {
    lassign [integrating_toy 1g] status out
    if {$status != 0} { return "failed: $out" }
    expr {abs($out - 0.1) < 1e-3}
} -result 1

test integrating-op-ten-megohm {VOUT ends 0.1 V above VCM across 10 MOhm (the stability bench's RDC)} -body {
    lassign [integrating_toy 10meg] status out
    if {$status != 0} { return "failed: $out" }
    expr {abs($out - 0.1) < 1e-3}
} -result 1

test integrating-op-no-rdc {without RDC the first guess has no resistance to read and the run fails} -body {
    lassign [integrating_toy ""] status out
    list $status [string match "*ngspice reports*" $out]
} -result {1 1}

# WHOLE BENCHES WITHOUT THEIR INPUTS
test stability-no-run-folder {stability.tcl without SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set r [catch {exec [info nameofexecutable] [file join $benches stability.tcl] 2>@1} out]
    array set ::env $saved
    list $r [string match "*SIGNOFF_DIR is not set*" $out]
} -result {1 1}

test stability-missing-netlist {stability.tcl with a missing netlist fails} -body {
    set ::env(SIGNOFF_DIR) [file join $tmp stab]
    set ::env(SIGNOFF_HEADER) [file join $cases loop_two_pole.cir]
    set ::env(SIGNOFF_NETLIST) [file join $tmp no_such_netlist.spice]
    set r [catch {exec [info nameofexecutable] [file join $benches stability.tcl] 2>@1} out]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    list $r [string match "*missing file*no_such_netlist.spice*" $out]
} -result {1 1}

test noise-garbled-temperature {noise.tcl with a temperature that is no number fails} -body {
    set ::env(SIGNOFF_DIR) [file join $tmp noise]
    set ::env(SIGNOFF_HEADER) [file join $cases loop_two_pole.cir]
    set ::env(SIGNOFF_NETLIST) [file join $cases loop_two_pole.cir]
    set ::env(SIGNOFF_TEMP) hot
    set r [catch {exec [info nameofexecutable] [file join $benches noise.tcl] 2>@1} out]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_TEMP)
    list $r [string match "*SIGNOFF_TEMP is not a number: hot*" $out]
} -result {1 1}

file delete -force $tmp
cleanupTests

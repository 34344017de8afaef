#!/usr/bin/env tclsh
# stability.tcl -- integrator OTA loop gain and phase margin by Middlebrook's double injection.
#
# A command bench, run from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST (dewcim_integrator) set. The loop (OTA, reset switch and Cf between VOUT
# and SUM) closes inside dewcim_integrator, so the bench breaks it in a copy of the cell
# that it derives from the netlist: the one MOS gate on SUM (the OTA's inverting input) moves
# to a new port SUMI. The break is at that gate: node f = SUMI (forward, the OTA's input),
# node r = SUM (return: Cf, reset switch, column, wire). Injections there:
#   VINJ sumi sum  series voltage, v(f) - v(r) = vz:  Tv = -v(r) / v(f)
#   IINJ 0 sum     shunt current into r:              Ti = i_r / i_f,
#                  i_r = 1 + i(vinj) into the return side, i_f = -i(vinj) into the OTA gate
#   T = (Tv Ti - 1) / (Tv + Ti + 2)    (Middlebrook; exact for a bilateral break)
# T is positive at low frequency; pm = 180 + phase(T) at |T| = 1.
#
# Two loops, each with the column, bias and real loads (comparator input 65 fF and the
# macro's wire estimates SUM 40 fF, VOUT 15 fF):
#   reset:        RST high, every AE and PED low (the branches steer to DUMP in reset).
#                 Figures pm_deg, gbw_mhz (unity-gain frequency of T, the OTA's GBW in
#                 this unity-feedback loop) and dc_gain_db (|T| at 1 Hz).
#   integrating:  RST low, full scale (16 weights 1, AE and PED high), the loop closed by Cf;
#                 the operating point as in noise.tcl (1 GOhm across Cf, IDC cancelling the
#                 branches). Figures pm_int_deg, fu_int_mhz.

package require Tcl 8.6

set root [pwd]
set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir command_bench.tcl]
set ::bench_name stability.tcl

# A copy of dewcim_integrator, named dewcim_integrator_lb, with the OTA's input gate on SUMI.
proc loop_break_copy {netlist} {
    set text [string map {"\n+" " "} [read_file $netlist]]
    set out {}
    set inside 0
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set lw [string tolower $words]
        if {[lindex $lw 0] eq ".subckt" && [lindex $lw 1] eq "dewcim_integrator"} {
            set inside 1
            lappend out ".subckt dewcim_integrator_lb [join [lrange $words 2 end] { }] SUMI"
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $lw 0] eq ".ends"} {
            lappend out ".ends dewcim_integrator_lb"
            set inside 0
            continue
        }
        if {[string index [lindex $lw 0] 0] eq "x" && [lindex $lw 2] eq "sum"
            && [regexp {^sg13_(lv|hv)_[np]mos$} [lindex $lw 5]]} {
            lset words 2 SUMI
            incr moved
        }
        lappend out [join $words { }]
    }
    if {$moved != 1} {
        fail "expected one MOS gate on SUM in dewcim_integrator, found $moved"
    }
    return [join $out \n]
}

# Control lines of the double injection at a loop break: VINJ in series from the return node
# to the forward node (the amplifier's input), IINJ a shunt current into the return node. T by
# Middlebrook, its unity-gain frequency and phase margin; writes loop.dat (dB and degrees).
proc injection_analysis {forward return} {
    return "* voltage injection
ac dec 40 1 1e10
let tv = -v($return) / v($forward)
set vplot = \$curplot
* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1e10
let ti = (1 + i(vinj)) / (-i(vinj))
let t = ({\$vplot}.tv * ti - 1) / ({\$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fu when tdb = 0
meas ac ph_fu find tph at = fu
let pm = 180 + ph_fu
let fu_mhz = fu / 1e6
let t0 = tdb\[0\]
let ph0 = tph\[0\]
echo \"pm = \$&pm\"
echo \"fu_mhz = \$&fu_mhz\"
echo \"t0_db = \$&t0\"
echo \"ph0_deg = \$&ph0\"
wrdata loop.dat tdb tph"
}

# One deck: operating point, then T by voltage and by current injection.
proc deck {name title controls op} {
    global includes
    write_file $name.sp "* dewcim stability: $title
$includes
.options sparse
$::supplies
VDEINT deint 0 0
$controls
$::column
VBR sum sumc 0
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa sumi dewcim_integrator_lb
$::loads
* LOOP INJECTION
VINJ sumi sum dc 0 ac 1
IINJ 0 sum dc 0 ac 0
* DC PATH FOR THE INTEGRATING OPERATING POINT (open in reset: IDC learns the branches).
* 10 MOhm: a bisection trial 50 nA off lifts SUM by 0.5 V at most, inside the range where the
* unit switches conduct; across 1 GOhm it pushed SUM past them, and the units' cascode nodes,
* carrying no current, left a singular matrix (ff, -40 C, 1.32 V). Its pole with Cf (7 kHz)
* is far below the loop's unity gain.
RDC vout sum 10meg
IDC 0 sum dc 0
.control
set num_threads=1
$op
let vout_op = v(vout)
let sum_op = v(sum)
echo \"vout_op_v = \$&vout_op\"
echo \"sum_op_v = \$&sum_op\"
[injection_analysis sumi sum]
.endc
.end
"
}

# Sourced by the tests for its procs alone.
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

set dir [env_var SIGNOFF_DIR]
set header [env_var SIGNOFF_HEADER]
set netlist [env_var SIGNOFF_NETLIST]
foreach f [list $header $netlist \
        [file join $root cells dewcim_bias.spice] [file join $root cells dewcim_column.spice]] {
    if {![file isfile $f]} {
        fail "missing file $f"
    }
}
file mkdir $dir
cd $dir
write_file integrator_lb.spice "* dewcim_integrator with its loop opened at the OTA's input gate,\
derived by stability.tcl\n[loop_break_copy $netlist]\n"

set includes [join [list \
    ".include $header" \
    ".include [file join $dir integrator_lb.spice]" \
    ".include [file join $root cells dewcim_bias.spice]" \
    ".include [file join $root cells dewcim_column.spice]"] \n]

# reset loop
deck reset "reset loop, RST high, branches to DUMP" {VRST rst 0 {vdig}
VAE ae 0 0
VPED ped 0 0} {op}
set log [run_ngspice $dir reset.sp]
set pm [figure $log pm reset.log]
set fu [figure $log fu_mhz reset.log]
set t0 [figure $log t0_db reset.log]
set ph0 [figure $log ph0_deg reset.log]
if {abs($ph0) > 10 || $t0 < 0} {
    fail "reset loop: T at 1 Hz is $t0 dB at $ph0 deg; expected a positive real loop gain"
}
file rename -force loop.dat loop_reset.dat

# integrating loop
deck integrating "integrating loop, RST low, full scale" {VRST rst 0 {vdig}
VAE ae 0 {vdig}
VPED ped 0 {vdig}} $::integrating_op
set log [run_ngspice $dir integrating.sp]
set pm_int [figure $log pm integrating.log]
set fu_int [figure $log fu_mhz integrating.log]
set ph0_int [figure $log ph0_deg integrating.log]
if {abs($ph0_int) > 100} {
    fail "integrating loop: T at 1 Hz has phase $ph0_int deg"
}
file rename -force loop.dat loop_integrating.dat

puts [format "dc_gain_db = %.4g" $t0]
puts [format "gbw_mhz = %.4g" $fu]
puts [format "fu_int_mhz = %.4g" $fu_int]
puts [format "pm_int_deg = %.4g" $pm_int]
puts [format "pm_deg = %.4g" $pm]

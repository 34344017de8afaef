# assist_stability.tcl -- phase margin of the bias block's start-up loop, ASSIST high.
#
# While ASSIST is high the start-up OTA follows X onto VBN and the reference devices, gates on
# VBN, return their current to X, where IREF is compared with it. The bench breaks that loop at
# the OTA's input gate (XAP1 on AI) in a copy of dewcim_bias, with AI and the moved gate as new
# ports, and injects there by Middlebrook's double injection (see stability.tcl). With that
# gate's gm at zero the rest is the OTA's own unity follower, so this one return ratio decides
# the loop's stability. Column (extracted where signoff gives it), integrator in reset, every
# branch on DUMP: the WAKE state.
# Figures: pm_assist_deg (row assist_stability), fu_assist_mhz, dc_gain_assist_db, and the OTA's
# offset x_vbn_mv = X - VBN at the operating point.

package require Tcl 8.6

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir command_bench.tcl]
set ::bench_name assist_stability.tcl

# A copy of subcircuit CELL named CELL_lb, the one MOS gate on the internal node NODE moved to
# a new port FORWARD, and NODE made a port after it. Fails unless exactly one such gate is
# found, or if NODE is a port already.
proc break_gate {text cell node forward} {
    set text [string map {"\n+" " "} $text]
    set out {}
    set inside 0
    set found 0
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set lw [string tolower $words]
        if {[lindex $lw 0] eq ".subckt" && [lindex $lw 1] eq [string tolower $cell]} {
            set ports [lrange $words 2 end]
            if {[lsearch -exact [string tolower $ports] [string tolower $node]] >= 0} {
                fail "$node is a port of $cell already"
            }
            set inside 1
            set found 1
            lappend out ".subckt ${cell}_lb [join $ports { }] $forward $node"
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $lw 0] eq ".ends"} {
            lappend out ".ends ${cell}_lb"
            set inside 0
            continue
        }
        if {[string index [lindex $lw 0] 0] eq "x" && [lindex $lw 2] eq [string tolower $node]
            && [regexp {^sg13_(lv|hv)_[np]mos$} [lindex $lw 5]]} {
            lset words 2 $forward
            incr moved
        }
        lappend out [join $words { }]
    }
    if {!$found} {
        fail "no subcircuit $cell in the netlist"
    }
    if {$moved != 1} {
        fail "expected one MOS gate on $node in $cell, found $moved"
    }
    return [join $out \n]
}

# Control lines: T by voltage and by current injection at VINJ (FORWARD to RETURN) and IINJ
# (into RETURN), combined by Middlebrook, written to loop.dat as dB and continuous degrees.
proc injection_control {forward return} {
    return "ac dec 40 1 1e10
let tv = -v($return) / v($forward)
set vplot = \$curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1e10
let ti = (1 + i(vinj)) / (-i(vinj))
let t = ({\$vplot}.tv * ti - 1) / ({\$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
wrdata loop.dat tdb tph"
}

# Points {f dB deg} from wrdata's columns (f dB f deg); at least ten, frequency rising.
proc read_loop {path} {
    if {![file isfile $path]} {
        fail "missing loop data $path"
    }
    set points {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            fail "$path: expected four columns: $line"
        }
        foreach w $words {
            if {![string is double -strict $w] || [string match -nocase *n* $w]} {
                fail "$path: not a number in: $line"
            }
        }
        lassign $words f db f2 ph
        if {$f != $f2} {
            fail "$path: the two frequency columns differ: $line"
        }
        if {[llength $points] && $f <= [lindex $points end 0]} {
            fail "$path: frequency does not rise at $f"
        }
        lappend points [list $f $db $ph]
    }
    if {[llength $points] < 10} {
        fail "$path: [llength $points] points, too few for a loop"
    }
    return $points
}

# {pm_deg fu_hz t0_db} of loop points {f dB deg}: T must start as a positive real gain above
# 0 dB and cross 0 dB once, downward; fu is found between points on log f, and the phase there.
proc loop_margin {points} {
    lassign [lindex $points 0] f0 t0 ph0
    if {$t0 <= 0 || abs($ph0) > 10} {
        fail "T at [format %g $f0] Hz is [format %.3g $t0] dB at [format %.3g $ph0] deg;\
expected a positive real loop gain above 0 dB"
    }
    set crossings {}
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        set a [lindex $points $i 1]
        set b [lindex $points [expr {$i + 1}] 1]
        if {($a >= 0) != ($b >= 0)} {
            lappend crossings $i
        }
    }
    if {[llength $crossings] != 1} {
        fail "T crosses 0 dB [llength $crossings] times, expected once"
    }
    set i [lindex $crossings 0]
    lassign [lindex $points $i] fa da pa
    lassign [lindex $points [expr {$i + 1}]] fb db pb
    set k [expr {$da / ($da - $db)}]
    set fu [expr {pow(10, log10($fa) + $k * (log10($fb) - log10($fa)))}]
    set ph [expr {$pa + $k * ($pb - $pa)}]
    return [list [expr {180 + $ph}] $fu $t0]
}

proc deck {name supplies} {
    global includes
    write_file $name.sp "* dewcim assist stability: start-up loop, ASSIST high
$includes
.options sparse
$supplies
VRST rst 0 {vdig}
VDEINT deint 0 0
VAE ae 0 0
VPED ped 0 0
xcol sum dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ped
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa aif ai dewcim_bias_lb
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator
$::loads
CW_DUMP dump vssa 15f
* LOOP INJECTION
VINJ aif ai dc 0 ac 1
IINJ 0 ai dc 0 ac 0
.control
set num_threads=1
op
let x_vbn = (v(xbias.x) - v(vbn)) * 1e3
let vbn_op = v(vbn)
echo \"x_vbn_mv = \$&x_vbn\"
echo \"vbn_op_v = \$&vbn_op\"
[injection_control aif ai]
.endc
.end
"
}

proc main {} {
    global includes
    set root [pwd]
    set dir [env_var SIGNOFF_DIR]
    set header [env_var SIGNOFF_HEADER]
    set netlist [env_var SIGNOFF_NETLIST]
    set bias [file join $root cells dewcim_bias.spice]
    set integrator [file join $root cells dewcim_integrator.spice]
    foreach f [list $header $netlist $bias $integrator] {
        if {![file isfile $f]} {
            fail "missing file $f"
        }
    }
    set supplies [string map {"VASSIST assist 0 0" "VASSIST assist 0 {vdig}"} $::supplies]
    if {$supplies eq $::supplies} {
        fail "no VASSIST source in the shared supplies to raise"
    }
    file mkdir $dir
    cd $dir
    file delete -force loop.dat
    write_file bias_lb.spice "* dewcim_bias with the start-up loop opened at the OTA's input gate,\
derived by assist_stability.tcl\n[break_gate [read_file $bias] dewcim_bias AI AIF]\n"
    set includes [join [list ".include $header" ".include [file join $dir bias_lb.spice]" \
        ".include $netlist" ".include $integrator"] \n]
    deck assist $supplies
    set log [run_ngspice $dir assist.sp]
    set offset [figure $log x_vbn_mv assist.log]
    lassign [loop_margin [read_loop [file join $dir loop.dat]]] pm fu t0
    puts [format "x_vbn_mv = %.4g" $offset]
    puts [format "dc_gain_assist_db = %.4g" $t0]
    puts [format "fu_assist_mhz = %.4g" [expr {$fu / 1e6}]]
    puts [format "pm_assist_deg = %.4g" $pm]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}

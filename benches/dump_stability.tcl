# dump_stability.tcl -- DUMP buffer loop gain and phase margin on the column's DUMP.
#
# A command bench, run from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST (dewcim_column, so an extracted column takes the schematic's place). The
# buffer follows VCM in unity gain inside dewcim_bias, so the bench opens the loop in a copy of
# that cell: the one MOS gate on DUMP (the buffer's inverting input) moves to a new port DUMPI.
# Forward node f = DUMPI, return node r = DUMP (output stage, Miller capacitor, column, wire):
#   VINJ dumpi dump  series voltage:  Tv = -v(r) / v(f)
#   IINJ 0 dump      shunt current:   Ti = (1 + i(vinj)) / (-i(vinj))
#   T = (Tv Ti - 1) / (Tv + Ti + 2)   (Middlebrook), pm = 180 + phase(T) at |T| = 1.
# Two states of the column, integrator in reset:
#   wake:   every branch and the 8x leg steered to DUMP (WAKE, RST and IDLE)
#   deint:  every branch and the leg on SUM (full-scale DEINT): DUMP carries no branch current
# pm_dump_deg is the lower of the two margins.

package require Tcl 8.6

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir command_bench.tcl]
set ::bench_name dump_stability.tcl

# A copy of subcircuit CELL named CELL_lb, with the one MOS gate on NODE moved to a new last
# port PORT. Fails unless exactly one such gate is found.
proc loop_break_copy {text cell node port} {
    set text [string map {"\n+" " "} $text]
    set out {}
    set inside 0
    set found 0
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set lw [string tolower $words]
        if {[lindex $lw 0] eq ".subckt" && [lindex $lw 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
            lappend out ".subckt ${cell}_lb [join [lrange $words 2 end] { }] $port"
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
            lset words 2 $port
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

# The lowest of named margins {name value ...}; every value must be a finite number.
proc lowest_margin {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        fail "margins must come as name value pairs: $pairs"
    }
    set low ""
    foreach {name value} $pairs {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "margin $name is not a number: $value"
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
    }
    return $low
}

proc deck {name title controls} {
    global includes
    write_file $name.sp "* dewcim dump stability: $title
$includes
.options sparse
$::supplies
$controls
xcol sum dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ped
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dumpi dewcim_bias_lb
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator
$::loads
CW_DUMP dump vssa 15f
* LOOP INJECTION
VINJ dumpi dump dc 0 ac 1
IINJ 0 dump dc 0 ac 0
.control
set num_threads=1
op
let dump_op = v(dump)
let vcm_op = v(vcm)
echo \"dump_op_v = \$&dump_op\"
echo \"vcm_op_v = \$&vcm_op\"
ac dec 40 1 1e10
let tv = -v(dump) / v(dumpi)
set vplot = \$curplot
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
    file mkdir $dir
    cd $dir
    write_file bias_lb.spice "* dewcim_bias with the DUMP buffer's loop opened at its input gate,\
derived by dump_stability.tcl\n[loop_break_copy [read_file $bias] dewcim_bias DUMP DUMPI]\n"
    set includes [join [list ".include $header" ".include [file join $dir bias_lb.spice]" \
        ".include $netlist" ".include $integrator"] \n]

    set margins {}
    foreach {state title controls} {
        wake "every branch and the leg on DUMP" {VRST rst 0 {vdig}
VDEINT deint 0 0
VAE ae 0 0
VPED ped 0 0}
        deint "every branch and the leg on SUM" {VRST rst 0 {vdig}
VDEINT deint 0 {vdig}
VAE ae 0 {vdig}
VPED ped 0 {vdig}}
    } {
        deck $state $title $controls
        set log [run_ngspice $dir $state.sp]
        set pm [figure $log pm $state.log]
        set fu [figure $log fu_mhz $state.log]
        set t0 [figure $log t0_db $state.log]
        set ph0 [figure $log ph0_deg $state.log]
        if {abs($ph0) > 10 || $t0 < 0} {
            fail "$state: T at 1 Hz is $t0 dB at $ph0 deg; expected a positive real loop gain"
        }
        puts [format "pm_%s_deg = %.4g" $state $pm]
        puts [format "fu_%s_mhz = %.4g" $state $fu]
        puts [format "dc_gain_%s_db = %.4g" $state $t0]
        lappend margins $state $pm
    }
    puts [format "pm_dump_deg = %.4g" [lowest_margin $margins]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}

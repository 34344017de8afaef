#!/usr/bin/env tclsh
# model_params.tcl -- the model's parameters from block simulations at one corner, then the
# model (model/dewcim_macro.sv) on the transfer points.
#
# A command bench, run by signoff from the project's root once for each corner, with
# SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (the column, extracted, and the bias,
# integrator and comparator blocks) set. In its own run folder it simulates:
#
#   currents.sp   bias + column + integrator in reset, every weight 1: the column's current out
#                 of SUM with all 16 units and the pedestal on, with the pedestal alone and with
#                 neither, and Id into SUM from the bias block (four short transients, as the
#                 error split does): iu_na = (I16 - Iped) / 16, iped_na, id_na.
#   ramp.sp       bias + column + integrator + comparator, the macro's loads, clocked through
#                 the kit's clock gate: a 4-clock reset; VOUT - VCM 5 clocks after the release
#                 (v_inj_mv, the reset switch's injection with the OTA's offset); a 3-clock lift
#                 by the pedestal and 7 units; then a ramp down by the 8x leg against 6 units
#                 (2 units net, 0.9 mV a clock) with the comparator deciding at every edge:
#                 v_th_mv is the midpoint of VOUT - VCM at the last decision above and the first
#                 trip, t_cmp_ns the time from that CLKC edge to CMP.
#   ripple.sp     ramp.sp with the supply row's ripple (40 mV peak to peak at the clock rate,
#                 1 ns edges, rising with the clock, on VDDA and VDD) from the ramp's start:
#                 c_sup = (v_th(ripple) - v_th) / 40 mV.
#   bias.sp       the bias start-up bench (benches/bias.sp) as it is: t_set_u_us is VBN's
#                 settling time, t_set_d_us the PMOS de-integration line's (PG).
#   noise/        the noise bench (benches/noise.tcl) in a folder of its own: noise_counts, and
#                 cf_pf from its AC run on the integrator's cap_cmim.
#
# It writes params.txt (name = value, the model's parameter file), prints each parameter, then
# runs the model on the transfer deck's events (benches/model_transfer_tb.sv) with Icarus and
# prints its codes and err_max, the worst |code - 4k|.

package require Tcl 8.6

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir command_bench.tcl]
set ::bench_name model_params.tcl

# the supplies of ramp.sp and ripple.sp: the transfer deck's, with the ripple's amplitude rip
# (volts peak to peak, 0 for none) from t0 (ns), rising with the clock
proc ramp_supplies {rip t0} {
    set half [expr {$rip / 2.0}]
    return [format {* SUPPLIES: %g mV peak to peak from %g ns on VDDA and VDD, rising with the clock
VDDA0 vdda0 0 {vdd}
VDD0 vdd0 0 {vdig}
VRA vdda vra pulse(0 %g %gn 1n 1n 4n 10n)
VOA vra vdda0 pwl(0 0 %gn 0 %gn %g)
VRD vdd vrd pulse(0 %g %gn 1n 1n 4n 10n)
VOD vrd vdd0 pwl(0 0 %gn 0 %gn %g)
VSSA vssa 0 0
VSS vss 0 0

* IREF, 2 uA from a PMOS mirror on VDDA; VREF carries the reference diode's own current
IREFB irg 0 2u
VREF vdda vref 0
XIRD irg irg vref vref sg13_lv_pmos w=2u l=4u
XIR iref_m irg vdda vdda sg13_lv_pmos w=2u l=4u
VIREF iref_m iref 0
} [expr {$rip * 1e3}] $t0 $rip $t0 $t0 [expr {$t0 + 1}] [expr {-$half}] \
        $rip $t0 $t0 [expr {$t0 + 1}] [expr {-$half}]]
}

# every weight held at 1 as the starting state of the cells, the write drivers idle
set ::weights_ic {.ic v(xcol.q0)={vdd} v(xcol.q1)={vdd} v(xcol.q2)={vdd} v(xcol.q3)={vdd} v(xcol.q4)={vdd}
+ v(xcol.q5)={vdd} v(xcol.q6)={vdd} v(xcol.q7)={vdd} v(xcol.q8)={vdd} v(xcol.q9)={vdd}
+ v(xcol.q10)={vdd} v(xcol.q11)={vdd} v(xcol.q12)={vdd} v(xcol.q13)={vdd} v(xcol.q14)={vdd}
+ v(xcol.q15)={vdd}}

set ::macro_loads {* LOADS: wire estimates as in the macro netlist
CW_SUM sum vssa 22f
CW_DUMP dump vssa 15f
CW_VBN vbn vssa 15f
CW_VCASU vcasu vssa 5f
CW_VCM vcm vssa 30f
CW_VOUT vout vssa 15f
CW_IBO ibo vssa 10f
CW_RST rst vss 20f
CW_DEINT deint vss 15f
CW_PED ped vss 14f}

proc currents_deck {includes} {
    return "* dewcim model parameters: branch and de-integration currents, integrator in reset
$includes
VDDA vdda 0 {vdd}
VDD vdd 0 {vdig}
VSSA vssa 0 0
VSS vss 0 0
IREFB irg 0 2u
VREF vdda vref 0
XIRD irg irg vref vref sg13_lv_pmos w=2u l=4u
XIR iref_m irg vdda vdda sg13_lv_pmos w=2u l=4u
VIREF iref_m iref 0

* CONTROLS, DC through kit buffers: RST high; AE, PED and DEINT altered between runs
Vs_rst s_rst0 0 {vdig}
Rs_rst s_rst0 s_rst 1k
xb_rst rst s_rst vdd vss sg13g2_buf_4
VPEDX s_ped0 0 dc 0
Rs_ped s_ped0 s_ped 1k
xb_ped ped s_ped vdd vss sg13g2_buf_1
VDEINTX s_deint0 0 dc 0
Rs_deint s_deint0 s_deint 1k
xb_deint deint s_deint vdd vss sg13g2_buf_4
Vs_ae s_ae0 0 dc 0
Rs_ae s_ae0 s_ae 1k
xb_ae ae s_ae vdd vss sg13g2_buf_4
Vs_low s_low0 0 0
Rs_low s_low0 s_low 1k
xb_pd pd s_low vdd vss sg13g2_buf_1
xb_assist assist s_low vdd vss sg13g2_buf_1
xb_wr wr s_low vdd vss sg13g2_buf_4
xb_we we s_low vdd vss sg13g2_buf_1
xb_d d s_low vdd vss sg13g2_buf_1
$::weights_ic

* SUM AMMETERS: the column's current out of SUM, the bias block's into SUM
VSUMA sum sumc 0
VSUMB sumb sum 0
xcol sumc dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae
+ ped wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr d we vdda vssa dewcim_column
xbias iref pd deint assist sumb dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator
$::macro_loads
CW_PDA pd vss 30f
CCMP_INP vout vssa 10f
CCMP_INN vcm vssa 10f

.csparam vlogic={vdig}
.csparam vanalog={vdd}
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
* base, units and pedestal, pedestal alone, Id: each the last point of 5 ns from the cells' .ic
tran 0.1n 5n
let e = length(time) - 1
let ia = vsuma#branch
let ib = vsumb#branch
let ia1 = ia\[e\]
let ib1 = ib\[e\]
alter vs_ae = \$&vlogic
alter vpedx = \$&vlogic
tran 0.1n 5n
let e = length(time) - 1
let ia = vsuma#branch
let ia2 = ia\[e\]
let qlow = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let qn = v(xcol.q\$n)
  if qn\[e\] < 0.5 * vanalog
    let qlow = qlow + 1
  end
end
if qlow > 0
  echo \"error: \$&qlow weights did not hold at 1\"
  quit 1
end
alter vs_ae = 0
tran 0.1n 5n
let e = length(time) - 1
let ia = vsuma#branch
let ia3 = ia\[e\]
alter vpedx = 0
alter vdeintx = \$&vlogic
tran 0.1n 5n
let e = length(time) - 1
let ib = vsumb#branch
let ib4 = ib\[e\]
let i16p = tran2.ia2 - tran1.ia1
let iped = tran3.ia3 - tran1.ia1
let id = tran4.ib4 - tran1.ib1
let iu_na = (i16p - iped) / 16 * 1e9
let iped_na = iped * 1e9
let id_na = id * 1e9
echo \"iu_na = \$&iu_na\"
echo \"iped_na = \$&iped_na\"
echo \"id_na = \$&id_na\"
.endc
.end
"
}

# Timeline (clock edges at 5 + 10 n ns, controls 0.5 ns after an edge as from the controller):
#   0 - 45.5      reset (RST = CLR high), from an operating point in reset
#   95            v_inj read, nothing steered into SUM
#   105.5 - 135.5 lift: pedestal and units 0 to 6, about 11 mV; the OTA takes some 20 ns to
#                 follow it, so VOUT is still rising when the ramp starts and the decisions
#                 begin (the threshold is read at the decisions, whatever VOUT's path)
#   145.5 -       ramp: units 1 to 6 and the 8x leg; CLKC from 155 ns (clock gate opened at
#                 145.5 ns, taken while CLK is low) to 445 ns: decisions 0 to 29. The time step
#                 stays at 0.1 ns: capped at 1 ns, or at 2 ns with trap, the threshold read 3.8
#                 and 11 mV at tt instead of 0.18 (a first, longer version of this deck)
proc ramp_deck {includes title rip} {
    return "* dewcim model parameters: $title
$includes
[ramp_supplies $rip 145]
* CLOCK, kit buffer and clock gate
Vs_clk s_clk 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
xb_clk clk s_clk vdd vss sg13g2_buf_1
Vs_gate s_gate0 0 pwl(0 0 145.5n 0 145.6n {vdig})
Rs_gate s_gate0 gate 1k
xcg clkc clk gate vdd vss sg13g2_lgcp_1

* CONTROLS, 100 ps edges through 1 kOhm; RST through the kit's 4x buffer as in the macro
Vs_rst s_rst0 0 pwl(0 {vdig} 45.5n {vdig} 45.6n 0)
Rs_rst s_rst0 s_rst 1k
xb_rst rst s_rst vdd vss sg13g2_buf_4
Vs_ped s_ped 0 pwl(0 0 105.5n 0 105.6n {vdig} 135.5n {vdig} 135.6n 0)
Rs_ped s_ped ped 1k
Vs_deint s_deint 0 pwl(0 0 145.5n 0 145.6n {vdig})
Rs_deint s_deint deint 1k
Vs_up s_up 0 pwl(0 0 105.5n 0 105.6n {vdig} 135.5n {vdig} 135.6n 0)
Rs_up s_up ae0 1k
Vs_down s_down 0 pwl(0 0 105.5n 0 105.6n {vdig} 135.5n {vdig} 135.6n 0 145.5n 0 145.6n {vdig})
Rs_down s_down aed 1k
Vs_low s_low 0 0
Rs_low s_low low 1k
$::weights_ic

* BLOCKS, as in the macro: units 1 to 6 on aed, 7 to 15 off
xcol sum dump vbn vcasu ae0 aed aed aed aed aed aed low low low low low low low low low
+ ped low low low low low low low low low low low low low low low low low low vdda vssa dewcim_column
xbias iref low deint low sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst low ibo vdda vssa dewcim_integrator
xcmp vout vcm clkc rst cmp low ibo vdda vssa dewcim_comparator
xload cmpl cmp vdd vss sg13g2_buf_1
$::macro_loads
CW_PDA low vss 30f
CW_CLKC clkc vss 10f
CW_CMP cmp vss 10f

.csparam vlogic={vdig}
.control
set num_threads=1
save v(clkc) v(cmp) v(vout) v(vcm)
tran 0.1n 450n
let th = 0.5 * vlogic
let x = v(vout) - v(vcm)
meas tran x_inj find x at=95n
let v_inj_mv = x_inj * 1e3
echo \"v_inj_mv = \$&v_inj_mv\"
* decisions 0 to 29 at the CLKC edges; x read at the edge, CMP 4.5 ns after it
let xd = vector(30)
let cd = vector(30)
let td = vector(30)
let r = 1
while r le 30
  meas tran tedge when v(clkc)=\$&th rise=\$&r
  let n = r - 1
  let tread = tedge + 4.5e-9
  meas tran xe find x at=\$&tedge
  meas tran ce find v(cmp) at=\$&tread
  let td\[n\] = tedge
  let xd\[n\] = xe
  let cd\[n\] = ce gt th
  let r = r + 1
end
let t_first_ns = td\[0\] * 1e9
if abs(t_first_ns - 155.1) gt 1
  echo \"error: first CLKC edge at \$&t_first_ns ns, expected near 155 ns\"
  quit 1
end
let ntrip = -1
let n = 0
while n le 29
  if ntrip lt 0
    if cd\[n\] gt 0.5
      let ntrip = n
    end
  end
  let n = n + 1
end
if ntrip lt 1
  echo \"error: no trip on the ramp, or a trip at its first decision\"
  quit 1
end
let m = ntrip - 1
let v_th_mv = 0.5e3 * (xd\[ntrip\] + xd\[m\])
let step_mv = 1e3 * (xd\[m\] - xd\[ntrip\])
let ttrip = td\[ntrip\]
meas tran tcmp when v(cmp)=\$&th rise=1 td=\$&ttrip
let t_cmp_ns = (tcmp - ttrip) * 1e9
echo \"v_th_mv = \$&v_th_mv\"
echo \"step_mv = \$&step_mv\"
echo \"t_cmp_ns = \$&t_cmp_ns\"
.endc
.end
"
}

# A plain deck of the project's (benches/NAME.sp) as a standalone deck: its title, then the
# corner's header and the cells, then the rest.
proc standalone_deck {path includes} {
    set lines [split [read_file $path] \n]
    return "[lindex $lines 0]\n$includes\n[join [lrange $lines 1 end] \n]"
}

# c_sup: the threshold's shift under the ripple per mV of its peak-to-peak size
proc supply_coupling {th_clean th_ripple ripple_mv} {
    foreach v [list $th_clean $th_ripple $ripple_mv] {
        if {![string is double -strict $v]} {
            fail "supply_coupling: not a number: '$th_clean' '$th_ripple' '$ripple_mv'"
        }
    }
    if {$ripple_mv <= 0} {
        fail "supply_coupling: ripple of $ripple_mv mV"
    }
    return [expr {($th_ripple - $th_clean) / double($ripple_mv)}]
}

# The text of subcircuit name, .subckt to .ends, from a netlist; missing is an error.
proc subckt_text {text name} {
    set out {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        }
        if {$inside} {
            lappend out $line
            if {[lindex $words 0] eq ".ends"} {
                return [join $out \n]
            }
        }
    }
    fail "no subcircuit $name in the netlist"
}

# Runs one of the model's benches (the transfer bench unless named) with params.txt; returns the
# simulation's output.
proc run_model_transfer {root dir {bench model_transfer_tb}} {
    set sources [list [file join $root benches $bench.sv] \
        [file join $root model dewcim_macro.sv] [file join $root rtl dewcim_ctrl.sv]]
    foreach f $sources {
        if {![file isfile $f]} { fail "missing file $f" }
    }
    if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] {*}$sources \
            > [file join $dir iverilog.log] 2>@1} msg]} {
        fail "iverilog failed: $msg (log $dir/iverilog.log)"
    }
    if {[catch {exec vvp -n [file join $dir model.vvp] +params=[file join $dir params.txt] \
            > [file join $dir model.log] 2>@1} msg]} {
        fail "the model's run failed: $msg (log $dir/model.log)"
    }
    set text [read_file [file join $dir model.log]]
    if {[regexp -line {^.*\merror:.*$} $text line]} {
        fail "the model reports \"$line\" ($dir/model.log)"
    }
    return $text
}

# The block simulations; writes params.txt and returns the parameters as a dict.
proc measure_params {root dir} {
    set header [env_var SIGNOFF_HEADER]
    set netlist [env_var SIGNOFF_NETLIST]
    set stdcells [file join [env_var PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice \
        sg13g2_stdcell.spice]
    foreach f [list $header $netlist $stdcells] {
        if {![file isfile $f]} { fail "missing file $f" }
    }
    set includes [join [list ".include $header" ".include $netlist" ".include $stdcells"] \n]
    set p [dict create]

    write_file currents.sp [currents_deck $includes]
    set log [run_ngspice $dir currents.sp]
    foreach name {iu_na iped_na id_na} {
        dict set p $name [figure $log $name currents.log]
    }

    write_file ramp.sp [ramp_deck $includes "injection, Cf and the comparator's threshold" 0]
    set log [run_ngspice $dir ramp.sp]
    foreach name {v_inj_mv v_th_mv t_cmp_ns} {
        dict set p $name [figure $log $name ramp.log]
    }
    write_file ripple.sp [ramp_deck $includes "the comparator's threshold under a clock-rate ripple" 0.04]
    set log [run_ngspice $dir ripple.sp]
    set th_ripple [figure $log v_th_mv ripple.log]
    dict set p c_sup [supply_coupling [dict get $p v_th_mv] $th_ripple 40.0]

    write_file bias.sp [standalone_deck [file join $root benches bias.sp] $includes]
    set log [run_ngspice $dir bias.sp]
    dict set p t_set_u_us [figure $log t_settle_vbn_us bias.log]
    dict set p t_set_d_us [figure $log t_settle_pg_us bias.log]

    # the noise bench in a folder of its own, as signoff would run it, on the integrator alone
    set ndir [file join $dir noise]
    file mkdir $ndir
    write_file [file join $ndir integrator.spice] \
        "[subckt_text [read_file $netlist] dewcim_integrator]\n"
    set saved [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_NETLIST)]
    set ::env(SIGNOFF_DIR) $ndir
    set ::env(SIGNOFF_NETLIST) [file join $ndir integrator.spice]
    cd $root
    set status [catch {exec tclsh [file join $root benches noise.tcl] > [file join $ndir noise.out] \
        2>@1} msg]
    cd $dir
    lassign $saved ::env(SIGNOFF_DIR) ::env(SIGNOFF_NETLIST)
    if {$status} {
        fail "the noise bench failed: $msg (log $ndir/noise.out)"
    }
    set log [read_file [file join $ndir noise.out]]
    dict set p noise_counts [figure $log rms_counts noise/noise.out]
    dict set p cf_pf [figure $log cf_pf noise/noise.out]

    set text "# dewcim model parameters at corner [env_var SIGNOFF_CORNER], written by model_params.tcl\n"
    dict for {name value} $p {
        append text [format "%s = %.6g\n" $name $value]
    }
    write_file params.txt $text
    return $p
}

proc main {} {
    set root [pwd]
    set dir [env_var SIGNOFF_DIR]
    file mkdir $dir
    cd $dir
    set p [measure_params $root $dir]
    dict for {name value} $p {
        puts [format "%s = %.6g" $name $value]
    }
    set log [run_model_transfer $root $dir]
    for {set j 0} {$j < 7} {incr j} {
        puts "code_$j = [figure $log code_$j model.log]"
    }
    puts "supply_shift = [figure $log supply_shift model.log]"
    puts "err_max = [figure $log err_max model.log]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}

#!/usr/bin/env tclsh
# noise.tcl -- integrator noise at the end of a full-scale integration, in counts.
#
# A command bench: signoff runs it from the project's root once for each corner, with
# SIGNOFF_DIR (run folder), SIGNOFF_HEADER (models, corner, .temp, vdd and vdig) and
# SIGNOFF_NETLIST (dewcim_integrator, schematic or extracted) set. The column and the bias
# block come from cells/. It writes three decks into SIGNOFF_DIR and runs ngspice -b on each:
#
#   count.sp   DC, DEINT and RST high: Id into SUM held at VCM by an ideal buffer; and Cf, an
#              AC run on a copy of the integrator's cap_cmim (its w and l read from the
#              netlist), so one count = Id * 10 ns / Cf follows the corner's capacitance.
#   noise.sp   bias + column + integrator integrating at full scale (16 weights 1, every AE
#              and PED high: 17 branches sink from SUM). The deck sets RST high; its control
#              lines (integrating_op, command_bench.tcl) learn the branches' current with the
#              reset switch closed, then set RST low for the operating point that .noise runs
#              at. A 1 GOhm noiseless resistor across Cf and an ideal DC current source into SUM
#              equal to the branches' current give the loop an operating point with VOUT near
#              VCM + 0.1 V, the middle of a full-scale ramp. .noise v(vout) IIN, IIN a
#              noiseless test current into SUM.
#   table.sp   reloads the noise spectra and writes onoise_spectrum, inoise_spectrum and each
#              noisy device's total, by name, for scripts/noise_estimate.tcl.
#
# What the estimate assumes (scripts/noise_estimate.tcl, window mode):
# - The reset switch opens sharply against the loop's time constant, so the reset leaves
#   kT/Cf on Cf ("Non-equilibrium Johnson noise", section "Integration on a feedback
#   capacitor"); a slow release would leave up to A times more.
# - Every noise source is referred to SUM as a current: inoise_spectrum = onoise / |Z|, with
#   Z = v(vout)/IIN, the transimpedance that IIN and every device see alike. The 1 GOhm path
#   puts a pole at 1/(2 pi 1 GOhm Cf), about 72 Hz, into Z, and the referral divides it out
#   again; the resistor adds no noise (noisy=0) and the DC source none. The OTA's voltage
#   noise is referred through the same Z, i.e. as v_n * j w (Cf + C_SUM) above the pole.
# - The stationary spectrum at the operating point stands for the whole window: the window
#   of length T weights it by (T/Cf)^2 sinc^2(pi f T), with T = 32 clocks = 320 ns.
# - 1/f noise is integrated from f_low = 1 Hz: about one second between offset
#   calibrations. Each decade lower adds ln(10) times the flicker coefficient.
# Figures: rms_counts (row noise), ktc_counts, current_counts, count_mv, cf_pf, id_na,
# f_low_hz, vout_op_v, share_<block>_<role>_counts, each group's rms part of the window's
# current noise in counts (NOISE GROUPS below), and shares_counts, the groups added in
# quadrature, which must equal current_counts within 1 %.

package require Tcl 8.6

set root [pwd]
set script_dir [file dirname [file normalize [info script]]]
set estimator [file join $script_dir .. scripts noise_estimate.tcl]

set t_window 320e-9   ;# 32 clocks of 10 ns: a full integration
set t_clock 10e-9     ;# one count is Id over one clock, on Cf
set f_low 1.0         ;# Hz, 1/f noise counted from here

source [file join $script_dir command_bench.tcl]
set ::bench_name noise.tcl

# w and l of the integrator's feedback cap: the cap_cmim between VOUT and SUM.
proc feedback_cap {netlist} {
    set text [string map {"\n+" " "} [read_file $netlist]]
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "dewcim_integrator"} {
            set inside 1
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index [lindex $words 0] 0] eq "x"
                  && [lindex $words 3] eq "cap_cmim"
                  && [lsort [lrange $words 1 2]] eq {sum vout}} {
            set w ""
            set l ""
            foreach word [lrange $words 4 end] {
                regexp {^w=(\S+)} $word -> w
                regexp {^l=(\S+)} $word -> l
            }
            if {$w eq "" || $l eq ""} {
                fail "feedback cap without w and l: $line"
            }
            lappend found [list [spice_number $w] [spice_number $l]]
        }
    }
    if {[llength $found] != 1} {
        fail "expected one cap_cmim between VOUT and SUM in dewcim_integrator, found [llength $found]"
    }
    return [lindex $found 0]
}

# NOISE GROUPS
# Each noisy device is grouped by its block, the deck's instance it sits in, and by its role in
# that block, named device by device below (a column cell's devices by their name less the
# cell's index). A device that no role names fails the bench: a renamed or added device cannot
# slip into another group unseen. cap_cmim carries a series resistor whose noise .noise counts,
# so the capacitors are named too.
set ::noise_blocks {xcol column xbias bias xint integrator}
set ::noise_roles {
    bench {
        iref            {xird xir}
    }
    column {
        units           {xsrc xcas xsum xdmp xpsrc xpcas xpsum xpdmp}
        steering_gates  {xgp1 xgp2 xgn1 xgn2 xgip xgin xpip xpin xpop xpon}
        storage         {xpu1 xpd1 xpu2 xpd2 xpg1 xpg2}
        write_drivers   {xwdi xwdn xwbp1 xwbp2 xwbn1 xwbn2 xwcp1 xwcp2 xwcn1 xwcn2}
    }
    bias {
        reference       {xsref xr0 xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13
                         xr14 xr15 xr16 xr17 xr18 xr19 xsj}
        unit_cascode    {xvu1 xrut xrep0 xrep1 xrep2 xrep3 xrep4 xrep5 xrep6 xrep7 xrep8
                         xrep9 xrub}
        deint_leg       {xl0 xlc0 xl1 xlc1 xl2 xlc2 xl3 xlc3 xl4 xlc4 xl5 xlc5 xl6 xlc6 xl7
                         xlc7 xspg xmpd xmpdc xmps xmpsc xmpcb xncb xds1 xds2}
        ota_sink        {xibo xsib}
        vcm             {xvs1 xrt xrb xcvcm xva1 xrta xva2 xrba}
        dump_buffer     {xdbs xdbw xdbd xdbt xdb1 xdb2 xdb3 xdb4 xdbo xdbl xdcc xdrz}
        startup         {xsz xrz xcx xkx xcxc xat xap1 xap2 xan1 xan2 xas xadc xatc xasc xaoc
                         xaic xai xao xkp xkc}
        control         {xip1 xin1 xip2 xin2 xip3 xin3 xip4 xin4}
        clamps          {xc1 xc2 xc3 xc3b xc4 xc5 xc6 xc7 xc8 xc9}
    }
    integrator {
        ota             {xmt xm1 xm2 xct xmn3 xmn4 xmn5 xmn6 xmp3 xmp4 xmp5 xmp6}
        ota_bias        {xmpb xmpb1 xmnb xmpb2 xmnc xmnb3 xswc xmpc xcvcp}
        feedback_cap    {xcf}
        reset           {xsw xswd xrdp xrdn}
        power_down      {xpdi1 xpdi2 xpc1 xpc3 xpc4 xpc5}
    }
}
# the kit's models that the blocks place; any other model is unknown and fails
set ::noisy_models {sg13_lv_nmos sg13_lv_pmos rhigh rppd rsil cap_cmim}

# Role of a device of a block, or an error naming it.
proc noise_role {block device} {
    if {![dict exists $::noise_roles $block]} {
        error "no noise roles for block $block"
    }
    set name [string tolower $device]
    if {$block eq "column"} {
        regsub {_[0-9]+$} $name {} name   ;# a cell's devices: xsrc_3 is xsrc
    }
    set found {}
    dict for {role devices} [dict get $::noise_roles $block] {
        if {$name in $devices} {
            lappend found $role
        }
    }
    if {[llength $found] != 1} {
        error "device $device of $block is in [llength $found] noise groups ([join $found {, }]), not one"
    }
    return [lindex $found 0]
}

# Noise group of a device, as named in onoise_<device>: its element letter, its path (the
# deck's instance, then the block's device) and the kit model's own element, e.g.
# n.xcol.xsrc_3.nsg13_lv_nmos, r.xbias.xrt.rhigh, n.xird.nsg13_lv_pmos. Fails on a name that
# no role holds.
proc noise_group {dev} {
    set parts [split [string tolower $dev] .]
    set path [lrange $parts 1 end-1]
    if {[llength $parts] < 3 || [llength $path] > 2} {
        fail "noise device $dev: not <element>.<instance path>.<model element>"
    }
    if {[llength $path] == 1} {
        set block bench
        set device [lindex $path 0]
    } elseif {[dict exists $::noise_blocks [lindex $path 0]]} {
        set block [dict get $::noise_blocks [lindex $path 0]]
        set device [lindex $path 1]
    } else {
        fail "noise device $dev: [lindex $path 0] is no block of the deck"
    }
    if {[catch {noise_role $block $device} role]} {
        fail "noise device $dev: $role"
    }
    return ${block}_$role
}

# Every group, in the order printed.
proc noise_group_names {} {
    set names {}
    dict for {block roles} $::noise_roles {
        foreach role [dict keys $roles] {
            lappend names ${block}_$role
        }
    }
    return $names
}

# Checks the roles against a netlist: every device of each block's subcircuit (name
# dewcim_<block>) has exactly one role, every named device exists, and no device has a model
# outside the list above. Returns the number of devices checked.
proc check_noise_roles {netlist blocks} {
    set text [string map {"\n+" " "} [read_file $netlist]]
    set inside ""
    set seen [dict create]
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [string range [lindex $words 1] 7 end]
            if {[string range [lindex $words 1] 0 6] ne "dewcim_" || $inside ni $blocks} {
                set inside ""
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {$inside eq "" || [string index $first 0] ne "x"} {
            continue
        }
        # the model: the last word without an = sign
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                set model $word
            }
        }
        if {$model ni $::noisy_models} {
            fail "$netlist: $first in dewcim_$inside has model $model, which no noise role expects"
        }
        if {[catch {noise_role $inside $first} role]} {
            fail "$netlist: $role"
        }
        set name $first
        if {$inside eq "column"} {
            regsub {_[0-9]+$} $name {} name
        }
        dict set seen $inside $name 1
        incr count
    }
    foreach block $blocks {
        if {![dict exists $seen $block]} {
            fail "$netlist: no noisy device of dewcim_$block"
        }
        dict for {role devices} [dict get $::noise_roles $block] {
            foreach d $devices {
                if {![dict exists $seen $block $d]} {
                    fail "$netlist: $d ($block $role) is not in dewcim_$block"
                }
            }
        }
    }
    return $count
}

# Sourced by the tests for its procs alone.
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

# ---- environment
set dir [env_var SIGNOFF_DIR]
set header [env_var SIGNOFF_HEADER]
set netlist [env_var SIGNOFF_NETLIST]
set temp_c [env_var SIGNOFF_TEMP]
if {![string is double -strict $temp_c]} {
    fail "SIGNOFF_TEMP is not a number: $temp_c"
}
foreach f [list $header $netlist $estimator \
        [file join $root cells dewcim_bias.spice] [file join $root cells dewcim_column.spice]] {
    if {![file isfile $f]} {
        fail "missing file $f"
    }
}
# every noisy device of the three blocks in one group, before any simulation
check_noise_roles $netlist {integrator}
check_noise_roles [file join $root cells dewcim_bias.spice] {bias}
check_noise_roles [file join $root cells dewcim_column.spice] {column}

file mkdir $dir
cd $dir

set includes [join [list \
    ".include $header" \
    ".include $netlist" \
    ".include [file join $root cells dewcim_bias.spice]" \
    ".include [file join $root cells dewcim_column.spice]"] \n]

# ---- deck 1: one count
lassign [feedback_cap $netlist] cf_w cf_l
write_file count.sp "* dewcim noise: de-integration current and feedback capacitance
$includes
.options sparse
$::supplies
VDEINT deint 0 {vdig}
VRST rst 0 {vdig}
VAE ae 0 0
VPED ped 0 0
$::column
VBR sum sumc 0
* the bias block's SUM pin held at VCM by an ideal buffer; VID reads Id
EH sumh 0 vcm 0 1
VID sumh sumd 0
xbias iref pd deint assist sumd dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator
$::loads
* a copy of the feedback cap, for its value at this corner
VCF cfa 0 dc 0 ac 1
XCFM cfa 0 cap_cmim w=$cf_w l=$cf_l
.control
set num_threads=1
op
let id_a = -i(vid)
echo \"id_a = \$&id_a\"
ac lin 1 1e6 1e6
let cf_f = mag(i(vcf)) / (2 * pi * 1e6)
echo \"cf_f = \$&cf_f\"
.endc
.end
"
set log [run_ngspice $dir count.sp]
set id [figure $log id_a count.log]
set cf [figure $log cf_f count.log]
if {$id <= 0 || $cf <= 0} {
    fail "Id = $id A and Cf = $cf F must both be positive"
}
set count_v [expr {$id * $t_clock / $cf}]

# ---- deck 2: operating point and .noise
write_file noise.sp "* dewcim noise: full-scale integration, .noise at SUM
$includes
.options sparse
$::supplies
VDEINT deint 0 0
VRST rst 0 {vdig}
VAE ae 0 {vdig}
VPED ped 0 {vdig}
$::column
VBR sum sumc 0
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator
$::loads
* DC PATH FOR THE OPERATING POINT, noiseless: 1 GOhm across Cf and the branches' current
RDC vout sum 1g noisy=0
IDC 0 sum dc 0
* .noise input: noiseless test current into SUM
IIN 0 sum dc 0 ac 1
.control
set num_threads=1
$::integrating_op
let ibr_a = i(vbr)
let vout_op_v = v(vout)
let vcm_v = v(vcm)
let sum_v = v(sum)
echo \"ibr_a = \$&ibr_a\"
echo \"vout_op_v = \$&vout_op_v\"
echo \"vcm_v = \$&vcm_v\"
echo \"sum_v = \$&sum_v\"
noise v(vout) IIN dec 20 1 1e9 1
setplot previous
display
write noise.raw
.endc
.end
"
set log [run_ngspice $dir noise.sp]
set ibr [figure $log ibr_a noise.log]
set vout_op [figure $log vout_op_v noise.log]
set vcm [figure $log vcm_v noise.log]
if {abs($vout_op - $vcm - 0.1) > 0.05} {
    fail "VOUT = $vout_op V is not near VCM + 0.1 V (VCM = $vcm V): operating point"
}

# Device totals among the spectra: names without spaces that extend no other name.
set names [dict create]
foreach line [split $log \n] {
    if {[regexp {^\s+(onoise_\S+?)\s*:\s*voltage-density} $line -> name]} {
        dict set names $name {}
    }
}
if {![dict exists $names onoise_spectrum]} {
    fail "no onoise_spectrum in the noise plot (noise.log)"
}
source $estimator
set devices [::noise_estimate::device_names $names]
if {[llength $devices] < 10} {
    fail "only [llength $devices] noisy devices found in noise.log"
}

# ---- deck 3: the table for the estimator
set vecs [list onoise_spectrum inoise_spectrum]
foreach d $devices {
    lappend vecs onoise_$d
}
write_file table.sp "* dewcim noise: spectra table
.control
load noise.raw
set wr_vecnames
set wr_singlescale
wrdata noise.dat [join $vecs { }]
.endc
.end
"
file delete -force noise.dat
run_ngspice $dir table.sp 0
if {![file isfile noise.dat]} {
    fail "table.sp wrote no noise.dat (table.log)"
}

# ---- the estimate
if {[catch {exec tclsh $estimator window noise.dat -cf $cf -t $t_window -temp_c $temp_c \
        -count $count_v -f_low $f_low} est]} {
    fail "noise_estimate.tcl: $est"
}
write_file estimate.txt $est\n
set result [dict create]
foreach line [split $est \n] {
    if {[regexp {^(\S+) = (\S+)$} $line -> k v]} {
        dict set result $k $v
    }
}
foreach k {rms_counts ktc_counts current_counts2 f_low_hz} {
    if {![dict exists $result $k]} {
        fail "noise_estimate.tcl printed no $k"
    }
}
set groups [dict create]
foreach g [noise_group_names] {
    dict set groups $g 0.0
}
foreach d $devices {
    if {![dict exists $result share_$d]} {
        fail "noise_estimate.tcl printed no share for $d"
    }
    set g [noise_group $d]
    dict set groups $g [expr {[dict get $groups $g] + [dict get $result share_$d]}]
}
# the groups hold every device once, so they add up to the current noise within the 1 % to
# which the estimator holds the device columns against the total
set sum2 0.0
dict for {g c2} $groups {
    set sum2 [expr {$sum2 + $c2}]
}
set cur2 [dict get $result current_counts2]
if {abs($sum2 - $cur2) > 0.01 * $cur2} {
    fail [format "the groups' shares add up to %.6g counts^2, not the current noise's %.6g" $sum2 $cur2]
}

puts [format "id_na = %.4g" [expr {$id * 1e9}]]
puts [format "cf_pf = %.4g" [expr {$cf * 1e12}]]
puts [format "count_mv = %.4g" [expr {$count_v * 1e3}]]
puts [format "ibranch_ua = %.4g" [expr {$ibr * 1e6}]]
puts [format "vout_op_v = %.4g" $vout_op]
puts [format "f_low_hz = %.4g" [dict get $result f_low_hz]]
puts [format "ktc_counts = %.4g" [dict get $result ktc_counts]]
puts [format "current_counts = %.4g" [expr {sqrt([dict get $result current_counts2])}]]
puts [format "shares_counts = %.4g" [expr {sqrt($sum2)}]]
dict for {g c2} $groups {
    puts [format "share_%s_counts = %.4g" $g [expr {sqrt($c2)}]]
}
puts [format "rms_counts = %.4g" [dict get $result rms_counts]]

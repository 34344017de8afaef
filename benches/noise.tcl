#!/usr/bin/env tclsh
# noise.tcl -- integrator noise at the end of a full-scale integration, in counts.
#
# A command bench: signoff runs it from the project's root once for each corner, with
# SIGNOFF_DIR (run folder), SIGNOFF_HEADER (models, corner, .temp, vdd and vdig) and
# SIGNOFF_NETLIST (dewcim_integrator, schematic or extracted) set. The column and the bias
# block come from cells/. It writes three decks into SIGNOFF_DIR and runs ngspice -b on each:
#
#   count.sp   DC, DEINT high: Id into SUM held at VCM by an ideal buffer; and Cf, an AC run
#              on a copy of the integrator's cap_cmim (its w and l read from the netlist), so
#              one count = Id * 10 ns / Cf follows the corner's capacitance.
#   noise.sp   bias + column + integrator integrating at full scale (16 weights 1, every AE
#              and PED high: 17 branches sink from SUM, RST low). A 1 GOhm noiseless resistor
#              across Cf and an ideal DC current source into SUM equal to the branches' current
#              give the loop an operating point with VOUT near VCM + 0.1 V, the middle of a
#              full-scale ramp. .noise v(vout) IIN, IIN a noiseless test current into SUM.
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
# f_low_hz, vout_op_v, and share_<group>_counts, each group's rms part of the window's
# current noise in counts (groups add in quadrature to current_counts).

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

# Noise group of a device (name as in onoise_<device>).
proc noise_group {dev} {
    set d [string tolower $dev]
    if {[regexp {^n\.xcol\.x(src|cas|sum|dmp)_[0-9]+\.} $d]
        || [regexp {^n\.xcol\.xp(src|cas|sum|dmp)\.} $d]} {
        return unit             ;# unit sources, cascodes and steering switches
    }
    if {[regexp {^n\.xird?\.} $d]} {
        return iref             ;# the bench's IREF source, on VDDA
    }
    if {[regexp {^n\.xbias\.x(r[0-9]+|sref|rep1|rep2|mpr|mpcb|ncb)\.} $d]} {
        return bias             ;# VBN reference diode, its IREF switch, unit cascode bias
    }
    if {[regexp {^[nr]\.xbias\.x(rt|rb|rta|rba|cvcm|vs1|va1|va2)\.} $d]} {
        return vcm              ;# VCM divider, its cap and switches
    }
    if {[regexp {^n\.xint\.xsw\.} $d]} {
        return reset            ;# reset switch, off while integrating
    }
    if {[regexp {^n\.xint\.} $d] || [regexp {^n\.xbias\.xibo\.} $d]} {
        return ota              ;# the OTA and its bias sink
    }
    return other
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
set groups [dict create unit 0.0 iref 0.0 bias 0.0 vcm 0.0 ota 0.0 reset 0.0 other 0.0]
foreach d $devices {
    if {![dict exists $result share_$d]} {
        fail "noise_estimate.tcl printed no share for $d"
    }
    dict set groups [noise_group $d] [expr {[dict get $groups [noise_group $d]] + [dict get $result share_$d]}]
}

puts [format "id_na = %.4g" [expr {$id * 1e9}]]
puts [format "cf_pf = %.4g" [expr {$cf * 1e12}]]
puts [format "count_mv = %.4g" [expr {$count_v * 1e3}]]
puts [format "ibranch_ua = %.4g" [expr {$ibr * 1e6}]]
puts [format "vout_op_v = %.4g" $vout_op]
puts [format "f_low_hz = %.4g" [dict get $result f_low_hz]]
puts [format "ktc_counts = %.4g" [dict get $result ktc_counts]]
puts [format "current_counts = %.4g" [expr {sqrt([dict get $result current_counts2])}]]
dict for {g c2} $groups {
    puts [format "share_%s_counts = %.4g" $g [expr {sqrt($c2)}]]
}
puts [format "rms_counts = %.4g" [dict get $result rms_counts]]

package require tcltest
namespace import ::tcltest::*

# The model_params bench's measurements on known answers. The current measurement runs its own
# deck (currents_deck) through ngspice with the kit's models and cells, on stand-in blocks of
# ideal sources (tests/cases/model/stand_in_blocks.spice) whose currents are known.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_params.tcl]
proc fail {msg} { error $msg }
set tmp [file join /tmp dewcim-model-params-test-[pid]]
file mkdir $tmp

# SUPPLY COUPLING
test csup-known {a 2 mV higher threshold under a 40 mV ripple is 0.05 mV per mV} -body {
    supply_coupling 0.2 2.2 40
} -result 0.05

test csup-sign {a lower threshold under the ripple gives a negative coupling} -body {
    supply_coupling 0.2 -1.8 40
} -result -0.05

test csup-no-ripple-fails {a ripple of 0 mV is an error} -body {
    supply_coupling 0.2 2.2 0
} -returnCodes error -result {supply_coupling: ripple of 0 mV}

test csup-garbled-fails {a threshold that is not a number is an error} -body {
    supply_coupling 0.2 x 40
} -returnCodes error -result {supply_coupling: not a number: '0.2' 'x' '40'}

# CURRENTS, through ngspice on stand-in blocks
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
set fh [open [file join $tmp .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck"
foreach lib {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} { puts $fh "osdi [file join $osdi $lib]" }
close $fh
set fh [open [file join $tmp header.spice] w]
puts $fh "* tt\n.lib [file join $models cornerMOSlv.lib] mos_tt\n.lib [file join $models cornerMOShv.lib] mos_tt"
puts $fh ".lib [file join $models cornerRES.lib] res_typ\n.lib [file join $models cornerCAP.lib] cap_typ"
puts $fh ".temp 27\n.param vdd=1.2\n.param vdig=1.2"
close $fh

test currents-known {100 nA units, a 110 nA pedestal and an 800 nA Id read back as such} -body {
    set stdcells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set includes [join [list ".include [file join $tmp header.spice]" \
        ".include [file join $root tests cases model stand_in_blocks.spice]" ".include $stdcells"] \n]
    set here [pwd]
    cd $tmp
    write_file currents.sp [currents_deck $includes]
    set log [run_ngspice $tmp currents.sp]
    cd $here
    list [format %.2f [figure $log iu_na currents.log]] [format %.2f [figure $log iped_na currents.log]] \
        [format %.1f [figure $log id_na currents.log]]
} -result {100.00 110.00 800.0}

file delete -force $tmp
cleanupTests

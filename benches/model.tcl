#!/usr/bin/env tclsh
# model.tcl -- the model against the transistors at one corner (typical in CI).
#
# A command bench, run by signoff from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST (the column, extracted, and the bias, integrator and comparator blocks) set.
# In its own run folder it measures the model's parameters by the block simulations of
# model_params.tcl, runs the model on the model points deck's events, then runs that deck itself
# (benches/model_points.sp: the whole macro on transistors from the PD release, 5.425 us, k = 16,
# 15, 8, 1, 0 back to back on all-ones weights held in the cells) and compares the codes
# conversion by conversion. Figures: each side's codes, and agree_counts, the largest
# |model - transistors| (row model_agree).

package require Tcl 8.6

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir model_params.tcl]
set ::bench_name model.tcl

# The largest |a - b| over two equal-length lists of codes; lists of other lengths, empty
# lists or entries that are not whole numbers are an error.
proc agree_counts {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        fail "agree_counts: [llength $model] model codes against [llength $transistors] transistor codes"
    }
    set worst 0
    foreach m $model t $transistors {
        if {![string is integer -strict $m] || ![string is integer -strict $t]} {
            fail "agree_counts: not a code: '$m' or '$t'"
        }
        set d [expr {abs($m - $t)}]
        if {$d > $worst} { set worst $d }
    }
    return $worst
}

# The model points deck as a standalone deck: the corner's header, the cells, the kit's cells and
# the macro's netlists (with the project's root written over $ROOT, as signoff does for decks).
proc points_deck {root dir includes} {
    foreach name {dewcim_macro dewcim_ctrl_io} {
        set text [read_file [file join $root top $name.spice]]
        # the macro includes the controller's netlist: the run folder's copy of it
        set text [string map [list {$ROOT/top/dewcim_ctrl_io.spice} \
            [file join $dir dewcim_ctrl_io.spice]] $text]
        write_file [file join $dir $name.spice] [string map [list {$ROOT} $root] $text]
    }
    if {[string first {$ROOT} [read_file [file join $dir dewcim_ctrl_io.spice]]] >= 0
            || [string first [file join $dir dewcim_ctrl_io.spice] \
                [read_file [file join $dir dewcim_macro.spice]]] < 0} {
        fail "the macro's netlists were not copied as expected"
    }
    set macro_include ".include \$ROOT/top/dewcim_macro.spice"
    set text [read_file [file join $root benches model_points.sp]]
    if {[string first $macro_include $text] < 0} {
        fail "benches/model_points.sp does not include the macro as expected"
    }
    set text [string map [list $macro_include \
        "$includes\n.include [file join $dir dewcim_macro.spice]"] $text]
    write_file model_points.sp $text
}

proc main {} {
    set root [pwd]
    set dir [env_var SIGNOFF_DIR]
    file mkdir $dir
    cd $dir
    if {![file isfile [file join $root build dewcim_ctrl_cosim.so]]} {
        fail "missing build/dewcim_ctrl_cosim.so (run make)"
    }
    set p [measure_params $root $dir]
    dict for {name value} $p {
        puts [format "%s = %.6g" $name $value]
    }
    set log [run_model_transfer $root $dir model_points_tb]
    set model {}
    for {set j 0} {$j < 5} {incr j} {
        lappend model [figure $log code_$j model.log]
        puts "model_code_$j = [lindex $model end]"
    }

    set stdcells [file join [env_var PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice \
        sg13g2_stdcell.spice]
    set includes [join [list ".include [env_var SIGNOFF_HEADER]" \
        ".include [env_var SIGNOFF_NETLIST]" ".include $stdcells"] \n]
    points_deck $root $dir $includes
    set log [run_ngspice $dir model_points.sp]
    set transistors {}
    for {set j 0} {$j < 5} {incr j} {
        lappend transistors [figure $log code_$j model_points.log]
        puts "transistor_code_$j = [lindex $transistors end]"
    }
    puts "agree_counts = [agree_counts $model $transistors]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}
